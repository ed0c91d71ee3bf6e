`timescale 1ps/1fs

// presets and controls come as plusargs and are written through the register port after reset, as the
// co-simulation wrapper does
module model_bench;

    logic        rst;
    logic        clk_logic, ring_rst, tdc_sign, bypass;
    logic        locked, lost, search_failed, trim_failed;
    logic [20:0] tdc_q;
    logic [3:0]  tdc_n, tdc_m, state;
    logic [2:0]  coarse, sel;
    logic [3:0]  fine0, fine1, fine2, fine3;
    logic [11:0] acc;
    logic [7:0]  address, write_data, read_data, control;
    logic        write;
    real         line_error_ps, enable_width_ps;
    int          assertion_failures;

    real         limit_us, reset_ns, locked_at_ps;
    int          hold_updates, updates, updates_after_lock, value;
    bit          trace;
    logic [15:0] writes [$];

    dll_plant plant (
        .coarse(coarse), .fine0(fine0), .fine1(fine1), .fine2(fine2), .fine3(fine3), .sel(sel), .bypass(bypass),
        .ring_rst(ring_rst), .rst(rst), .clk_logic(clk_logic), .tdc_q(tdc_q), .tdc_n(tdc_n), .tdc_m(tdc_m),
        .tdc_sign(tdc_sign), .line_error_ps(line_error_ps), .enable_width_ps(enable_width_ps),
        .assertion_failures(assertion_failures)
    );

    dll_ctrl control_logic (
        .clk(clk_logic), .rst(rst), .reg_address(address), .reg_write_data(write_data), .reg_write(write),
        .reg_read_data(read_data), .tdc_q(tdc_q), .tdc_n(tdc_n), .tdc_m(tdc_m), .tdc_sign(tdc_sign),
        .coarse(coarse), .fine0(fine0), .fine1(fine1), .fine2(fine2), .fine3(fine3), .sel(sel), .bypass(bypass),
        .ring_rst(ring_rst), .locked(locked), .lost(lost), .search_failed(search_failed),
        .trim_failed(trim_failed), .state(state), .acc(acc)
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

        address = 8'h00;
        write_data = 8'h00;
        write = 1'b0;
        control = 8'b0000_1110;
        if ($value$plusargs("track=%d", value))
            control[0] = value != 0;
        if ($value$plusargs("orientation=%d", value))
            control[1] = value != 0;
        if ($value$plusargs("trim=%d", value))
            control[2] = value != 0;
        if ($value$plusargs("background=%d", value))
            control[3] = value != 0;
        writes.push_back({8'h01, control});
        if ($value$plusargs("cal=%d", value))
            writes.push_back({8'h02, 8'(value)});
        if ($value$plusargs("coarse=%d", value))
            writes.push_back({8'h04, 8'(value)});
        if ($value$plusargs("acc=%d", value)) begin
            writes.push_back({8'h05, 8'(value)});
            writes.push_back({8'h06, 8'(value >> 8)});
        end

        rst = 1'b1;
        #(reset_ns * 1000.0);
        rst = 1'b0;
        #(limit_us * 1.0e6);
        finish();
    end

    // register writes, from the first edge after reset
    initial begin
        wait (rst === 1'b1);
        @(negedge rst);
        repeat (2) @(posedge clk_logic);
        foreach (writes[i]) begin
            @(negedge clk_logic);
            {address, write_data} = writes[i];
            write = 1'b1;
        end
        @(negedge clk_logic);
        write = 1'b0;
        address = 8'h00;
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

endmodule
