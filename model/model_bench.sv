`timescale 1ps/1fs

// dll_ctrl closed around the plant from reset. Prints the line error of every update with +trace, the lock time,
// and the plant's assertion count.
module model_bench;

    logic        rst;
    logic        clk_logic, ring_rst, tdc_sign, locked, lost;
    logic [20:0] tdc_q;
    logic [3:0]  tdc_n, tdc_m;
    logic [2:0]  coarse, sel;
    logic [3:0]  fine0, fine1, fine2, fine3;
    logic [9:0]  acc;
    real         line_error_ps, enable_width_ps;
    int          assertion_failures;
    real         limit_us, hold_updates, reset_ns, locked_at_ps;
    int          preset_coarse, preset_acc, updates_after_lock;
    bit          trace;

    dll_plant plant (
        .coarse(coarse), .fine0(fine0), .fine1(fine1), .fine2(fine2), .fine3(fine3), .sel(sel), .bypass(1'b0),
        .ring_rst(ring_rst), .rst(rst), .clk_logic(clk_logic), .tdc_q(tdc_q), .tdc_n(tdc_n), .tdc_m(tdc_m),
        .tdc_sign(tdc_sign), .line_error_ps(line_error_ps), .enable_width_ps(enable_width_ps),
        .assertion_failures(assertion_failures)
    );

    dll_ctrl control (
        .clk(clk_logic), .rst(rst), .preset_coarse(3'(preset_coarse)), .preset_acc(10'(preset_acc)),
        .zero_count(6'd0), .tdc_q(tdc_q), .tdc_n(tdc_n), .tdc_m(tdc_m), .tdc_sign(tdc_sign),
        .coarse(coarse), .fine0(fine0), .fine1(fine1), .fine2(fine2), .fine3(fine3),
        .sel(sel), .ring_rst(ring_rst), .locked(locked), .lost(lost), .acc(acc)
    );

    initial begin
        limit_us = 20.0;
        hold_updates = 32;
        reset_ns = 50.0;
        preset_coarse = 0;
        preset_acc = 512;
        locked_at_ps = -1.0;
        updates_after_lock = 0;
        void'($value$plusargs("limit_us=%f", limit_us));
        void'($value$plusargs("hold_updates=%f", hold_updates));
        void'($value$plusargs("coarse=%d", preset_coarse));
        void'($value$plusargs("acc=%d", preset_acc));
        trace = $test$plusargs("trace");

        rst = 1'b1;
        #(reset_ns * 1000.0);
        rst = 1'b0;
        #(limit_us * 1.0e6);
        finish();
    end

    task automatic finish();
        $display("lock_time_us = %0.4f", locked_at_ps < 0.0 ? -1.0 : (locked_at_ps - reset_ns * 1000.0) / 1.0e6);
        $display("assertion_failures = %0d", assertion_failures);
        $finish;
    endtask

    always @(posedge clk_logic) begin
        if (trace)
            $display("update %0.3f %0.3f %0d %0d %0d %0d %0d %0d", $realtime / 1000.0, line_error_ps, locked, sel,
                     coarse, fine0, fine1, fine2, fine3);
        if (locked && locked_at_ps < 0.0)
            locked_at_ps = $realtime;
        if (locked_at_ps >= 0.0 && ++updates_after_lock >= hold_updates)
            finish();
    end

endmodule
