`timescale 1ps/1fs

// ivlng passes at most 32 bits a port, so the outputs take two ports. Listed in this order, their nodes on the
// d_cosim instance follow one 34-bit vector dout[33:0], most significant bit first.
module dll_ctrl_cosim (
    input  [31:0]  din,
    output [33:24] dout_acc,
    output [23:0]  dout
);

    logic [2:0]  preset_coarse;
    logic [9:0]  preset_acc;
    logic [5:0]  zero_count;
    logic [2:0]  coarse, sel;
    logic [3:0]  fine0, fine1, fine2, fine3;
    logic        ring_rst, locked;
    logic [9:0]  acc;
    int          value;

    initial begin
        preset_coarse = 3'd3;
        preset_acc = 10'd512;
        zero_count = 6'd0;
        if ($value$plusargs("coarse=%d", value))
            preset_coarse = 3'(value);
        if ($value$plusargs("acc=%d", value))
            preset_acc = 10'(value);
        if ($value$plusargs("zero=%d", value))
            zero_count = 6'(value);
    end

    dll_ctrl control (
        .clk(din[0]), .rst(din[1]), .preset_coarse(preset_coarse), .preset_acc(preset_acc), .zero_count(zero_count),
        .tdc_q(din[22:2]), .tdc_n(din[26:23]), .tdc_m(din[30:27]), .tdc_sign(din[31]),
        .coarse(coarse), .fine0(fine0), .fine1(fine1), .fine2(fine2), .fine3(fine3),
        .sel(sel), .ring_rst(ring_rst), .locked(locked), .lost(), .acc(acc)
    );

    assign dout_acc = acc;
    assign dout = {locked, ring_rst, sel, fine3, fine2, fine1, fine0, coarse};

endmodule
