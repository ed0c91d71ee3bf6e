`timescale 1ps/1fs

module dll_ctrl_tb;

    localparam int RING_STATES = 672;
    localparam int PERIOD_STATES = 42;

    logic               clk = 1'b0;
    logic               clock_on = 1'b0;
    logic               rst = 1'b0;
    logic [2:0]         preset_coarse = 3'd3;
    logic [9:0]         preset_acc = 10'd512;
    logic [5:0]         zero_count = 6'd0;
    logic [20:0]        tdc_q = '0;
    logic [3:0]         tdc_n = '0;
    logic [3:0]         tdc_m = '0;
    logic               tdc_sign = 1'b0;
    logic [2:0]         coarse, sel;
    logic [3:0]         fine0, fine1, fine2, fine3;
    logic               ring_rst, locked, lost;
    logic [9:0]         acc;
    int                 phase = 0;
    int                 expected = 512;
    int                 samples = 0;
    int                 pending = 0;
    logic               pending_early = 1'b0;
    int                 passed = 0;
    int                 failed = 0;

    dll_ctrl dut (
        .clk(clk), .rst(rst), .preset_coarse(preset_coarse), .preset_acc(preset_acc), .zero_count(zero_count),
        .tdc_q(tdc_q), .tdc_n(tdc_n), .tdc_m(tdc_m), .tdc_sign(tdc_sign),
        .coarse(coarse), .fine0(fine0), .fine1(fine1), .fine2(fine2), .fine3(fine3),
        .sel(sel), .ring_rst(ring_rst), .locked(locked), .lost(lost), .acc(acc)
    );

    // lock-mode gating is reached only through the detector's own input
    logic               detect_update = 1'b0;
    logic               detect_lock_mode = 1'b0;
    logic signed [10:0] detect_reading = '0;
    logic               detect_end = 1'b0;
    logic               detect_rst = 1'b0;
    logic               detect_locked, detect_lost;

    lock_detect detector (
        .clk(clk), .rst(detect_rst), .update(detect_update), .lock_mode(detect_lock_mode),
        .reading(detect_reading), .end_of_range(detect_end), .locked(detect_locked), .lost(detect_lost)
    );

    // stimulus decode, checked against the design's own decode below
    logic [20:0] probe_q;
    logic [3:0]  probe_n, probe_m;
    logic [9:0]  probe_position;

    tdc_decode probe (.q(probe_q), .n(probe_n), .m(probe_m), .position(probe_position));

    always #4000 if (clock_on) clk = !clk;

    task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
        if (got === want) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: got %0d (%h), want %0d (%h)", what, got, got, want, want);
        end
    endtask

    // ring state at a phase, as the readout presents it: a twisted-ring code under the decoder's state mask, n
    // counting entries into state 0, m holding n from state 18 on and n - 1 before
    localparam logic [20:0] STATE_MASK = 21'h038e38;

    task automatic encode(input int position, output logic [20:0] q, output logic [3:0] n, output logic [3:0] m);
        int state, period;
        logic [20:0] code;
        state = position % PERIOD_STATES;
        period = position / PERIOD_STATES;
        for (int i = 0; i < 21; i++)
            code[i] = state < 21 ? i < state : i >= state - 21;
        q = code ^ STATE_MASK;
        n = period % 16;
        m = (state >= 18 ? period : period - 1) % 16;
    endtask

    // One logic cycle: the ring advances, the state is registered, and the reading registered one cycle earlier
    // updates the integrator by 4 LSBs a step (2 for a count of 0). The first sample after reset has no update.
    task automatic cycle(input int advance, input logic early);
        int excess;
        @(negedge clk);
        phase = (phase + advance) % RING_STATES;
        encode(phase, tdc_q, tdc_n, tdc_m);
        tdc_sign = early;
        @(posedge clk);
        #1000;
        if (samples >= 2) begin
            excess = pending > zero_count ? pending - zero_count : 0;
            expected += excess == 0 ? (pending_early ? 2 : -2) : (pending_early ? 4 : -4) * excess;
            expected = expected < 0 ? 0 : expected > 1023 ? 1023 : expected;
        end
        check($sformatf("integrator, sample %0d after reset", samples + 1), acc, expected);
        samples++;
        pending = advance;
        pending_early = early;
    endtask

    task automatic reset_with(input int coarse_value, input int acc_value);
        @(negedge clk);
        preset_coarse = coarse_value;
        preset_acc = acc_value;
        rst = 1'b1;
        phase = 0;
        encode(0, tdc_q, tdc_n, tdc_m);
        repeat (3) @(negedge clk);
        rst = 1'b0;
        repeat (2) @(posedge clk);
        #1000;
        check("ring released on the second edge", ring_rst, 0);
        check("integrator preset", acc, acc_value);
        check("coarse preset", coarse, coarse_value);
        expected = acc_value;
        samples = 0;
    endtask

    task automatic detect(input int steps, input logic lock_mode, input logic at_end);
        @(negedge clk);
        detect_update = 1'b1;
        detect_lock_mode = lock_mode;
        detect_reading = steps;
        detect_end = at_end;
        @(negedge clk);
        detect_update = 1'b0;
    endtask

    initial begin
        int mismatches;

        // the stimulus code must decode to its own phase everywhere
        mismatches = 0;
        for (int position = 0; position < RING_STATES; position++) begin
            encode(position, probe_q, probe_n, probe_m);
            #1;
            if (probe_position != position)
                mismatches++;
        end
        check("stimulus positions that tdc_decode reads differently", mismatches, 0);

        // asynchronous reset with the clock stopped
        preset_coarse = 3'd5;
        preset_acc = 10'd600;
        #1000;
        rst = 1'b1;
        #1000;
        check("reset, ring held", ring_rst, 1);
        check("reset, coarse", coarse, 0);
        check("reset, integrator", acc, 512);
        check("reset, fine codes", {fine3, fine2, fine1, fine0}, {4{4'd8}});
        check("reset, mode", sel, 0);
        check("reset, lock flags", {locked, lost}, 0);

        // presets load on the second edge after release, when the ring is released
        #4000;
        rst = 1'b0;
        clock_on = 1'b1;
        @(posedge clk);
        #1000;
        check("first edge, ring held", ring_rst, 1);
        check("first edge, coarse", coarse, 0);
        @(posedge clk);
        #1000;
        check("second edge, ring released", ring_rst, 0);
        check("second edge, coarse preset", coarse, 5);
        check("second edge, integrator preset", acc, 600);
        check("second edge, fine codes preset", {fine3, fine2, fine1, fine0}, {4'd9, 4'd9, 4'd10, 4'd9});

        // the zero-difference count comes off every reading: 7 reads as 2 steps, 3 as a sign alone
        zero_count = 6'd5;
        reset_with(3, 512);
        cycle(40, 1'b1);
        cycle(7, 1'b1);
        cycle(7, 1'b0);
        cycle(3, 1'b1);
        cycle(5, 1'b0);
        cycle(9, 1'b1);
        zero_count = 6'd0;

        // first sample skipped, then 5 steps across the wrap from 668 to 1
        reset_with(3, 512);
        cycle(668, 1'b1);
        cycle(5, 1'b1);
        check("first sample skipped", acc, 512);
        cycle(5, 1'b0);
        check("count across the wrap", acc, 532);
        cycle(666, 1'b0);
        check("count back across the wrap", acc, 512);
        cycle(0, 1'b1);
        check("count of 666 steps clamped", acc, 0);

        // +1 step a reading: 4 LSBs an update, the fine codes move on the 16th
        reset_with(3, 512);
        cycle(1, 1'b1);
        for (int i = 1; i <= 16; i++)
            cycle(1, 1'b1);
        check("+1 step, 15 updates", acc, 572);
        check("+1 step, fine code of segment 2 after 14 updates", fine2, 8);
        cycle(1, 1'b0);
        check("+1 step, 16 updates", acc, 576);
        check("+1 step, fine codes after 15 updates", {fine3, fine2, fine1, fine0}, {4'd9, 4'd8, 4'd9, 4'd9});
        cycle(1, 1'b0);
        check("+1 step, fine codes after 16 updates", {fine3, fine2, fine1, fine0}, {4{4'd9}});

        // -1 step a reading
        for (int i = 1; i <= 15; i++)
            cycle(1, 1'b0);
        check("-1 step, 16 updates", acc, 512);

        // count of 0, the sign alone moves half a step
        reset_with(3, 512);
        cycle(0, 1'b1);
        cycle(0, 1'b1);
        cycle(0, 1'b1);
        check("count 0 early, 1 update", acc, 514);
        cycle(0, 1'b0);
        check("count 0 early, 2 updates", acc, 516);
        cycle(0, 1'b0);
        check("count 0 late, 1 update", acc, 514);
        cycle(4, 1'b1);
        check("count 0 late, 2 updates", acc, 512);

        // large readings
        reset_with(3, 512);
        cycle(0, 1'b1);
        cycle(100, 1'b1);
        cycle(100, 1'b0);
        check("+100 steps", acc, 912);
        cycle(37, 1'b0);
        check("-100 steps", acc, 512);
        cycle(1, 1'b1);
        check("-37 steps", acc, 364);

        // lock after exactly 16 readings within 2 steps, a reading of 3 restarts the count
        reset_with(3, 512);
        cycle(0, 1'b1);
        for (int i = 1; i <= 10; i++)
            cycle(i % 3, i % 2);
        cycle(3, 1'b1);
        check("locked after 10 good readings", locked, 0);
        for (int i = 1; i <= 16; i++)
            cycle(2 * (i % 2), 1'b0);
        check("locked after 15 good readings", locked, 0);
        cycle(9, 1'b1);
        check("locked after 16 good readings", locked, 1);
        check("lost after 16 good readings", lost, 0);

        // loss after 4 readings beyond 8 steps, a reading of 8 restarts the count
        cycle(9, 1'b0);
        cycle(9, 1'b1);
        cycle(8, 1'b0);
        check("locked after 3 readings of 9", locked, 1);
        cycle(9, 1'b1);
        check("locked after a reading of 8", locked, 1);
        cycle(9, 1'b0);
        cycle(9, 1'b1);
        cycle(9, 1'b0);
        check("locked after 3 more readings of 9", locked, 1);
        cycle(1, 1'b1);
        check("locked after 4 readings of 9", locked, 0);
        check("lost after 4 readings of 9", lost, 1);

        // a segment code at its end loses lock
        reset_with(3, 896);
        cycle(0, 1'b1);
        for (int i = 1; i <= 16; i++)
            cycle(1, i % 2);
        cycle(20, 1'b1);
        check("locked near the top code", locked, 1);
        cycle(1, 1'b0);
        check("integrator at the top code", acc, 976);
        check("fine code before the top", fine2, 14);
        cycle(1, 1'b1);
        check("fine code at the top", fine2, 15);
        check("locked, end of range not yet read", locked, 1);
        cycle(1, 1'b0);
        check("lock lost at the top code", locked, 0);
        check("lost at the top code", lost, 1);

        // readings outside lock mode neither count nor lose lock
        clock_on = 1'b1;
        detect_rst = 1'b1;
        @(negedge clk);
        detect_rst = 1'b0;
        for (int i = 0; i < 16; i++)
            detect(0, 1'b1, 1'b1);
        check("detector after 16 readings with a code at its end", detect_locked, 0);
        for (int i = 0; i < 10; i++)
            detect(i % 3 - 1, 1'b1, 1'b0);
        for (int i = 0; i < 5; i++)
            detect(40, 1'b0, 1'b0);
        for (int i = 0; i < 5; i++)
            detect(0, 1'b0, 1'b1);
        for (int i = 0; i < 5; i++)
            detect(2, 1'b1, 1'b0);
        check("detector after 15 lock-mode readings", detect_locked, 0);
        detect(-2, 1'b1, 1'b0);
        check("detector after 16 lock-mode readings", detect_locked, 1);
        for (int i = 0; i < 8; i++)
            detect(-300, 1'b0, 1'b0);
        detect(0, 1'b0, 1'b1);
        check("detector locked after readings outside lock mode", detect_locked, 1);
        check("detector lost after readings outside lock mode", detect_lost, 0);
        for (int i = 0; i < 3; i++)
            detect(9, 1'b1, 1'b0);
        detect(9, 1'b0, 1'b0);
        check("detector locked after 3 bad lock-mode readings", detect_locked, 1);
        detect(-9, 1'b1, 1'b0);
        check("detector lost after 4 bad lock-mode readings", detect_lost, 1);
        for (int i = 0; i < 16; i++)
            detect(0, 1'b1, 1'b0);
        check("detector relocked", detect_locked, 1);
        check("detector lost flag cleared", detect_lost, 0);
        detect(1, 1'b1, 1'b1);
        check("detector lost at a code end", {detect_locked, detect_lost}, 2'b01);

        $display("dll_ctrl_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "dll_ctrl_tb failed");
        $finish;
    end

endmodule
