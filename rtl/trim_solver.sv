`timescale 1ps/1fs

module trim_solver (
    input  logic                clk,
    input  logic                rst,
    input  logic                store,
    input  logic signed [23:0]  block_sum,
    input  logic signed [23:0]  gap,
    input  logic                gap_ready,
    input  logic                start,
    input  logic                last,
    input  logic [2:0]          length_log2,
    input  logic [5:0]          lsb,
    input  logic [3:0][3:0]     offset,
    input  logic [3:0]          integer_code,
    output logic                done,
    output logic [3:0][3:0]     offset_next,
    output logic [3:0][1:0]     rank,
    output logic signed [26:0]  remainder,
    output logic                converged,
    output logic                near,
    output logic                blocked,
    output logic                blocked_up,
    output logic                short
);

    // Trimmed codes stay within 2 to 13 at the integer part. That leaves the fraction LSB and one code of
    // set-point move before a code end, and at fast the lock point must fit within one of two neighbouring
    // coarse codes with segment 1 about three codes longer than the others.
    localparam int CODE_LOW = 2;
    localparam int CODE_HIGH = 13;

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] TOTAL = 3'd1;
    localparam logic [2:0] DEVIATION = 3'd2;
    localparam logic [2:0] RESIDUAL = 3'd3;
    localparam logic [2:0] GAP = 3'd4;
    localparam logic [2:0] RANK = 3'd5;
    localparam logic [2:0] FINISH = 3'd6;

    // Sums are in 1/64 step and the LSB in 1/64 step. A deviation carries a factor 4N (four times a segment sum,
    // less the total of the four), so an LSB is 4N lsb. The values rotate, so the segment at work is always the
    // first, and in the last pass each deviation less its move replaces the segment's sum.
    logic signed [26:0] value [4];
    logic signed [26:0] total, adder, deviation, magnitude, residue_move, rotated;
    logic [2:0]         phase, count;
    logic [1:0]         judged_segment;
    logic               judged_negative, judged_outside, not_above, ordered, gap_stored, rotate;
    logic [2:0]         judged_steps, steps, judged_reach, reach;
    logic [16:0]        unit, unit3, unit10, unit14;
    logic [4:0]         wanted, applied;
    logic signed [5:0]  room_up, room_down, present, base;
    logic signed [4:0]  moved, held_move;
    logic signed [11:0] move_product;
    logic signed [26:0] later, earlier;

    // deviation of the first value, or of the gap, from the mean
    assign deviation = ((phase == GAP ? 27'(gap) : value[0]) <<< 2) - total;

    // half an LSB in deviation units is lsb << length_log2, so the judged thresholds are fixed through a pass
    assign unit = 17'(lsb) << length_log2;
    assign unit3 = unit + (unit << 1);
    assign unit10 = (unit << 3) + (unit << 1);
    assign unit14 = (unit << 4) - (unit << 1);
    assign magnitude = remainder[26] ? -remainder : remainder;

    // nearest whole LSB up to four, and a deadband of 3/4 LSB met exactly
    always_comb
        if (magnitude >= 27'(unit14))
            steps = 3'd4;
        else if (magnitude >= 27'(unit10))
            steps = 3'd3;
        else if (magnitude >= 27'(unit3) <<< 1)
            steps = 3'd2;
        else if (magnitude >= 27'(unit) <<< 1)
            steps = 3'd1;
        else
            steps = 3'd0;

    // whole LSBs that the deviation exceeds, up to five
    always_comb
        if (magnitude > 27'(unit10) <<< 1)
            reach = 3'd5;
        else if (magnitude > 27'(unit) <<< 4)
            reach = 3'd4;
        else if (magnitude > 27'(unit3) <<< 2)
            reach = 3'd3;
        else if (magnitude > 27'(unit) <<< 3)
            reach = 3'd2;
        else if (magnitude > 27'(unit) <<< 2)
            reach = 3'd1;
        else
            reach = 3'd0;

    // an offset keeps its four bits and its code within CODE_LOW to CODE_HIGH
    assign present = 6'($signed(offset[judged_segment]));
    assign base = 6'(integer_code);
    assign room_up = 6'sd7 - present < 6'(CODE_HIGH) - base - present ? 6'sd7 - present
                                                                       : 6'(CODE_HIGH) - base - present;
    assign room_down = -6'sd8 - present > 6'(CODE_LOW) - base - present ? -6'sd8 - present
                                                                         : 6'(CODE_LOW) - base - present;
    always_comb begin
        wanted = judged_outside ? 5'(judged_steps) : 5'd0;
        if (!judged_negative)
            applied = room_down < -$signed(6'(wanted)) ? wanted : room_down < 0 ? 5'(-room_down) : 5'd0;
        else
            applied = room_up > $signed(6'(wanted)) ? wanted : room_up > 0 ? 5'(room_up) : 5'd0;
    end

    // A segment's move and its product with the LSB are registered on the two edges before its residue is formed.
    assign moved = 5'($signed(offset_next[count[1:0]])) - 5'($signed(offset[count[1:0]]));
    assign residue_move = 27'(move_product) <<< (length_log2 + 3'd2);

    // the total, or the residue of the first value
    assign adder = value[0] + (phase == RESIDUAL ? residue_move : total);

    // the later segment of each pair less the earlier one
    assign later = count == 3'd5 ? value[0] : count == 3'd1 || count == 3'd3 ? value[2] : value[1];
    assign earlier = count == 3'd5 ? value[1] : value[0];
    assign not_above = later >= earlier;

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            for (int k = 0; k < 4; k++)
                value[k] <= 27'sd0;
            phase           <= IDLE;
            count           <= 3'd0;
            done            <= 1'b0;
            total           <= 27'sd0;
            remainder       <= 27'sd0;
            judged_segment  <= 2'd0;
            judged_negative <= 1'b0;
            judged_outside  <= 1'b0;
            judged_steps    <= 3'd0;
            judged_reach    <= 3'd0;
            move_product    <= 12'sd0;
            held_move       <= 5'sd0;
            ordered         <= 1'b0;
            gap_stored      <= 1'b0;
            offset_next     <= '0;
            rank            <= '0;
            converged       <= 1'b0;
            near            <= 1'b0;
            blocked         <= 1'b0;
            blocked_up      <= 1'b0;
            short           <= 1'b0;
        end else begin
            done <= 1'b0;
            rotate = 1'b0;
            rotated = value[0];
            if (gap_ready)
                gap_stored <= 1'b1;

            case (phase)
                IDLE:
                    if (start) begin
                        total       <= 27'sd0;
                        count       <= 3'd0;
                        converged   <= 1'b1;
                        near        <= 1'b1;
                        blocked     <= 1'b0;
                        blocked_up  <= 1'b0;
                        short       <= 1'b0;
                        rank        <= '0;
                        gap_stored  <= gap_ready;
                        phase       <= TOTAL;
                    end

                TOTAL: begin
                    total  <= adder;
                    count  <= count + 3'd1;
                    rotate = 1'b1;
                    if (count == 3'd3) begin
                        count <= 3'd0;
                        phase <= DEVIATION;
                    end
                end

                // Three stages a segment, one segment a cycle: the deviation on count 0 to 3, its judgement one
                // edge later and the move the edge after that, each registered to keep the adders apart. Each
                // deviation takes the place of its sum.
                DEVIATION: begin
                    if (count < 3'd4) begin
                        remainder <= deviation;
                        rotate = 1'b1;
                        rotated = deviation;
                    end
                    if (count >= 3'd1 && count <= 3'd4) begin
                        judged_segment  <= 2'(count - 3'd1);
                        judged_negative <= remainder[26];
                        judged_outside  <= magnitude > 27'(unit3);
                        judged_steps    <= steps;
                        judged_reach    <= reach;
                    end
                    if (count >= 3'd2) begin
                        offset_next[judged_segment] <= judged_negative ? offset[judged_segment] + applied[3:0]
                                                                       : offset[judged_segment] - applied[3:0];
                        if (wanted != 5'd0)
                            converged <= 1'b0;
                        if (wanted > 5'd3)
                            near <= 1'b0;
                        // A move that the room cuts more than an LSB short of the deviation leaves the segment
                        // outside the deadband of the next pass with no room left.
                        if (wanted != 5'd0 && applied == 5'd0)
                            blocked <= 1'b1;
                        if (applied < wanted && judged_reach > 3'(applied))
                            short <= 1'b1;
                        if ((wanted != 5'd0 && applied == 5'd0 || applied < wanted && judged_reach > 3'(applied))
                            && judged_negative)
                            blocked_up <= 1'b1;
                    end
                    count <= count + 3'd1;
                    if (count == 3'd5) begin
                        count <= 3'd0;
                        phase <= last ? RESIDUAL : FINISH;
                    end
                end

                // residue of the last pass, each deviation less its move, in place of the segment's sum
                RESIDUAL: begin
                    held_move    <= moved;
                    move_product <= held_move * $signed({1'b0, lsb});
                    if (count >= 3'd2) begin
                        rotate = 1'b1;
                        rotated = adder;
                    end
                    count <= count + 3'd1;
                    if (count == 3'd5) begin
                        count <= 3'd0;
                        phase <= GAP;
                    end
                end

                GAP:
                    if (gap_stored) begin
                        remainder <= deviation;
                        count     <= 3'd0;
                        phase     <= RANK;
                    end

                // Rank 0 goes to the segment furthest below the mean, which takes the first fraction LSB. The pairs
                // are (1 2) (1 3), then (2 3) (2 4), (3 4) and (4 1) as the values rotate, and each is counted on the
                // edge after its comparison.
                RANK: begin
                    ordered <= not_above;
                    case (count)
                        3'd1:    if (ordered) rank[1] <= rank[1] + 2'd1; else rank[0] <= rank[0] + 2'd1;
                        3'd2:    if (ordered) rank[2] <= rank[2] + 2'd1; else rank[0] <= rank[0] + 2'd1;
                        3'd3:    if (ordered) rank[2] <= rank[2] + 2'd1; else rank[1] <= rank[1] + 2'd1;
                        3'd4:    if (ordered) rank[3] <= rank[3] + 2'd1; else rank[1] <= rank[1] + 2'd1;
                        3'd5:    if (ordered) rank[3] <= rank[3] + 2'd1; else rank[2] <= rank[2] + 2'd1;
                        3'd6:    if (ordered) rank[3] <= rank[3] + 2'd1; else rank[0] <= rank[0] + 2'd1;
                        default: ;
                    endcase
                    rotate = count == 3'd1 || count == 3'd3 || count == 3'd4 || count == 3'd5;
                    count  <= count + 3'd1;
                    if (count == 3'd6)
                        phase <= FINISH;
                end

                default: begin
                    done  <= 1'b1;
                    phase <= IDLE;
                end
            endcase

            // blocks shift in as they end, and the values rotate as the segments are worked
            if (store) begin
                value[3] <= 27'(block_sum);
                for (int k = 0; k < 3; k++)
                    value[k] <= value[k + 1];
            end else if (rotate) begin
                value[3] <= rotated;
                for (int k = 0; k < 3; k++)
                    value[k] <= value[k + 1];
            end
        end

endmodule
