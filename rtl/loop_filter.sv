`timescale 1ps/1fs

module loop_filter (
    input  logic               clk,
    input  logic               rst,
    input  logic               load,
    input  logic [11:0]        preset,
    input  logic               absorb,
    input  logic               update,
    input  logic signed [17:0] error,
    input  logic [3:0][3:0]    trim,
    input  logic [3:0][1:0]    rank,
    output logic [11:0]        acc,
    output logic [3:0][3:0]    fine,
    output logic               end_of_range
);

    logic signed [19:0] sum;
    logic signed [17:0] carried;
    logic signed [15:0] step;
    logic [1:0]         remainder;
    logic [11:0]        acc_next;
    logic [5:0]         code_source;

    // integer part plus one fraction LSB for each segment whose rank lies below the top fraction bits
    function automatic logic [3:0][3:0] segment_codes(logic [5:0] value, logic [3:0][3:0] offset,
                                                      logic [3:0][1:0] order);
        logic signed [6:0] total;
        for (int k = 0; k < 4; k++) begin
            total = $signed({3'd0, value[5:2]}) + $signed({6'd0, value[1:0] > order[k]})
                    + 7'($signed(offset[k]));
            if (total < 0)
                segment_codes[k] = 4'd0;
            else if (total > 15)
                segment_codes[k] = 4'd15;
            else
                segment_codes[k] = total[3:0];
        end
    endfunction

    // r/16 of a code is one integrator LSB for each sixteenth of a step
    // The error comes in 1/64 step. The two bits below the integrator are carried to the next update, so the
    // mean of a fractional zero count or set-point is kept.
    assign carried = error + $signed({16'd0, remainder});
    assign step = 16'(carried >>> 2);
    assign sum = $signed({8'd0, acc}) - 20'(step);
    assign acc_next = sum < 0 ? 12'd0 : sum > 20'sd4095 ? 12'd4095 : sum[11:0];

    assign code_source = load ? preset[11:6] : acc[11:6];

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            acc       <= 12'h800;
            remainder <= 2'd0;
            fine      <= {4{4'd8}};
        end else begin
            if (load) begin
                acc       <= preset;
                remainder <= 2'd0;
            end else if (absorb)
                acc[7:6] <= 2'd0;
            else if (update) begin
                acc       <= acc_next;
                remainder <= carried[1:0];
            end

            // The trim offsets take over the fraction LSBs in the same edge, so the codes are held through it.
            if (!absorb)
                fine <= segment_codes(code_source, trim, rank);
        end

    always_comb begin
        end_of_range = 1'b0;
        for (int k = 0; k < 4; k++)
            if (fine[k] == 4'd0 || fine[k] == 4'd15)
                end_of_range = 1'b1;
    end

endmodule
