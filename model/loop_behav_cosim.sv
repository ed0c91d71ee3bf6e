`timescale 1ps/1fs

// ivlng passes at most 32 bits a port, so the outputs take two ports; on the d_cosim instance their nodes follow
// one vector dout[43:0], most significant bit first
module loop_behav_cosim #(parameter real step_ps = 20.0) (
    input  [5:0]   din,
    output [43:26] dout_status,
    output [25:0]  dout
);

    logic        ck0, t2, rst, en, sample, sign;
    logic        clk_logic, req, upd;
    logic [20:0] q;
    logic [3:0]  n, m;
    logic [40:24] status;
    logic [23:0] codes;
    logic        ring_rst;

    assign {sign, sample, en, rst, t2, ck0} = din;

    div4_behav divider (
        .ck0(ck0), .t2(t2), .rst(rst), .clk_logic(clk_logic), .req(req), .upd(upd)
    );

    tdc_behav #(.step_ps(step_ps)) converter (
        .en(en), .sample(sample), .clr(ring_rst), .q(q), .n(n), .m(m)
    );

    // the logic with the register writes of the whole-deck runs
    dll_ctrl_cosim control (
        .din({sign, m, n, q, rst, clk_logic}), .dout_status(status), .dout(codes)
    );

    assign ring_rst    = codes[22];
    assign dout_status = {clk_logic, status};
    assign dout        = {codes, req, upd};

endmodule
