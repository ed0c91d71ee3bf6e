`timescale 1ps/1fs

// plant of the loop around dll_ctrl, with its figures loaded at run time
module dll_plant (
    input  logic [2:0]  coarse,
    input  logic [3:0]  fine0,
    input  logic [3:0]  fine1,
    input  logic [3:0]  fine2,
    input  logic [3:0]  fine3,
    input  logic [2:0]  sel,
    input  logic        bypass,
    input  logic        ring_rst,
    input  logic        rst,
    output logic        clk_logic,
    output logic [20:0] tdc_q,
    output logic [3:0]  tdc_n,
    output logic [3:0]  tdc_m,
    output logic        tdc_sign,
    output real         line_error_ps,
    output real         enable_width_ps,
    output int          assertion_failures
);

    logic       capture;
    logic [1:0] cycle;
    int         monotonic_failures, cap_failures;
    real        end_ps;
    bit         trace;

    plant_parameters parameters ();

    line_model line (
        .capture(capture), .coarse(coarse), .fine0(fine0), .fine1(fine1), .fine2(fine2), .fine3(fine3),
        .monotonic_failures(monotonic_failures)
    );

    ring_model ring (.clear(ring_rst), .q(tdc_q), .n(tdc_n), .m(tdc_m));

    detector_model detector (.sign(tdc_sign), .width_ps(enable_width_ps), .cap_failures(cap_failures));

    assign assertion_failures = monotonic_failures + cap_failures;

    // ck0 rising edges; the divider counts them, and cycle 0 raises clk_logic
    initial begin
        clk_logic = 1'b0;
        capture = 1'b0;
        cycle = 2'd3;
        line_error_ps = 0.0;
        trace = $test$plusargs("trace");
        wait (parameters.loaded);
        forever begin
            cycle = rst ? 2'd3 : cycle + 2'd1;
            clk_logic = !rst && cycle <= 2'd1;

            end_ps = line.tap_ps(4, 0);
            line_error_ps <= #(end_ps) end_ps - parameters.period_ps / 2;
            if (trace && !rst)
                $display("cycle %0.3f %0.3f", $realtime / 1000.0, end_ps - parameters.period_ps / 2);

            if (!rst && cycle == 2'(int'(parameters.measure_cycle)))
                detector.measure(sel, bypass, ring_rst);
            if (!rst && cycle == 2'(int'(parameters.update_cycle)))
                capture = 1'b1;

            #(parameters.period_ps / 2);
            capture = 1'b0;
            #(parameters.period_ps / 2);
        end
    end

    // clk_logic stops in reset
    always @(posedge rst)
        clk_logic = 1'b0;

endmodule
