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

    // A settled reading dithers by a whole step about an error that is rarely a whole number of steps, so the
    // window is a quarter step wider than one step. Quiet and limit are a sixteenth of a step and eight steps.
    localparam logic [17:0] WINDOW = 18'd80;
    localparam logic [17:0] QUIET = 18'd4;
    localparam logic [17:0] LIMIT = 18'd512;
    // an eighth of a step in 1/512 step
    localparam logic signed [21:0] CENTRED = 22'sd64;

    logic [17:0] magnitude;
    logic        negative, good, quiet, bad, reversal;
    logic [1:0]  sign, last_sign;
    logic [4:0]  run, quiet_run;
    logic [2:0]  reversals;
    logic [1:0]  bad_count;
    logic signed [21:0] average, average_next;
    logic        centred;

    // The sign is negative, zero or positive, and any change of it counts as a reversal. With a whole-step zero
    // count a settled loop reads 0 and +1 (or 0 and -1), which has no change between negative and positive.
    assign negative = error < 0;
    assign sign = negative ? 2'd2 : error == 0 ? 2'd0 : 2'd1;
    assign magnitude = negative ? 18'(-error) : 18'(error);
    assign good = magnitude <= WINDOW;
    assign quiet = magnitude <= QUIET;
    assign bad = magnitude > LIMIT;
    assign reversal = run != 5'd0 && sign != last_sign;

    // Readings that dither between 0 and one step hold reversals while the loop still walks in from half a
    // step, so lock also needs a running mean (eight updates long) within an eighth of a step.
    assign average_next = average + ((22'(error) <<< 3) - average >>> 3);
    assign centred = average_next <= CENTRED && average_next >= -CENTRED;

    // A run of readings within one step, with its count of sign reversals. A run held within a sixteenth of a step
    // needs no reversal: a loop settled a fraction of a step off its set-point reads the same sign for hundreds
    // of updates while the integrator creeps towards the next fraction LSB.
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            locked        <= 1'b0;
            loss          <= 1'b0;
            last_sign     <= 2'd0;
            run           <= 5'd0;
            quiet_run     <= 5'd0;
            reversals     <= 3'd0;
            bad_count     <= 2'd0;
            average       <= 22'sd0;
        end else if (restart) begin
            locked    <= 1'b0;
            loss      <= 1'b0;
            run       <= 5'd0;
            quiet_run <= 5'd0;
            reversals <= 3'd0;
            bad_count <= 2'd0;
            average   <= 22'sd0;
        end else begin
            loss <= 1'b0;
            if (update) begin
                last_sign <= sign;
                average   <= average_next;
                if (!locked) begin
                    quiet_run <= quiet ? (quiet_run == 5'd16 ? quiet_run : quiet_run + 5'd1) : 5'd0;
                    if (good) begin
                        run <= run == 5'd16 ? run : run + 5'd1;
                        reversals <= reversal && reversals != 3'd4 ? reversals + 3'd1 : reversals;
                        if (run >= 5'd15 && centred
                            && (reversals + 3'(reversal) >= 3'd4 || (quiet && quiet_run >= 5'd15)))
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
                        quiet_run <= 5'd0;
                        reversals <= 3'd0;
                        bad_count <= 2'd0;
                    end
                end
            end
        end

endmodule
