`timescale 1ps/1fs

// ivlng passes at most 32 bits a port, so the outputs take two ports; on the d_cosim instance their nodes follow
// one vector dout[36:0], most significant bit first
module loop_behav_cosim #(parameter real step_ps = 20.0) (
    input  [5:0]   din,
    output [36:24] dout_status,
    output [23:0]  dout
);

    logic        ck0, t2, rst, en, sample, sign;
    logic        clk_logic, req, ring_rst, locked, lost;
    logic [20:0] q;
    logic [3:0]  n, m;
    logic [2:0]  coarse, sel;
    logic [3:0]  fine0, fine1, fine2, fine3;
    logic [9:0]  acc;
    logic [2:0]  preset_coarse;
    logic [9:0]  preset_acc;
    logic [5:0]  zero_count;
    integer      value;

    assign {sign, sample, en, rst, t2, ck0} = din;

    initial begin
        preset_coarse = 3'd3;
        preset_acc    = 10'd512;
        zero_count    = 6'd0;
        if ($value$plusargs("coarse=%d", value)) preset_coarse = value;
        if ($value$plusargs("acc=%d", value))    preset_acc    = value;
        if ($value$plusargs("zero=%d", value))   zero_count    = value;
    end

    div4_behav divider (
        .ck0(ck0), .t2(t2), .rst(rst), .clk_logic(clk_logic), .req(req)
    );

    tdc_behav #(.step_ps(step_ps)) converter (
        .en(en), .sample(sample), .clr(ring_rst), .q(q), .n(n), .m(m)
    );

    dll_ctrl control (
        .clk(clk_logic), .rst(rst),
        .preset_coarse(preset_coarse), .preset_acc(preset_acc), .zero_count(zero_count),
        .tdc_q(q), .tdc_n(n), .tdc_m(m), .tdc_sign(sign),
        .coarse(coarse), .fine0(fine0), .fine1(fine1), .fine2(fine2), .fine3(fine3),
        .sel(sel), .ring_rst(ring_rst), .locked(locked), .lost(lost), .acc(acc)
    );

    assign dout_status = {clk_logic, lost, acc, locked};
    assign dout        = {ring_rst, sel, fine3, fine2, fine1, fine0, coarse, req};

endmodule
