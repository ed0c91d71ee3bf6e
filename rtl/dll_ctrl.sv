`timescale 1ps/1fs

module dll_ctrl (
    input  logic        clk,
    input  logic        rst,
    input  logic [2:0]  preset_coarse,
    input  logic [9:0]  preset_acc,
    input  logic [5:0]  zero_count,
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
    output logic        ring_rst,
    output logic        locked,
    output logic        lost,
    output logic [9:0]  acc
);

    localparam logic [9:0] RING_STATES = 10'd672;

    logic [1:0]         reset_sync;
    logic               clear, hold;
    logic [20:0]        q;
    logic [3:0]         n, m;
    logic               sign;
    logic               sampled, primed, lock_reading;
    logic [9:0]         position, previous, count, excess;
    logic [10:0]        difference;
    logic signed [10:0] reading;
    logic               update;
    logic [3:0][4:0]    trim;
    logic [3:0][1:0]    rank;
    logic [3:0][3:0]    fine;
    logic               end_of_range;

    // reset synchroniser
    // clk_logic may be stopped while rst is high, so the codes leave reset one edge before the ring and load the
    // presets on the edge that releases the ring.
    always_ff @(posedge clk or posedge rst)
        if (rst)
            reset_sync <= 2'b11;
        else
            reset_sync <= {reset_sync[0], 1'b0};

    assign clear    = reset_sync[0];
    assign hold     = reset_sync[1];
    assign ring_rst = hold;

    // lock mode, untrimmed
    assign sel  = 3'd0;
    assign trim = '0;

    // fraction LSBs go to segments 1, 3, 0, 2 in that order
    assign rank = {2'd1, 2'd3, 2'd0, 2'd2};

    always_ff @(posedge clk or posedge clear)
        if (clear)
            coarse <= 3'd0;
        else if (hold)
            coarse <= preset_coarse;

    // measurement
    always_ff @(posedge clk or posedge clear)
        if (clear) begin
            q            <= '0;
            n            <= '0;
            m            <= '0;
            sign         <= 1'b0;
            lock_reading <= 1'b0;
            sampled      <= 1'b0;
            primed       <= 1'b0;
            previous     <= '0;
        end else begin
            q            <= tdc_q;
            n            <= tdc_n;
            m            <= tdc_m;
            sign         <= tdc_sign;
            lock_reading <= sel == 3'd0 || sel[2:1] == 2'b11;
            sampled      <= !hold;
            primed       <= sampled;
            previous     <= position;
        end

    tdc_decode decode (.q(q), .n(n), .m(m), .position(position));

    // the ring only runs forward, so the count is the phase advance modulo the ring's states
    assign difference = {1'b0, position} - {1'b0, previous};
    assign count = difference[10] ? difference[9:0] + RING_STATES : difference[9:0];
    // the enable runs a fixed time past the second edge, so an enable at zero difference still counts zero_count
    assign excess  = count > 10'(zero_count) ? count - 10'(zero_count) : 10'd0;
    assign reading = sign ? $signed({1'b0, excess}) : -$signed({1'b0, excess});

    // the first sample after reset has no previous position
    assign update = primed;

    loop_filter filter (
        .clk(clk), .rst(clear), .load(hold), .preset(preset_acc),
        .update(update && lock_reading), .reading(reading), .sign(sign),
        .trim(trim), .rank(rank),
        .acc(acc), .fine(fine), .end_of_range(end_of_range)
    );

    lock_detect detect (
        .clk(clk), .rst(clear),
        .update(update), .lock_mode(lock_reading), .reading(reading), .end_of_range(end_of_range),
        .locked(locked), .lost(lost)
    );

    assign {fine3, fine2, fine1, fine0} = fine;

endmodule
