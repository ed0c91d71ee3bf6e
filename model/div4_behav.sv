`timescale 1ps/1fs

module div4_behav (
    input  logic ck0,
    input  logic t2,
    input  logic rst,
    output logic clk_logic,
    output logic req,
    output logic upd
);

    logic [1:0] phase;
    logic       window;

    // cycle 0 is the one whose ck0 edge raises clk_logic
    always @(posedge ck0 or posedge rst)
        if (rst) phase <= 2'd3;
        else     phase <= phase + 2'd1;

    assign clk_logic = !rst && (phase == 2'd0 || phase == 2'd1);
    assign window    = phase == 2'd1;

    // code strobe in the second and third cycles, and all through reset
    assign upd = rst || phase == 2'd1 || phase == 2'd2;

    always @(posedge t2 or posedge rst)
        if (rst) req <= 1'b0;
        else     req <= window;

endmodule
