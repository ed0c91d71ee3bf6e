`timescale 1ps/1fs

module lock_detect (
    input  logic               clk,
    input  logic               rst,
    input  logic               restart,
    input  logic               update,
    input  logic signed [17:0] error,
    output logic               locked,
    output logic               loss
);

    // one step and eight steps, in 1/64 step
    localparam logic [17:0] WINDOW = 18'd64;
    localparam logic [17:0] LIMIT = 18'd512;

    logic [17:0] magnitude;
    logic        negative, good, bad, reversal;
    logic [1:0]  sign, last_sign;
    logic [4:0]  run;
    logic [2:0]  reversals;
    logic [1:0]  bad_count;

    // The sign is negative, zero or positive, and any change of it counts as a reversal. With a whole-step zero
    // count a settled loop reads 0 and +1 (or 0 and -1), which has no change between negative and positive.
    assign negative = error < 0;
    assign sign = negative ? 2'd2 : error == 0 ? 2'd0 : 2'd1;
    assign magnitude = negative ? 18'(-error) : 18'(error);
    assign good = magnitude <= WINDOW;
    assign bad = magnitude > LIMIT;
    assign reversal = run != 5'd0 && sign != last_sign;

    // a run of readings within one step, with its count of sign reversals
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            locked        <= 1'b0;
            loss          <= 1'b0;
            last_sign     <= 2'd0;
            run           <= 5'd0;
            reversals     <= 3'd0;
            bad_count     <= 2'd0;
        end else if (restart) begin
            locked    <= 1'b0;
            loss      <= 1'b0;
            run       <= 5'd0;
            reversals <= 3'd0;
            bad_count <= 2'd0;
        end else begin
            loss <= 1'b0;
            if (update) begin
                last_sign <= sign;
                if (!locked) begin
                    if (good) begin
                        run <= run == 5'd16 ? run : run + 5'd1;
                        reversals <= reversal && reversals != 3'd4 ? reversals + 3'd1 : reversals;
                        if (run >= 5'd15 && reversals + 3'(reversal) >= 3'd4)
                            locked <= 1'b1;
                    end else begin
                        run <= 5'd0;
                        reversals <= 3'd0;
                    end
                end else begin
                    bad_count <= bad ? bad_count + 2'd1 : 2'd0;
                    if (bad && bad_count == 2'd3) begin
                        locked    <= 1'b0;
                        loss      <= 1'b1;
                        run       <= 5'd0;
                        reversals <= 3'd0;
                        bad_count <= 2'd0;
                    end
                end
            end
        end

endmodule
