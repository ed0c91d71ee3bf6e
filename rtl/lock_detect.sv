`timescale 1ps/1fs

module lock_detect (
    input  logic               clk,
    input  logic               rst,
    input  logic               update,
    input  logic               lock_mode,
    input  logic signed [10:0] reading,
    input  logic               end_of_range,
    output logic               locked,
    output logic               lost
);

    logic [9:0] magnitude;
    logic       good, bad;
    logic [3:0] good_count;
    logic [1:0] bad_count;

    assign magnitude = reading < 0 ? 10'(-reading) : 10'(reading);
    assign good = magnitude <= 10'd2 && !end_of_range;
    assign bad = magnitude > 10'd8;

    // readings outside lock mode leave every count as it is
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            locked     <= 1'b0;
            lost       <= 1'b0;
            good_count <= 4'd0;
            bad_count  <= 2'd0;
        end else if (update && lock_mode) begin
            if (!locked) begin
                good_count <= good ? good_count + 4'd1 : 4'd0;
                if (good && good_count == 4'd15) begin
                    locked <= 1'b1;
                    lost   <= 1'b0;
                end
            end else begin
                bad_count <= bad ? bad_count + 2'd1 : 2'd0;
                if (end_of_range || (bad && bad_count == 2'd3)) begin
                    locked    <= 1'b0;
                    lost      <= 1'b1;
                    bad_count <= 2'd0;
                end
            end
        end

endmodule
