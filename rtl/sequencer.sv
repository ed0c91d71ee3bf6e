`timescale 1ps/1fs

module sequencer (
    input  logic               clk,
    input  logic               rst,
    input  logic               restart,
    input  logic               proceed,

    input  logic               start_tracking,
    input  logic               orientation_enable,
    input  logic               trim_enable,
    input  logic               background_enable,
    input  logic [2:0]         calibration_log2,
    input  logic [3:0]         background_log2,
    input  logic [2:0]         preset_coarse,
    input  logic [11:0]        preset_acc,

    input  logic               consume,
    input  logic               accept,
    input  logic [3:0]         tag,
    input  logic               tag_steady,
    input  logic               tag_epoch,
    input  logic signed [17:0] reading_offset,
    input  logic [15:0]        reading_count,
    input  logic               reading_negate,
    input  logic [3:0]         integer_code,
    input  logic [1:0]         fraction,
    input  logic               end_of_range,
    input  logic               detector_locked,
    input  logic               detector_loss,

    output logic [2:0]         sel,
    output logic               bypass,
    output logic [2:0]         coarse,
    output logic               filter_load,
    output logic               absorb,
    output logic [11:0]        filter_preset,
    output logic               track_update,
    output logic               detector_restart,
    output logic [3:0][3:0]    trim,
    output logic [3:0][1:0]    rank,
    output logic [13:0]        zero,
    output logic [13:0]        tail,
    output logic signed [13:0] orientation,
    output logic signed [13:0] setpoint,
    output logic [3:0]         state,
    output logic               epoch,
    output logic               locked,
    output logic               lost,
    output logic               search_failed,
    output logic               trim_failed,
    output logic [3:0]         passes,
    output logic [5:0]         lsb
);

    localparam logic [3:0] WAIT = 4'd0;
    localparam logic [3:0] ZERO = 4'd1;
    localparam logic [3:0] TAIL = 4'd2;
    localparam logic [3:0] SEARCH = 4'd3;
    localparam logic [3:0] FINE = 4'd4;
    localparam logic [3:0] ORIENT_LOCK = 4'd5;
    localparam logic [3:0] ORIENT_SWAP = 4'd6;
    localparam logic [3:0] TRIM = 4'd7;
    localparam logic [3:0] SETTLE = 4'd8;
    localparam logic [3:0] CORRECT = 4'd9;
    localparam logic [3:0] TRACK = 4'd10;
    localparam logic [3:0] FAILED = 4'd11;
    localparam logic [3:0] SEEK = 4'd12;
    localparam logic [3:0] LSB = 4'd13;

    localparam logic [2:0] MODE_LOCK = 3'd0;
    localparam logic [2:0] MODE_SWAPPED = 3'd1;
    localparam logic [2:0] MODE_SEGMENT = 3'd2;
    localparam logic [2:0] MODE_LAST_SEGMENT = 3'd5;
    localparam logic [2:0] MODE_GAP = 3'd6;
    localparam logic [2:0] MODE_ZERO = 3'd7;

    localparam logic [2:0] SEARCH_LOG2 = 3'd2;
    localparam logic [2:0] ORIENTATION_LOG2 = 3'd5;
    localparam logic [2:0] TRIM_EARLY_LOG2 = 3'd4;
    localparam logic [2:0] TRIM_LAST_LOG2 = 3'd5;
    localparam logic [2:0] CORRECT_LOG2 = 3'd6;
    localparam logic [3:0] PASS_LIMIT = 4'd6;
    // segment 1 moves four LSBs between the LSB blocks, so their difference over 32 readings is 128 LSBs
    localparam logic [2:0] LSB_LOG2 = 3'd5;
    localparam logic [3:0] LSB_MOVE = 4'd4;
    localparam logic [5:0] LSB_MIN = 6'd8;
    localparam logic [5:0] LSB_MAX = 6'd48;
    localparam logic [5:0] LSB_DEFAULT = 6'd16;
    // fraction LSBs go to segments 1, 3, 0 and 2 in that order until trim ranks them
    localparam logic [7:0] UNTRIMMED_RANK = 8'b01_11_00_10;

    logic               background, trim_last, correct_segment, settle_correct;
    logic [2:0]         segment_index;
    logic [6:0]         block_count;
    logic [2:0]         block_log2;
    logic signed [23:0] block_sum, sum_next, held_sum;
    logic [23:0]        addend, sum_bits, sum_carries;
    logic               block_state, block_reading, block_done, block_held;
    logic               tracking_state, late, nearer;
    logic [15:0]        background_count;
    logic [3:0][3:0]    offset_next, held;
    logic [3:0][1:0]    rank_next;
    logic               converged, near, blocked, blocked_up, short, retried;
    logic               solving, solver_start, solver_done;
    logic [2:0]         retry_from;
    logic signed [26:0] gap_deviation;
    logic signed [23:0] correction;
    logic [13:0]        calibrated;
    logic signed [23:0] lsb_difference;
    logic [5:0]         lsb_rounded;
    logic               lsb_low, lsb_high;
    logic               lsb_second, lsb_down, lsb_pending;
    logic               zero_pending, tail_pending, orientation_pending, correct_pending, correct_apply, nearer_pending;
    logic signed [5:0]  first_code;
    logic [3:0]         retry_code;

    // readings of a block
    assign block_state = state == ZERO || state == TAIL || state == SEARCH || state == ORIENT_LOCK
                         || state == ORIENT_SWAP || state == LSB || state == TRIM || state == CORRECT;
    always_comb
        case (state)
            ZERO, TAIL:               block_log2 = calibration_log2;
            SEARCH:                   block_log2 = SEARCH_LOG2;
            ORIENT_LOCK, ORIENT_SWAP: block_log2 = ORIENTATION_LOG2;
            LSB:                      block_log2 = LSB_LOG2;
            TRIM:                     block_log2 = trim_last ? TRIM_LAST_LOG2 : TRIM_EARLY_LOG2;
            default:                  block_log2 = CORRECT_LOG2;
        endcase
    // The offset, the count or its complement and the block sum are added in carry-save form, with the negation's
    // one in the carry vector, to keep a single carry chain after the count register.
    assign addend = reading_negate ? ~{8'd0, reading_count} : {8'd0, reading_count};
    assign sum_bits = 24'(reading_offset) ^ block_sum ^ addend;
    assign sum_carries = {(24'(reading_offset) & block_sum | 24'(reading_offset) & addend | block_sum & addend) << 1}
                         | {23'd0, reading_negate};
    assign block_reading = block_state && !solving && consume && accept && tag == {bypass, sel}
                           && tag_epoch == epoch;
    assign sum_next = sum_bits + sum_carries;
    assign block_done = block_reading && 7'(block_count + 7'd1) == 7'd1 << block_log2;

    // loop and lock detection run on steady lock-mode readings only
    assign tracking_state = state == FINE || state == SETTLE || state == TRACK;
    assign track_update = tracking_state && consume && tag_steady && tag == {1'b0, MODE_LOCK};

    // The early code is the nearer when the late block's sum outweighs the early one or ties with it. The early
    // sum is held inverted, so the shared subtractor gives the negated total of the two less one.
    assign late = sum_next > 0;
    assign nearer = correction[23];

    // The solver starts after segment 4. In the last pass it works while the gap is measured and waits for it.
    assign solver_start = state == TRIM && block_done && segment_index == 3'd3;

    trim_solver solver (
        .clk(clk), .rst(rst), .store(state == TRIM && block_done && segment_index != 3'd4), .block_sum(sum_next),
        .gap(held_sum), .gap_ready(state == TRIM && block_done && segment_index == 3'd4),
        .start(solver_start), .last(trim_last), .length_log2(trim_last ? TRIM_LAST_LOG2 : TRIM_EARLY_LOG2),
        .lsb(lsb), .offset(trim), .integer_code(integer_code), .done(solver_done), .offset_next(offset_next),
        .rank(rank_next), .remainder(gap_deviation), .converged(converged), .near(near), .blocked(blocked),
        .blocked_up(blocked_up), .short(short)
    );

    // fraction LSBs taken into the offsets when trim starts
    always_comb
        for (int k = 0; k < 4; k++)
            held[k] = trim[k] + {3'd0, fraction > rank[k]};

    // one subtractor for the correction, e and the LSB, and one rounding for Z and F
    assign correction = held_sum - block_sum;
    assign calibrated = 14'(block_sum >>> calibration_log2) + 14'(((block_sum <<< 1) >>> calibration_log2) & 24'sd1);

    // segment 1 moves towards the middle of its codes for the second LSB block
    assign first_code = $signed({2'd0, integer_code}) + 6'($signed(trim[0]));
    assign lsb_difference = lsb_down ? correction : -correction;
    // the LSB is the difference over 128, rounded and held within its limits, judged on the difference itself
    assign lsb_rounded = lsb_difference[12:7] + {5'd0, lsb_difference[6]};
    assign lsb_low = lsb_difference < $signed(24'(LSB_MIN) <<< 7) - 24'sd64;
    assign lsb_high = lsb_difference >= $signed(24'(LSB_MAX) <<< 7) + 24'sd64;

    assign retry_code = blocked_up ? (integer_code > 4'd10 ? integer_code - 4'd8 : 4'd2)
                                   : (integer_code < 4'd5 ? integer_code + 4'd8 : 4'd12);

    assign locked = detector_locked && (state == TRACK || (background && (state == ORIENT_LOCK
                                                                         || state == ORIENT_SWAP)));

    // Trim starts at the held codes with the fraction LSBs taken into the offsets. The LSB is measured first,
    // unless it was measured at the coarse code before a retry.
    task automatic start_trim();
        absorb        <= 1'b1;
        sel           <= MODE_SEGMENT;
        segment_index <= 3'd0;
        trim_last     <= 1'b0;
        passes        <= 4'd0;
        lsb_second    <= 1'b0;
        state         <= retried ? TRIM : LSB;
    endtask

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            state             <= WAIT;
            sel               <= MODE_ZERO;
            bypass            <= 1'b0;
            coarse            <= 3'd0;
            filter_load       <= 1'b0;
            absorb            <= 1'b0;
            filter_preset     <= 12'h800;
            detector_restart  <= 1'b0;
            trim              <= '0;
            rank              <= UNTRIMMED_RANK;
            zero              <= 14'd0;
            tail              <= 14'd0;
            orientation       <= 14'sd0;
            setpoint          <= 14'sd0;
            lost              <= 1'b0;
            search_failed     <= 1'b0;
            trim_failed       <= 1'b0;
            passes            <= 4'd0;
            lsb               <= LSB_DEFAULT;
            lsb_second        <= 1'b0;
            lsb_down          <= 1'b0;
            retried           <= 1'b0;
            retry_from        <= 3'd0;
            background        <= 1'b0;
            trim_last         <= 1'b0;
            settle_correct    <= 1'b0;
            correct_segment   <= 1'b0;
            segment_index     <= 3'd0;
            block_count       <= 7'd0;
            block_sum         <= 24'sd0;
            lsb_pending       <= 1'b0;
            block_held        <= 1'b0;
            zero_pending      <= 1'b0;
            tail_pending      <= 1'b0;
            orientation_pending <= 1'b0;
            correct_pending   <= 1'b0;
            correct_apply     <= 1'b0;
            nearer_pending    <= 1'b0;
            epoch             <= 1'b0;
            solving           <= 1'b0;
            held_sum          <= 24'sd0;
            background_count  <= 16'd0;
        end else begin
            filter_load      <= 1'b0;
            absorb           <= 1'b0;
            detector_restart <= 1'b0;

            // The integrator and the ranks are held while trim runs, so its passes compare the same codes. The
            // fraction LSBs are moved into the offsets one edge after the integrator's last update.
            if (absorb)
                trim <= held;

            // readings still in flight when a block ends, or when the solver hands back, belong to no block
            if (block_done || (solver_done && solving))
                epoch <= !epoch;

            // A block's sum is held for one edge after its last reading, when the figures drawn from it are
            // written, and cleared on the next. The next block's first reading comes two edges after the outputs
            // change at the earliest.
            if (!block_state || block_done)
                block_count <= 7'd0;
            else if (block_reading)
                block_count <= block_count + 7'd1;
            if (block_reading)
                block_sum <= sum_next;
            else if (!block_state || block_held)
                block_sum <= 24'sd0;
            block_held <= block_done;

            if (detector_locked && state == TRACK)
                lost <= 1'b0;

            // figures of the block that ended on the last edge
            lsb_pending         <= 1'b0;
            zero_pending        <= 1'b0;
            tail_pending        <= 1'b0;
            orientation_pending <= 1'b0;
            correct_pending     <= 1'b0;
            correct_apply       <= correct_pending;
            nearer_pending      <= 1'b0;
            if (lsb_pending)
                lsb <= lsb_low ? LSB_MIN : lsb_high ? LSB_MAX : lsb_rounded;
            if (zero_pending)
                zero <= calibrated;
            if (tail_pending)
                tail <= calibrated;
            if (orientation_pending)
                orientation <= 14'(correction >>> (ORIENTATION_LOG2 + 3'd1)) + 14'(correction[ORIENTATION_LOG2]);
            // The correction is held for an edge before it is added, and its rounding bit enters as the carry, to
            // keep two adders apart.
            if (correct_pending)
                held_sum <= correction;
            if (correct_apply)
                setpoint <= 14'(({setpoint, 1'b1} + {14'(held_sum >>> CORRECT_LOG2), held_sum[CORRECT_LOG2 - 3'd1]})
                                >> 1);
            if (nearer_pending && nearer)
                coarse <= coarse - 3'd1;
            // An early search block is kept from its held sum, so that the sum's sign sets no register enable.
            if (block_held && state == SEARCH)
                held_sum <= ~block_sum;

            if (restart) begin
                state            <= WAIT;
                background_count <= 16'd0;
                sel              <= MODE_ZERO;
                bypass           <= 1'b0;
                coarse           <= 3'd0;
                filter_load      <= 1'b1;
                filter_preset    <= 12'h800;
                trim             <= '0;
                rank             <= UNTRIMMED_RANK;
                orientation      <= 14'sd0;
                setpoint         <= 14'sd0;
                lost             <= 1'b0;
                search_failed    <= 1'b0;
                trim_failed      <= 1'b0;
                passes           <= 4'd0;
                retried          <= 1'b0;
                solving          <= 1'b0;
            end else
                case (state)
                    // Registers written in these cycles set up the start, and a control write ends them. The wait
                    // counts on the background counter, which only tracking uses otherwise.
                    WAIT:
                        if (background_count == 16'd15 || proceed) begin
                            background_count <= 16'd0;
                            state            <= ZERO;
                        end else
                            background_count <= background_count + 16'd1;

                    // zero-difference count Z, then the tail alone F, both in 1/64 step
                    ZERO:
                        if (block_done) begin
                            zero_pending <= 1'b1;
                            bypass <= 1'b1;
                            state  <= TAIL;
                        end

                    TAIL:
                        if (block_done) begin
                            tail_pending <= 1'b1;
                            bypass <= 1'b0;
                            sel    <= MODE_LOCK;
                            if (start_tracking) begin
                                coarse           <= preset_coarse;
                                filter_load      <= 1'b1;
                                filter_preset    <= preset_acc;
                                detector_restart <= 1'b1;
                                state            <= FINE;
                            end else
                                state <= SEEK;
                        end

                    // Coarse 0 and every trim figure cleared. The integrator starts at 7.5 codes, the middle of the
                    // codes that trim keeps free (2 to 13), so the search settles on the coarse code that leaves
                    // trim the most room.
                    SEEK: begin
                        detector_restart <= 1'b1;
                        sel              <= MODE_LOCK;
                        coarse           <= 3'd0;
                        filter_load      <= 1'b1;
                        filter_preset    <= 12'h780;
                        trim             <= '0;
                        rank             <= UNTRIMMED_RANK;
                        orientation      <= 14'sd0;
                        setpoint         <= 14'sd0;
                        trim_failed      <= 1'b0;
                        passes           <= 4'd0;
                        retried          <= 1'b0;
                        held_sum         <= 24'sd0;
                        state            <= SEARCH;
                    end

                    // upward from coarse 0, and a late first code or an early last one goes to fine lock as it is
                    SEARCH:
                        if (block_done) begin
                            if (late || coarse == 3'd7) begin
                                detector_restart <= 1'b1;
                                state            <= FINE;
                                nearer_pending   <= late && coarse != 3'd0;
                            end else
                                coarse <= coarse + 3'd1;
                        end

                    // A neighbouring coarse code taken for trim that holds no lock point sends the loop back
                    // to the first one, untrimmed.
                    FINE:
                        if (end_of_range && retried) begin
                            coarse           <= retry_from;
                            trim_failed      <= 1'b1;
                            filter_load      <= 1'b1;
                            filter_preset    <= 12'h780;
                            settle_correct   <= 1'b0;
                            detector_restart <= 1'b1;
                            state            <= SETTLE;
                        end else if (end_of_range) begin
                            search_failed <= 1'b1;
                            state         <= FAILED;
                        end else if (detector_locked && !detector_restart) begin
                            background <= 1'b0;
                            if (trim_enable && (retried || !orientation_enable))
                                start_trim();
                            else if (orientation_enable)
                                state <= ORIENT_LOCK;
                            else
                                state <= TRACK;
                        end

                    // orientation offset from a lock block and a swapped block, codes held
                    ORIENT_LOCK:
                        if (block_done) begin
                            held_sum        <= sum_next;
                            sel             <= MODE_SWAPPED;
                            state           <= ORIENT_SWAP;
                        end

                    ORIENT_SWAP:
                        if (block_done) begin
                            orientation_pending <= 1'b1;
                            if (!background && trim_enable)
                                start_trim();
                            else begin
                                sel   <= MODE_LOCK;
                                state <= TRACK;
                            end
                        end

                    // The fine LSB in steps differs from corner to corner, so trim measures it on segment 1: a
                    // block at the held codes, then one with segment 1 four LSBs towards the middle of its codes.
                    // Its offset returns for the first pass.
                    LSB:
                        if (block_done) begin
                            if (!lsb_second) begin
                                held_sum   <= sum_next;
                                lsb_second <= 1'b1;
                                lsb_down   <= first_code > 6'sd7;
                                trim[0]    <= first_code > 6'sd7 ? trim[0] - LSB_MOVE : trim[0] + LSB_MOVE;
                            end else begin
                                lsb_pending <= 1'b1;
                                lsb_second  <= 1'b0;
                                trim[0]     <= lsb_down ? trim[0] + LSB_MOVE : trim[0] - LSB_MOVE;
                                state       <= TRIM;
                            end
                        end

                    // Segments 1 to 4, then the gap in the last pass. Early passes move the offsets alone, and the
                    // ranks follow from the delays of the last pass. The loop last settled before e was known, so
                    // e comes off the set-point.
                    // Blocks go to the solver as they end, and the readings wait while it finishes.
                    TRIM:
                        if (block_done) begin
                            if (segment_index == 3'd4)
                                held_sum <= sum_next;
                            if (segment_index == 3'd4 || !trim_last && segment_index == 3'd3)
                                solving <= 1'b1;
                            else begin
                                segment_index <= segment_index + 3'd1;
                                sel           <= sel + 3'd1;
                            end
                        end else if (solver_done && solving) begin
                            solving <= 1'b0;
                            if (trim_last) begin
                                trim              <= offset_next;
                                rank              <= rank_next;
                                setpoint          <= 14'((gap_deviation + (28'sd2 <<< TRIM_LAST_LOG2))
                                                         >>> (TRIM_LAST_LOG2 + 3'd2)) - orientation;
                                sel               <= MODE_LOCK;
                                settle_correct    <= 1'b1;
                                detector_restart  <= 1'b1;
                                state             <= SETTLE;
                            end else if (converged) begin
                                segment_index <= 3'd0;
                                sel           <= MODE_SEGMENT;
                                trim_last     <= 1'b1;
                            end else if ((blocked || short) && !retried && (blocked_up ? coarse != 3'd7 : coarse != 3'd0)) begin
                                // No room for a move at this coarse code, so the loop locks again at the
                                // neighbouring one and trim starts afresh there, with e and the LSB kept. A coarse
                                // step is 8 to 10 fine codes at every corner, so the integrator starts 8 codes
                                // away, within 2.5 to 12.5 codes.
                                retried          <= 1'b1;
                                retry_from       <= coarse;
                                coarse           <= blocked_up ? coarse + 3'd1 : coarse - 3'd1;
                                trim             <= '0;
                                rank             <= UNTRIMMED_RANK;
                                filter_load      <= 1'b1;
                                filter_preset    <= {retry_code, 8'h80};
                                sel              <= MODE_LOCK;
                                detector_restart <= 1'b1;
                                state            <= FINE;
                            end else if (blocked || (passes == PASS_LIMIT - 4'd1 && !near)) begin
                                passes           <= passes + 4'd1;
                                trim             <= '0;
                                rank             <= UNTRIMMED_RANK;
                                trim_failed      <= 1'b1;
                                sel              <= MODE_LOCK;
                                settle_correct   <= 1'b0;
                                detector_restart <= 1'b1;
                                state            <= SETTLE;
                            end else begin
                                // moves of one LSB at most are checked by the last pass itself
                                passes        <= passes + 4'd1;
                                trim          <= offset_next;
                                segment_index <= 3'd0;
                                sel           <= MODE_SEGMENT;
                                trim_last     <= near;
                            end
                        end

                    // A code at its end after a trim step gives the trim up rather than search again. The codes
                    // leave the end one edge after the offsets, while the restart is still pending.
                    SETTLE:
                        if (end_of_range && settle_correct) begin
                            trim             <= '0;
                            rank             <= UNTRIMMED_RANK;
                            setpoint         <= 14'sd0;
                            trim_failed      <= 1'b1;
                            settle_correct   <= 1'b0;
                            detector_restart <= 1'b1;
                        end else if (end_of_range && !detector_restart) begin
                            lost  <= 1'b1;
                            state <= SEEK;
                        end else if (detector_locked && !detector_restart) begin
                            if (settle_correct) begin
                                sel             <= MODE_GAP;
                                correct_segment <= 1'b0;
                                state           <= CORRECT;
                            end else
                                state <= TRACK;
                        end

                    // Set-point correction from the gap against segment 4. The lock point moves with it, so lock is
                    // declared afresh.
                    CORRECT:
                        if (block_done) begin
                            if (!correct_segment) begin
                                held_sum        <= sum_next;
                                correct_segment <= 1'b1;
                                sel             <= MODE_LAST_SEGMENT;
                            end else begin
                                correct_pending  <= 1'b1;
                                sel              <= MODE_LOCK;
                                settle_correct   <= 1'b0;
                                detector_restart <= 1'b1;
                                state            <= SETTLE;
                            end
                        end

                    TRACK:
                        if (detector_loss || end_of_range) begin
                            lost  <= 1'b1;
                            state <= SEEK;
                        end else if (track_update) begin
                            if (background_count == (16'd1 << background_log2) - 16'd1
                                && orientation_enable && background_enable) begin
                                background_count <= 16'd0;
                                background       <= 1'b1;
                                state            <= ORIENT_LOCK;
                            end else
                                background_count <= background_count + 16'd1;
                        end

                    default:
                        ;
                endcase
        end

endmodule
