`timescale 1ps/1fs

module wrapper_tb;

    logic         ck0, t2, rst, en, sample, sign;
    logic [43:26] status;
    logic [25:0]  codes;
    int           edge_count;
    logic [3:0]   last_state;
    logic [11:0]  last_acc;

    loop_behav_cosim #(.step_ps(23.5)) dut (
        .din({sign, sample, en, rst, t2, ck0}), .dout_status(status), .dout(codes)
    );

    // 500 MHz input, t2 a quarter period later, reset as in the decks
    initial begin
        ck0 = 1'b0;
        t2 = 1'b0;
        rst = 1'b0;
        en = 1'b0;
        sample = 1'b0;
        sign = 1'b0;
        #1000 rst = 1'b1;
        #3050 rst = 1'b0;
    end
    always #1000 ck0 = !ck0;
    always @(ck0) t2 <= #500 ck0;

    // one enable a logic cycle, as wide as its mode makes it
    always @(posedge codes[1]) begin
        #1000 en = 1'b1;
        #(dut.control.bypass ? 140 : dut.control.sel == 3'd7 ? 320 : 280) en = 1'b0;
        #300 sample = 1'b1;
        #300 sample = 1'b0;
    end

    initial begin
        edge_count = 0;
        last_state = 4'hf;
        last_acc = 12'hfff;
    end

    always @(posedge status[43]) begin
        edge_count++;
        if (dut.control.control_logic.proceed)
            $display("proceed %0d", edge_count);
        #1;
        if (dut.control.state !== last_state)
            $display("state %0d %0d coarse %0d", edge_count, dut.control.state, dut.control.coarse);
        if (dut.control.acc !== last_acc)
            $display("acc %0d %0d", edge_count, dut.control.acc);
        if (edge_count == 2)
            $display("registers cal %0d control %b coarse %0d acc %0d", dut.control.control_logic.calibration_log2,
                     {dut.control.control_logic.background_enable, dut.control.control_logic.trim_enable,
                      dut.control.control_logic.orientation_enable, dut.control.control_logic.start_tracking},
                     dut.control.control_logic.preset_coarse, dut.control.control_logic.preset_acc);
        last_state = dut.control.state;
        last_acc = dut.control.acc;
    end

    always @(posedge status[42]) begin
        $display("done %0d", edge_count);
        $finish;
    end

    initial #400000 $finish;

endmodule
