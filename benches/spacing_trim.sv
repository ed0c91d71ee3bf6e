`timescale 1ps/1fs

// dll_ctrl cold-started around the plant of the spacing bench
module spacing_trim;

    localparam logic [7:0] STATUS = 8'h00;
    localparam logic [7:0] CONTROL = 8'h01;
    localparam logic [7:0] PRESET_COARSE = 8'h04;
    localparam logic [7:0] PRESET_ACC_LOW = 8'h05;
    localparam logic [7:0] PRESET_ACC_HIGH = 8'h06;
    localparam logic [7:0] TRIM_LOW = 8'h0c;
    localparam logic [7:0] TRIM_HIGH = 8'h0d;
    localparam logic [7:0] SETPOINT_LOW = 8'h12;
    localparam logic [7:0] SETPOINT_HIGH = 8'h13;
    localparam logic [7:0] PASSES = 8'h17;

    logic        rst, clk_logic, ring_rst, bypass, tdc_sign;
    logic        locked, lost, search_failed, trim_failed;
    logic [20:0] tdc_q;
    logic [3:0]  tdc_n, tdc_m, state;
    logic [2:0]  coarse, sel;
    logic [3:0]  fine0, fine1, fine2, fine3;
    logic [11:0] acc;
    logic [7:0]  address, write_data, read_data;
    logic        write;
    real         line_error_ps, enable_width_ps, limit_us;
    int          assertion_failures, hold_updates, updates_after_lock, value;
    logic [15:0] writes [$];

    dll_plant plant (
        .coarse(coarse), .fine0(fine0), .fine1(fine1), .fine2(fine2), .fine3(fine3), .sel(sel), .bypass(bypass),
        .ring_rst(ring_rst), .rst(rst), .clk_logic(clk_logic), .tdc_q(tdc_q), .tdc_n(tdc_n), .tdc_m(tdc_m),
        .tdc_sign(tdc_sign), .line_error_ps(line_error_ps), .enable_width_ps(enable_width_ps),
        .assertion_failures(assertion_failures)
    );

    dll_ctrl control (
        .clk(clk_logic), .rst(rst), .reg_address(address), .reg_write_data(write_data), .reg_write(write),
        .reg_read_data(read_data), .tdc_q(tdc_q), .tdc_n(tdc_n), .tdc_m(tdc_m), .tdc_sign(tdc_sign),
        .coarse(coarse), .fine0(fine0), .fine1(fine1), .fine2(fine2), .fine3(fine3), .sel(sel), .bypass(bypass),
        .ring_rst(ring_rst), .locked(locked), .lost(lost), .search_failed(search_failed),
        .trim_failed(trim_failed), .state(state), .acc(acc)
    );

    task automatic write_registers();
        foreach (writes[i]) begin
            @(negedge clk_logic);
            {address, write_data} = writes[i];
            write = 1'b1;
        end
        @(negedge clk_logic);
        write = 1'b0;
        address = STATUS;
    endtask

    task automatic read_register(input logic [7:0] where, output logic [7:0] value);
        @(negedge clk_logic);
        address = where;
        @(posedge clk_logic);
        @(negedge clk_logic);
        value = read_data;
    endtask

    task automatic finish(input bit held);
        logic [7:0]  status, trim_low, trim_high, setpoint_low, setpoint_high, passes;
        logic [3:0]  final_fine [4];
        logic [2:0]  final_coarse;
        real         final_error_ps;

        // codes as the line will hold them, before the register reads take further updates
        final_coarse = coarse;
        final_fine = '{fine0, fine1, fine2, fine3};
        final_error_ps = line_error_ps;

        read_register(STATUS, status);
        read_register(TRIM_LOW, trim_low);
        read_register(TRIM_HIGH, trim_high);
        read_register(SETPOINT_LOW, setpoint_low);
        read_register(SETPOINT_HIGH, setpoint_high);
        read_register(PASSES, passes);

        $display("trim_locked = %0d", held);
        $display("trim_lock_time_us = %0.4f", $realtime / 1.0e6);
        $display("trim_coarse = %0d", final_coarse);
        foreach (final_fine[k])
            $display("trim_fine%0d = %0d", k, final_fine[k]);
        $display("trim_offset0 = %0d", $signed(trim_low[3:0]));
        $display("trim_offset1 = %0d", $signed(trim_low[7:4]));
        $display("trim_offset2 = %0d", $signed(trim_high[3:0]));
        $display("trim_offset3 = %0d", $signed(trim_high[7:4]));
        $display("trim_setpoint_steps = %0.4f", $signed({setpoint_high, setpoint_low}) / 64.0);
        $display("trim_passes = %0d", passes);
        $display("trim_failed = %0d", status[3]);
        $display("trim_search_failed = %0d", status[2]);
        $display("trim_line_error_ps = %0.2f", final_error_ps);
        $display("trim_assertion_failures = %0d", assertion_failures);
        $finish;
    endtask

    initial begin
        limit_us = 40.0;
        hold_updates = 32;
        void'($value$plusargs("limit_us=%f", limit_us));
        void'($value$plusargs("hold_updates=%d", hold_updates));
        address = STATUS;
        write_data = 8'h00;
        write = 1'b0;
        updates_after_lock = 0;

        // start in tracking from preset codes, with calibration, orientation offset and trim as in a cold start
        if ($value$plusargs("track=%d", value))
            writes.push_back({CONTROL, 8'b0000_1110 | 8'(value != 0)});
        if ($value$plusargs("coarse=%d", value))
            writes.push_back({PRESET_COARSE, 8'(value)});
        if ($value$plusargs("acc=%d", value)) begin
            writes.push_back({PRESET_ACC_LOW, 8'(value)});
            writes.push_back({PRESET_ACC_HIGH, 8'(value >> 8)});
        end

        rst = 1'b1;
        #50000;
        rst = 1'b0;
        repeat (2) @(posedge clk_logic);
        write_registers();
        fork
            begin
                wait (updates_after_lock >= hold_updates);
                finish(1'b1);
            end
            begin
                #(limit_us * 1.0e6);
                finish(1'b0);
            end
        join_any
    end

    // +trace prints every update
    always @(posedge clk_logic)
        if ($test$plusargs("trace"))
            $display("update %0.3f state %0d sel %0d coarse %0d fine %0d %0d %0d %0d error %0.2f width %0.1f",
                     $realtime / 1.0e6, state, sel, coarse, fine0, fine1, fine2, fine3, line_error_ps,
                     enable_width_ps);

    always @(posedge clk_logic)
        if (locked && !lost)
            updates_after_lock <= updates_after_lock + 1;
        else
            updates_after_lock <= 0;

endmodule
