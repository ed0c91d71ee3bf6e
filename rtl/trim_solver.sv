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

    localparam logic [2:0] TRIM_EARLY_LOG2 = 3'd4;
    localparam logic [2:0] TRIM_LAST_LOG2 = 3'd5;

    // Sums are in 1/64 step and the LSB in 1/64 step. A deviation carries a factor 4N (four times a segment sum,
    // less the total of the four), so an LSB is 4N lsb. The values rotate, so the segment at work is always the
    // first, and in the last pass each deviation less its move replaces the segment's sum.
    logic signed [26:0] value [4];
    logic signed [26:0] total, deviation, magnitude, residue_move, rotated, operand, addend;
    logic               subtract;
    logic [2:0]         phase, count;
    logic [1:0]         judged_segment;
    logic               judged_negative, judged_outside, not_above, ordered, gap_stored, rotate;
    logic [2:0]         judged_steps, steps, judged_reach, reach;
    logic [26:0]        scaled;
    logic [12:0]        judged;
    logic [8:0]         lsb3, lsb5, lsb7;
    logic [10:0]        move_magnitude;
    logic               fraction;
    logic [4:0]         wanted, applied;
    logic signed [5:0]  room_up, room_down, present, base;
    logic signed [4:0]  moved, held_move;
    logic signed [11:0] move_product;
    logic signed [26:0] later, earlier;

    // One adder serves every phase: the total, the deviation of the first value or of the gap from the mean, the
    // residue of the first value, and in the ranking the later segment of each pair less the earlier one.
    assign later = count == 3'd5 ? value[0] : count == 3'd1 || count == 3'd3 ? value[2] : value[1];
    assign earlier = count == 3'd5 ? value[1] : value[0];
    always_comb begin
        operand = value[0] <<< 2;
        addend = total;
        case (phase)
            TOTAL:    operand = value[0];
            RESIDUAL: begin
                operand = value[0];
                addend = residue_move;
            end
            RANK: begin
                operand = later;
                addend = earlier;
            end
            GAP:      operand = 27'(gap) <<< 2;
            default:  ;
        endcase
    end
    assign subtract = phase != TOTAL && phase != RESIDUAL;
    assign deviation = operand + (subtract ? ~addend : addend) + 27'(subtract);
    assign not_above = !deviation[26];

    // Half an LSB in deviation units is lsb << length_log2, so the deviation is judged in units of that shift
    // against multiples of lsb, with a flag for the bits shifted out that keeps the strict comparisons exact.
    assign magnitude = remainder[26] ? -remainder : remainder;
    assign scaled = length_log2 == TRIM_LAST_LOG2 ? magnitude >> TRIM_LAST_LOG2 : magnitude >> TRIM_EARLY_LOG2;
    assign fraction = length_log2 == TRIM_LAST_LOG2 ? magnitude[TRIM_LAST_LOG2 - 1:0] != '0
                                                    : magnitude[TRIM_EARLY_LOG2 - 1:0] != '0;
    assign judged = scaled >= 27'd4096 ? 13'h1fff : {scaled[11:0], fraction};
    assign lsb3 = {3'd0, lsb} + {2'd0, lsb, 1'b0};
    assign lsb5 = {3'd0, lsb} + {1'd0, lsb, 2'd0};
    assign lsb7 = {lsb, 3'd0} - {3'd0, lsb};

    // nearest whole LSB up to four (1, 3, 5 and 7 half LSBs), and a deadband of 3/4 LSB met exactly
    always_comb
        if (judged >= {lsb7, 2'd0})
            steps = 3'd4;
        else if (judged >= {lsb5, 2'd0})
            steps = 3'd3;
        else if (judged >= {lsb3, 2'd0})
            steps = 3'd2;
        else if (judged >= {4'd0, lsb, 2'd0})
            steps = 3'd1;
        else
            steps = 3'd0;

    // whole LSBs that the deviation exceeds, up to five
    always_comb
        if (judged > {lsb5, 3'd0})
            reach = 3'd5;
        else if (judged > {1'd0, lsb, 5'd0})
            reach = 3'd4;
        else if (judged > {lsb3, 3'd0})
            reach = 3'd3;
        else if (judged > {2'd0, lsb, 4'd0})
            reach = 3'd2;
        else if (judged > {3'd0, lsb, 3'd0})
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
    always_comb
        case (held_move[4] ? -held_move : held_move)
            5'd1:    move_magnitude = {5'd0, lsb};
            5'd2:    move_magnitude = {4'd0, lsb, 1'b0};
            5'd3:    move_magnitude = {2'd0, lsb3};
            5'd4:    move_magnitude = {3'd0, lsb, 2'b0};
            default: move_magnitude = 11'd0;
        endcase
    assign residue_move = 27'(move_product) <<< (length_log2 + 3'd2);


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
                    total  <= deviation;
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
                        judged_outside  <= judged > {lsb3, 1'b0};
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
                    move_product <= held_move[4] ? -$signed({1'b0, move_magnitude}) : $signed({1'b0, move_magnitude});
                    if (count >= 3'd2) begin
                        rotate = 1'b1;
                        rotated = deviation;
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
