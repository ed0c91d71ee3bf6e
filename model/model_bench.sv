`timescale 1ps/1fs

// presets and controls come as plusargs and are written through the register port after reset, as the
// co-simulation wrapper does
module model_bench;

    logic        rst, clk_logic, tdc_sign;
    logic [20:0] tdc_q;
    logic [3:0]  tdc_n, tdc_m;
    real         line_error_ps, enable_width_ps;
    int          assertion_failures;

    real         limit_us, reset_ns, locked_at_ps;
    int          hold_updates, updates, updates_after_lock;
    bit          trace;

    `include "dll_ctrl_port.svh"

    dll_plant plant (
        .coarse(coarse), .fine0(fine0), .fine1(fine1), .fine2(fine2), .fine3(fine3), .sel(sel), .bypass(bypass),
        .ring_rst(ring_rst), .rst(rst), .clk_logic(clk_logic), .tdc_q(tdc_q), .tdc_n(tdc_n), .tdc_m(tdc_m),
        .tdc_sign(tdc_sign), .line_error_ps(line_error_ps), .enable_width_ps(enable_width_ps),
        .assertion_failures(assertion_failures)
    );

    // run controls
    initial begin
        limit_us = 20.0;
        hold_updates = 32;
        reset_ns = 50.0;
        locked_at_ps = -1.0;
        updates = 0;
        updates_after_lock = 0;
        void'($value$plusargs("limit_us=%f", limit_us));
        void'($value$plusargs("hold_updates=%d", hold_updates));
        trace = $test$plusargs("trace");
        queue_start_writes();

        rst = 1'b1;
        #(reset_ns * 1000.0);
        rst = 1'b0;
        #(limit_us * 1.0e6);
        finish();
    end

    // register writes, as the co-simulation wrapper makes them: the port leaves reset on the first edge after rst
    // falls
    initial begin
        wait (rst === 1'b1);
        @(negedge rst);
        @(posedge clk_logic);
        write_queued();
    end

    task automatic finish();
        $display("lock_time_us = %0.4f", locked_at_ps < 0.0 ? -1.0 : (locked_at_ps - reset_ns * 1000.0) / 1.0e6);
        $display("assertion_failures = %0d", assertion_failures);
        $display("search_failed = %0d", search_failed);
        $display("trim_failed = %0d", trim_failed);
        $display("updates = %0d", updates);
        $finish;
    endtask

    always @(posedge clk_logic) begin
        updates++;
        if (trace)
            $display("update %0.3f %0.3f %0d %0d %0d %0d %0d %0d %0d %0d", $realtime / 1000.0, line_error_ps, locked,
                     state, sel, coarse, fine0, fine1, fine2, fine3);
        if (locked && locked_at_ps < 0.0)
            locked_at_ps = $realtime;
        if (locked_at_ps >= 0.0 && ++updates_after_lock >= hold_updates)
            finish();
    end

    // every reading that the logic consumes, in the co-simulation wrapper's form
    always @(negedge clk_logic)
        if (trace && control_logic.primed)
            $display("reading %0t mode %0d count %0d raw %0d zero %0d tail %0d acc %0d locked %0d", $realtime,
                     control_logic.reading_mode, control_logic.count, control_logic.raw_error, control_logic.zero,
                     control_logic.tail, acc, locked);

endmodule
