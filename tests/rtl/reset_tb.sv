`timescale 1ps/1fs

module reset_tb;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst = 1'b0;
    logic [20:0] tdc_q = '0;
    logic [3:0]  tdc_n = '0;
    logic [3:0]  tdc_m = '0;
    logic        tdc_sign = 1'b0;
    logic [7:0]  address = 8'h00;
    logic [7:0]  read_data;
    logic [2:0]  coarse, sel;
    logic [3:0]  fine0, fine1, fine2, fine3, state;
    logic        bypass, ring_rst, locked, lost, search_failed, trim_failed;
    logic [11:0] acc;
    logic [47:0] outputs;
    int          passed = 0;
    int          failed = 0;

    dll_ctrl dut (
        .clk(clk), .rst(rst), .reg_address(address), .reg_write_data(8'h00), .reg_write(1'b0),
        .reg_read_data(read_data), .tdc_q(tdc_q), .tdc_n(tdc_n), .tdc_m(tdc_m), .tdc_sign(tdc_sign),
        .coarse(coarse), .fine0(fine0), .fine1(fine1), .fine2(fine2), .fine3(fine3), .sel(sel), .bypass(bypass),
        .ring_rst(ring_rst), .locked(locked), .lost(lost), .search_failed(search_failed),
        .trim_failed(trim_failed), .state(state), .acc(acc)
    );

    assign outputs = {read_data, coarse, fine3, fine2, fine1, fine0, sel, bypass, ring_rst, locked, lost,
                      search_failed, trim_failed, state, acc};

    always #4000 if (clock_on) clk = !clk;

    task automatic check_known(input string when);
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                failed++;
                $display("FAIL %s: output bit %0d is %b", when, i, outputs[i]);
            end else begin
                passed++;
            end
    endtask

    initial begin
        #1000;
        rst = 1'b1;
        #1000;
        check_known("reset asserted, no clock edge");

        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        #1000;
        check_known("reset held, clock running");

        @(negedge clk);
        rst = 1'b0;
        for (int i = 1; i <= 40; i++) begin
            @(negedge clk);
            address = 8'(i % 24);
            tdc_q = {i[0], tdc_q[20:1]} ^ 21'h15a3c;
            tdc_n = 4'(i);
            tdc_m = 4'(i + 1);
            tdc_sign = i[1];
            @(posedge clk);
            #1000;
            check_known($sformatf("edge %0d after release", i));
        end

        $display("reset_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "reset_tb failed");
        $finish;
    end

endmodule
