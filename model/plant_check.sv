`timescale 1ps/1fs

// the plant alone at held codes
module plant_check;

    logic        rst, clk_logic, tdc_sign;
    logic [20:0] tdc_q;
    logic [3:0]  tdc_n, tdc_m;
    real         line_error_ps, enable_width_ps;
    int          assertion_failures, coarse, fine, sel, bypass, cycles;

    dll_plant plant (
        .coarse(3'(coarse)), .fine0(4'(fine)), .fine1(4'(fine)), .fine2(4'(fine)), .fine3(4'(fine)), .sel(3'(sel)),
        .bypass(bypass != 0), .ring_rst(rst), .rst(rst), .clk_logic(clk_logic), .tdc_q(tdc_q), .tdc_n(tdc_n),
        .tdc_m(tdc_m), .tdc_sign(tdc_sign), .line_error_ps(line_error_ps), .enable_width_ps(enable_width_ps),
        .assertion_failures(assertion_failures)
    );

    initial begin
        coarse = 0;
        fine = 0;
        sel = 0;
        bypass = 0;
        cycles = 8;
        void'($value$plusargs("coarse=%d", coarse));
        void'($value$plusargs("fine=%d", fine));
        void'($value$plusargs("sel=%d", sel));
        void'($value$plusargs("bypass=%d", bypass));
        void'($value$plusargs("cycles=%d", cycles));
        rst = 1'b1;
        #20000;
        rst = 1'b0;
        repeat (cycles) begin
            @(posedge clk_logic);
            $display("read %b %0d %0d %0d %0.3f %0.3f", tdc_q, tdc_n, tdc_m, tdc_sign, enable_width_ps, line_error_ps);
        end
        $display("assertion_failures = %0d", assertion_failures);
        $finish;
    end

endmodule
