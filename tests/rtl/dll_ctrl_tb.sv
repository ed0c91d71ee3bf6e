`timescale 1ps/1fs

module dll_ctrl_tb;

    localparam int PERIOD_STATES = 42;
    localparam logic [20:0] STATE_MASK = 21'h038e38;
    localparam int TRACK = 10;
    localparam int FAILED = 11;

    logic        clk = 1'b0;
    logic        rst = 1'b0;
    logic [7:0]  address = 8'h00;
    logic [7:0]  write_data = 8'h00;
    logic        write = 1'b0;
    logic [7:0]  read_data;
    logic [20:0] tdc_q = '0;
    logic [3:0]  tdc_n = '0;
    logic [3:0]  tdc_m = '0;
    logic        tdc_sign = 1'b0;
    logic [2:0]  coarse, sel;
    logic [3:0]  fine0, fine1, fine2, fine3, state;
    logic        bypass, ring_rst, locked, lost, search_failed, trim_failed;
    logic [11:0] acc;
    int          passed = 0;
    int          failed = 0;

    // stand-in detector, in steps: line end against ck0b, zero and tail widths, per-mode offsets
    real         phase;
    real         zero_width, tail_width, line_base, lock_offset, line_gain;
    real         segment_base [4];
    real         trim_gain, gap_base;
    bit          line_follows;

    dll_ctrl dut (
        .clk(clk), .rst(rst), .reg_address(address), .reg_write_data(write_data), .reg_write(write),
        .reg_read_data(read_data), .tdc_q(tdc_q), .tdc_n(tdc_n), .tdc_m(tdc_m), .tdc_sign(tdc_sign),
        .coarse(coarse), .fine0(fine0), .fine1(fine1), .fine2(fine2), .fine3(fine3), .sel(sel), .bypass(bypass),
        .ring_rst(ring_rst), .locked(locked), .lost(lost), .search_failed(search_failed),
        .trim_failed(trim_failed), .state(state), .acc(acc)
    );

    always #4000 clk = !clk;

    task automatic check(input string what, input int got, input int want, input int tolerance = 0);
        if (got >= want - tolerance && got <= want + tolerance) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: got %0d, want %0d", what, got, want);
        end
    endtask

    function automatic real line_steps();
        real trimmed;
        trimmed = 0.0;
        for (int k = 0; k < 4; k++)
            trimmed += trim_gain * $signed(dut.trim[k]);
        return line_follows ? line_base + 10.0 * coarse + line_gain * (acc / 256.0 - 8.0) + trimmed : line_base;
    endfunction

    // enable width in steps and the arbiter's sign for the present mode
    task automatic measure(output real width, output logic stop_first);
        real dt, toff;
        int  k;
        toff = zero_width - tail_width;
        case (sel)
            3'd0: dt = line_steps() + lock_offset;
            3'd1: dt = -line_steps() + lock_offset;
            3'd6: dt = gap_base - line_steps();
            3'd7: dt = 0.0;
            default: begin
                k = sel - 2;
                dt = segment_base[k] + trim_gain * $signed(dut.trim[k]);
            end
        endcase
        if (bypass) begin
            width = tail_width + (dt < 0.0 ? -dt : dt);
            stop_first = 1'b0;
        end else if (dt >= -toff) begin
            width = zero_width + dt;
            stop_first = 1'b0;
        end else begin
            width = tail_width - toff - dt;
            stop_first = 1'b1;
        end
    endtask

    // ring state as the readout presents it
    task automatic present(input real position);
        int state_now, period, whole;
        logic [20:0] code;
        whole = $rtoi($floor(position));
        state_now = whole % PERIOD_STATES;
        period = whole / PERIOD_STATES;
        for (int i = 0; i < 21; i++)
            code[i] = state_now < 21 ? i < state_now : i >= state_now - 21;
        tdc_q = code ^ STATE_MASK;
        tdc_n = 4'(period);
        tdc_m = 4'(state_now >= 18 ? period : period - 1);
    endtask

    always @(negedge clk) begin
        real  width;
        logic stop_first;
        if (ring_rst) begin
            phase = 0.5;
        end else begin
            measure(width, stop_first);
            phase = phase + width;
            if (phase >= 672.0)
                phase = phase - 672.0;
            tdc_sign = stop_first;
        end
        present(phase);
    end

    task automatic write_register(input logic [7:0] where, input logic [7:0] data);
        @(negedge clk);
        address = where;
        write_data = data;
        write = 1'b1;
        @(negedge clk);
        write = 1'b0;
    endtask

    task automatic read_register(input logic [7:0] where, output int value);
        @(negedge clk);
        address = where;
        @(negedge clk);
        value = read_data;
    endtask

    // a 14-bit register pair, signed
    task automatic read_pair(input logic [7:0] where, output int value);
        int low, high;
        read_register(where, low);
        read_register(where + 8'd1, high);
        value = (high << 8) | low;
        if (value >= 8192)
            value -= 16384;
    endtask

    task automatic start(input logic [7:0] control, input int calibration, input int coarse_code, input int integrator);
        rst = 1'b1;
        #20000;
        rst = 1'b0;
        repeat (2) @(posedge clk);
        write_register(8'h02, 8'(calibration));
        write_register(8'h04, 8'(coarse_code));
        write_register(8'h05, 8'(integrator));
        write_register(8'h06, 8'(integrator >> 8));
        write_register(8'h01, control);
    endtask

    task automatic run_until(input int wanted_state, input int limit);
        for (int i = 0; i < limit && state != wanted_state; i++)
            @(posedge clk);
        #1000;
    endtask

    task automatic defaults();
        zero_width = 6.5;
        tail_width = 2.5;
        line_base = -33.5;
        lock_offset = 0.0;
        line_gain = 1.0;
        line_follows = 1;
        trim_gain = 0.25;
        gap_base = 12.0;
        segment_base = '{12.0, 12.0, 12.0, 12.0};
    endtask

    initial begin
        int value, earlier;

        // zero and tail from 32 readings each, through the register port
        defaults();
        zero_width = 6.1875;
        tail_width = 2.25;
        start(8'b0000_0000, 5, 0, 2048);
        run_until(4, 200);
        read_pair(8'h0e, value);
        check("zero count of 6 3/16 steps, 1/64 step", value, 396);
        read_pair(8'h10, value);
        check("tail count of 2 1/4 steps, 1/64 step", value, 144);
        read_register(8'h00, value);
        check("status after calibration", value, 8'h40);

        // a short calibration: 2 readings
        start(8'b0000_0000, 1, 0, 2048);
        run_until(3, 60);
        read_pair(8'h0e, value);
        check("zero count from 2 readings", value, 396, 32);
        read_register(8'h02, value);
        check("calibration length register", value, 1);

        // a fixed line end on the zero: the integrator does not drift
        defaults();
        zero_width = 6.1875;
        line_follows = 0;
        line_base = 0.0;
        start(8'b0000_0001, 5, 2, 2048);
        run_until(4, 200);
        repeat (4) @(posedge clk);
        earlier = acc;
        repeat (64) @(posedge clk);
        check("integrator over 64 updates at zero, Z = 6 3/16", acc, earlier, 1);
        defaults();
        zero_width = 6.0;
        line_follows = 0;
        line_base = 0.0;
        start(8'b0000_0001, 5, 2, 2048);
        run_until(4, 200);
        repeat (4) @(posedge clk);
        earlier = acc;
        repeat (64) @(posedge clk);
        check("integrator over 64 updates at zero, Z = 6", acc, earlier);

        // known readings: 3 steps late moves 48 LSBs down, a stop-first 20 steps early folds to 20
        line_base = 3.0;
        repeat (3) @(posedge clk);
        #1000;
        earlier = acc;
        @(posedge clk);
        #1000;
        check("3 steps late", earlier - acc, 48);
        line_base = -20.0;
        repeat (3) @(posedge clk);
        #1000;
        earlier = acc;
        @(posedge clk);
        #1000;
        check("20 steps early, stop first", acc - earlier, 320);

        // search: early up to coarse 3, late at 4, and 3 is nearer
        defaults();
        start(8'b0000_0000, 3, 0, 2048);
        run_until(4, 400);
        check("search keeps the nearer of the last two", coarse, 3);
        run_until(TRACK, 400);
        check("untrimmed lock", locked, 1);
        check("integrator at the lock point, 1/256 code", acc, 8 * 256 + 128 + 256 * 3, 48);

        // late at the nearer code, the later one is kept
        line_base = -36.5;
        start(8'b0000_0000, 3, 0, 2048);
        run_until(4, 400);
        check("search keeps the later code when it is nearer", coarse, 4);

        // late at coarse 0: fine lock from there
        line_base = 2.0;
        start(8'b0000_0000, 3, 0, 2048);
        run_until(4, 400);
        check("late at coarse 0", coarse, 0);
        run_until(TRACK, 400);
        check("late at coarse 0 locks", locked, 1);

        // early at coarse 7 with the fine range short: search failed
        line_base = -85.0;
        start(8'b0000_0000, 3, 0, 2048);
        run_until(FAILED, 800);
        check("early at coarse 7", coarse, 7);
        check("search failed", search_failed, 1);
        check("no lock", locked, 0);

        // Orientation offset and trim: half the lock and swapped difference, a gap a step long. Segments 1, 2 and 4
        // hold a fraction LSB at fine lock, which their offsets take over. Segment 3 then lies 3/4 LSB short, on
        // the edge of the deadband, and with the LSB measured at 16/64 step it stays there: one early pass moves
        // segments 2 and 4, the next finds no move, and the last pass ranks segment 3 first.
        defaults();
        line_base = -30.5;
        lock_offset = 0.5;
        segment_base = '{12.0, 13.0, 12.0, 11.0};
        gap_base = 13.0;
        start(8'b0000_0110, 3, 0, 2048);
        run_until(6, 2000);
        earlier = {fine3, fine2, fine1, fine0};
        run_until(7, 200);
        repeat (3) @(posedge clk);
        #1000;
        check("codes held as trim starts", {fine3, fine2, fine1, fine0}, earlier);
        check("fraction LSBs cleared from the integrator", acc[7:6], 0);
        check("rank held in trim", dut.rank, 8'b01_11_00_10);
        run_until(TRACK, 2000);
        read_pair(8'h14, value);
        check("orientation offset, 1/64 step", value, 32, 2);
        read_register(8'h18, value);
        check("fine LSB measured on segment 1, 1/64 step", value, 16, 1);
        read_register(8'h0c, value);
        check("trim offsets of segments 1 and 2", value, 8'hd1);
        read_register(8'h0d, value);
        check("trim offsets of segments 3 and 4", value, 8'h50);
        read_register(8'h17, value);
        check("one early pass with moves, then the last", value, 1);
        read_register(8'h16, value);
        check("ranks from the last pass, segment 3 first, equal segments in index order", value, 8'b11_00_10_01);
        read_pair(8'h12, value);
        check("set-point, 1/64 step", value, 48, 4);
        check("trim flag", trim_failed, 0);
        check("lock after trim", locked, 1);
        repeat (64) @(posedge clk);
        check("line end at the set-point, 1/4 step", $rtoi(line_steps() * 4.0), 3, 1);

        // segments that do not follow their codes: trim fails at the first coarse code and at its neighbour, and
        // leaves them untrimmed
        trim_gain = 0.0;
        start(8'b0000_0110, 3, 0, 2048);
        run_until(TRACK, 4000);
        check("trim failed", trim_failed, 1);
        check("untrimmed offsets", dut.trim, 0);
        read_register(8'h17, value);
        check("coarse code of the first lock", coarse, 3);
        check("passes until a move is cut short, LSB at its floor of 1/8 step", value, 1);
        check("lock without trim", locked, 1);

        // without a control write, calibration starts 16 cycles after reset
        rst = 1'b1;
        #20000;
        rst = 1'b0;
        repeat (16) @(posedge clk);
        #1000;
        check("waiting 16 edges after reset", state, 0);
        @(posedge clk);
        #1000;
        check("calibrating 17 edges after reset", state, 1);
        run_until(TRACK, 2000);

        // restart through the control register
        write_register(8'h01, 8'h80);
        @(posedge clk);
        #1000;
        check("restart returns to the start", state, 0);
        check("restart clears the trim flag", trim_failed, 0);

        $display("dll_ctrl_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "dll_ctrl_tb failed");
        $finish;
    end

endmodule
