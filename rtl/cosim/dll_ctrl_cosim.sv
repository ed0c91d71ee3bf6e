`timescale 1ps/1fs

// ivlng passes at most 32 bits a port, so the outputs take two ports. Listed in this order, their nodes on the
// d_cosim instance follow one 41-bit vector dout[40:0], most significant bit first.
module dll_ctrl_cosim (
    input  [31:0]  din,
    output [40:24] dout_status,
    output [23:0]  dout
);

    logic        clk, rst;
    logic [7:0]  address, write_data, read_data;
    logic        write;
    logic [2:0]  coarse, sel;
    logic [3:0]  fine0, fine1, fine2, fine3, state;
    logic        bypass, ring_rst, locked, lost, search_failed, trim_failed;
    logic [11:0] acc;
    logic [7:0]  control;
    int          value;
    int          updates, tracked;
    logic [11:0] preset, last_acc;
    logic        loaded, done;

    assign clk = din[0];
    assign rst = din[1];

    // Presets and controls from plusargs, loaded into the register block by a backdoor write on the falling edge
    // after the port leaves reset, so that no simulated time goes to the port. The control write's proceed pulse,
    // which ends the wait before calibration, is held for the next edge as a port write would hold it.
    initial begin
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

        // the port leaves reset on the first edge after rst falls
        wait (rst === 1'b1);
        @(negedge rst);
        @(posedge clk);
        @(negedge clk);
        if ($value$plusargs("cal=%d", value))
            control_logic.port.calibration_log2 = 3'(value) > 3'd6 ? 3'd6 : 3'(value);
        {control_logic.port.background_enable, control_logic.port.trim_enable, control_logic.port.orientation_enable,
         control_logic.port.start_tracking} = control[3:0];
        control_logic.port.proceed = 1'b1;
        if ($value$plusargs("coarse=%d", value))
            control_logic.port.preset_coarse = 3'(value);
        if ($value$plusargs("acc=%d", value))
            control_logic.port.preset_acc = 12'(value);
    end

    dll_ctrl control_logic (
        .clk(clk), .rst(rst), .reg_address(address), .reg_write_data(write_data), .reg_write(write),
        .reg_read_data(read_data),
        .tdc_q(din[22:2]), .tdc_n(din[26:23]), .tdc_m(din[30:27]), .tdc_sign(din[31]),
        .coarse(coarse), .fine0(fine0), .fine1(fine1), .fine2(fine2), .fine3(fine3),
        .sel(sel), .bypass(bypass), .ring_rst(ring_rst), .locked(locked), .lost(lost),
        .search_failed(search_failed), .trim_failed(trim_failed), .state(state), .acc(acc)
    );

    // Raised one edge after the integrator has moved +updates=N times from its preset, counting every logic edge
    // from its first move, so that a run can stop as soon as its last update is read.
    initial begin
        updates = 0;
        preset = 12'd0;
        if ($value$plusargs("acc=%d", value))
            preset = 12'(value);
        void'($value$plusargs("updates=%d", updates));
        tracked = 0;
        loaded = 1'b0;
        done = 1'b0;
    end

    always @(negedge clk) begin
        if (loaded && (tracked > 0 || acc != last_acc))
            tracked = tracked + 1;
        if (!rst && acc === preset)
            loaded = 1'b1;
        last_acc = acc;
        done = updates > 0 && tracked >= updates;
    end

    // every reading the logic consumes, for the benches' record of the lock point
    always @(negedge clk)
        if (control_logic.primed)
            $display("reading %0t mode %0d count %0d raw %0d zero %0d tail %0d acc %0d locked %0d", $realtime,
                     control_logic.reading_mode, control_logic.count, control_logic.raw_error, control_logic.zero,
                     control_logic.tail, acc, locked);

    assign dout_status = {done, bypass, lost, search_failed, trim_failed, acc};
    assign dout = {locked, ring_rst, sel, fine3, fine2, fine1, fine0, coarse};

endmodule
