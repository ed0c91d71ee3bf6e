`timescale 1ps/1fs

module loop_filter (
    input  logic               clk,
    input  logic               rst,
    input  logic               load,
    input  logic [9:0]         preset,
    input  logic               update,
    input  logic signed [10:0] reading,
    input  logic               sign,
    input  logic [3:0][4:0]    trim,
    input  logic [3:0][1:0]    rank,
    output logic [9:0]         acc,
    output logic [3:0][3:0]    fine,
    output logic               end_of_range
);

    logic signed [12:0] step;
    logic signed [13:0] sum;
    logic [9:0]         acc_next;
    logic [5:0]         code_source;

    // a segment gets a fraction LSB when the top fraction bits exceed its rank
    function automatic logic [3:0][3:0] segment_codes(logic [5:0] value, logic [3:0][4:0] offset,
                                                      logic [3:0][1:0] order);
        logic signed [4:0] adjust;
        logic signed [6:0] total;
        for (int k = 0; k < 4; k++) begin
            adjust = offset[k];
            total = $signed({3'd0, value[5:2]}) + $signed({6'd0, value[1:0] > order[k]}) + 7'(adjust);
            if (total < 0)
                segment_codes[k] = 4'd0;
            else if (total > 15)
                segment_codes[k] = 4'd15;
            else
                segment_codes[k] = total[3:0];
        end
    endfunction

    // gain 1/16, a zero reading moves half a step by its sign
    assign step = reading != 0 ? 13'(reading) <<< 2 : sign ? 13'sd2 : -13'sd2;
    assign sum = $signed(14'(acc)) + 14'(step);
    assign acc_next = sum < 0 ? 10'd0 : sum > 14'sd1023 ? 10'd1023 : sum[9:0];

    assign code_source = load ? preset[9:4] : acc[9:4];

    // the preset is loaded on clock edges, so reset parks the codes at mid-scale until then
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            acc  <= 10'd512;
            fine <= {4{4'd8}};
        end else begin
            if (load)
                acc <= preset;
            else if (update)
                acc <= acc_next;
            fine <= segment_codes(code_source, trim, rank);
        end

    always_comb begin
        end_of_range = 1'b0;
        for (int k = 0; k < 4; k++)
            if (fine[k] == 4'd0 || fine[k] == 4'd15)
                end_of_range = 1'b1;
    end

endmodule
