`timescale 1ps/1fs

module dll_ctrl (
    input  logic        clk,
    input  logic        rst,
    input  logic [7:0]  reg_address,
    input  logic [7:0]  reg_write_data,
    input  logic        reg_write,
    output logic [7:0]  reg_read_data,
    input  logic [20:0] tdc_q,
    input  logic [3:0]  tdc_n,
    input  logic [3:0]  tdc_m,
    input  logic        tdc_sign,
    output logic [2:0]  coarse,
    output logic [3:0]  fine0,
    output logic [3:0]  fine1,
    output logic [3:0]  fine2,
    output logic [3:0]  fine3,
    output logic [2:0]  sel,
    output logic        bypass,
    output logic        ring_rst,
    output logic        locked,
    output logic        lost,
    output logic        search_failed,
    output logic        trim_failed,
    output logic [3:0]  state,
    output logic [11:0] acc
);

    localparam logic [9:0] RING_STATES = 10'd672;
    localparam logic [2:0] MODE_LOCK = 3'd0;
    localparam logic [2:0] MODE_SWAPPED = 3'd1;
    localparam logic [2:0] MODE_ZERO = 3'd7;

    logic [1:0]         reset_sync;
    logic               clear, hold;
    logic [5:0]         ring_state, sampled_state;
    logic [3:0]         ring_period, sampled_period;
    logic               sign;
    logic               sampled, ready, primed;
    logic [9:0]         position, previous, count;
    logic [10:0]        difference;
    logic [3:0]         mode, last_mode, sample_mode, reading_mode;
    logic               sample_steady, reading_steady, epoch, sample_epoch, reading_epoch;
    logic [23:0]        outputs, last_outputs;
    logic [1:0]         age;
    logic               sample_accept, accept, reading_sign, block_negate;
    logic signed [17:0] raw_offset, lock_offset, block_offset, track_offset, track_error, detector_error;
    logic signed [17:0] raw_error;
    logic               detector_update;
    logic [15:0]        count64;

    logic               restart, proceed, start_tracking, orientation_enable, trim_enable, background_enable;
    logic [2:0]         calibration_log2, preset_coarse;
    logic [3:0]         background_log2, passes;
    logic [5:0]         lsb;
    logic [11:0]        preset_acc;
    logic [13:0]        zero, tail;
    logic signed [13:0] orientation, setpoint;
    logic               filter_load, absorb, track_update, detector_restart, detector_locked, detector_loss;
    logic [11:0]        filter_preset;
    logic [3:0][3:0]    trim, fine;
    logic [3:0][1:0]    rank;
    logic               end_of_range;

    // reset synchroniser
    // clk_logic may be stopped while rst is high, so the logic leaves reset one edge before the ring.
    always_ff @(posedge clk or posedge rst)
        if (rst)
            reset_sync <= 2'b11;
        else
            reset_sync <= {reset_sync[0], 1'b0};

    assign clear    = reset_sync[0];
    assign hold     = reset_sync[1];
    assign ring_rst = hold;

    // readout sampling
    // Each reading is tagged with the mode it was measured in and with the block it belongs to. A block takes a
    // reading only when no output changed on the two edges before it, because the line takes new codes within
    // the cycle after they change.
    assign mode = {bypass, sel};
    assign outputs = {coarse, fine, sel, bypass, ring_rst};
    assign sample_accept = outputs == last_outputs && age == 2'd2;

    always_ff @(posedge clk or posedge clear)
        if (clear) begin
            ring_state    <= '0;
            ring_period   <= '0;
            sign          <= 1'b0;
            sampled       <= 1'b0;
            ready         <= 1'b0;
            previous      <= '0;
            last_mode     <= '0;
            sample_mode   <= '0;
            sample_steady <= 1'b0;
            sample_epoch  <= 1'b0;
            last_outputs  <= '0;
            age           <= 2'd0;
        end else begin
            ring_state    <= sampled_state;
            ring_period   <= sampled_period;
            sign          <= tdc_sign;
            sampled       <= !hold;
            ready         <= sampled;
            previous      <= position;
            last_mode     <= mode;
            sample_mode   <= mode;
            sample_steady <= mode == last_mode;
            sample_epoch  <= epoch;
            last_outputs  <= outputs;
            age           <= outputs != last_outputs ? 2'd1 : age == 2'd2 ? age : age + 2'd1;
        end

    // the readout's state and period are decoded ahead of their register, the position after it
    tdc_state decode (.q(tdc_q), .n(tdc_n), .m(tdc_m), .state(sampled_state), .period(sampled_period));
    assign position = 10'(ring_period) * 10'd42 + 10'(ring_state);

    // the ring only runs forward, so the count is the phase advance modulo the ring's states
    assign difference = {1'b0, position} - {1'b0, previous};

    // Every reading is the count, negated or not, plus an offset that depends only on the mode, the sign and the
    // calibration. The offsets are formed beside the decode and registered with the count.
    // A start-first enable is toff + tail + dt wide. When the delayed stop comes first it is tail - toff - dt
    // wide, which folds onto the same line through the tail-only count F. Swapped readings are negated before
    // the set-point is subtracted.
    assign raw_offset = sign ? $signed({3'd0, tail, 1'b0}) - $signed({4'd0, zero}) : -$signed({4'd0, zero});
    assign lock_offset = (sample_mode[2:0] == MODE_SWAPPED ? -raw_offset : raw_offset) - 18'(setpoint);

    // count pipeline
    // The count is registered with its tags, so every reading reaches the loop one update later.
    always_ff @(posedge clk or posedge clear)
        if (clear) begin
            count          <= '0;
            primed         <= 1'b0;
            reading_sign   <= 1'b0;
            reading_mode   <= '0;
            reading_steady <= 1'b0;
            reading_epoch  <= 1'b0;
            accept         <= 1'b0;
            block_offset   <= '0;
            block_negate   <= 1'b0;
            track_offset   <= '0;
        end else begin
            count          <= difference[10] ? difference[9:0] + RING_STATES : difference[9:0];
            primed         <= ready;
            reading_sign   <= sign;
            reading_mode   <= sample_mode;
            reading_steady <= sample_steady;
            reading_epoch  <= sample_epoch;
            accept         <= sample_accept;
            track_offset   <= raw_offset - 18'(setpoint) - 18'(orientation);
            if (sample_mode[2:0] == MODE_ZERO) begin
                block_offset <= '0;
                block_negate <= 1'b0;
            end else if (sample_mode[2:0] == MODE_LOCK || sample_mode[2:0] == MODE_SWAPPED) begin
                block_offset <= lock_offset;
                block_negate <= sign ^ (sample_mode[2:0] == MODE_SWAPPED);
            end else begin
                block_offset <= raw_offset;
                block_negate <= sign;
            end
        end

    // Readings are in 1/64 step, positive for a late stop: the count alone in zero mode, the lock error in the lock
    // modes, the raw error otherwise, and the lock error less e for the loop. A block reading goes to the sequencer
    // as its offset, count and sign, which are added into the block sum at once.
    assign count64 = {count, 6'd0};
    assign track_error = reading_sign ? track_offset - $signed({2'd0, count64})
                                      : track_offset + $signed({2'd0, count64});

    // raw error for the co-simulation trace alone
    assign raw_error = reading_sign ? $signed({3'd0, tail, 1'b0}) - $signed({4'd0, zero}) - $signed({2'd0, count64})
                                    : $signed({2'd0, count64}) - $signed({4'd0, zero});

    // lock detection takes each loop update one edge later
    always_ff @(posedge clk or posedge clear)
        if (clear) begin
            detector_error  <= '0;
            detector_update <= 1'b0;
        end else begin
            detector_error  <= track_error;
            detector_update <= track_update && !detector_restart;
        end

    sequencer control (
        .clk(clk), .rst(clear), .restart(restart), .proceed(proceed),
        .start_tracking(start_tracking), .orientation_enable(orientation_enable), .trim_enable(trim_enable),
        .background_enable(background_enable), .calibration_log2(calibration_log2),
        .background_log2(background_log2), .preset_coarse(preset_coarse), .preset_acc(preset_acc),
        .consume(primed), .accept(accept), .tag_epoch(reading_epoch), .epoch(epoch), .tag(reading_mode),
        .tag_steady(reading_steady), .reading_offset(block_offset), .reading_count(count64), .reading_negate(block_negate),
        .integer_code(acc[11:8]), .fraction(acc[7:6]),
        .end_of_range(end_of_range),
        .detector_locked(detector_locked), .detector_loss(detector_loss),
        .sel(sel), .bypass(bypass), .coarse(coarse), .filter_load(filter_load), .absorb(absorb),
        .filter_preset(filter_preset),
        .track_update(track_update), .detector_restart(detector_restart), .trim(trim), .rank(rank),
        .zero(zero), .tail(tail), .orientation(orientation), .setpoint(setpoint), .state(state),
        .locked(locked), .lost(lost), .search_failed(search_failed), .trim_failed(trim_failed), .passes(passes),
        .lsb(lsb)
    );

    loop_filter filter (
        .clk(clk), .rst(clear), .load(filter_load), .preset(filter_preset), .absorb(absorb),
        .update(track_update),
        .error(track_error), .trim(trim), .rank(rank), .acc(acc), .fine(fine), .end_of_range(end_of_range)
    );

    lock_detect detect (
        .clk(clk), .rst(clear), .restart(detector_restart), .update(detector_update), .error(detector_error),
        .locked(detector_locked), .loss(detector_loss)
    );

    registers port (
        .clk(clk), .rst(clear), .address(reg_address), .write_data(reg_write_data), .write(reg_write),
        .read_data(reg_read_data),
        .restart(restart), .proceed(proceed), .start_tracking(start_tracking),
        .orientation_enable(orientation_enable), .trim_enable(trim_enable), .background_enable(background_enable),
        .calibration_log2(calibration_log2),
        .background_log2(background_log2), .preset_coarse(preset_coarse), .preset_acc(preset_acc),
        .locked(locked), .lost(lost), .search_failed(search_failed), .trim_failed(trim_failed), .state(state),
        .coarse(coarse), .acc(acc), .fine(fine), .trim(trim), .rank(rank), .zero(zero), .tail(tail),
        .setpoint(setpoint), .orientation(orientation), .passes(passes), .lsb(lsb)
    );

    assign {fine3, fine2, fine1, fine0} = fine;

endmodule
