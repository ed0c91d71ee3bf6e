`timescale 1ps/1fs

module loop_filter_tb;

    logic               clk = 1'b0;
    logic               rst = 1'b0;
    logic               load = 1'b0;
    logic               absorb = 1'b0;
    logic [11:0]        preset = 12'h800;
    logic               update = 1'b0;
    logic signed [17:0] error = '0;
    logic [3:0][3:0]    trim = '0;
    logic [3:0][1:0]    rank;
    logic [11:0]        acc;
    logic [3:0][3:0]    fine;
    logic               end_of_range;
    int                 passed = 0;
    int                 failed = 0;

    // segments 1, 3, 0, 2 take the fraction LSBs in that order
    localparam logic [7:0] FIXED_ORDER = 8'b01_11_00_10;
    localparam logic [7:0] REVERSED_ORDER = 8'b00_01_10_11;

    loop_filter dut (
        .clk(clk), .rst(rst), .load(load), .preset(preset), .absorb(absorb), .update(update), .error(error), .trim(trim),
        .rank(rank), .acc(acc), .fine(fine), .end_of_range(end_of_range)
    );

    always #4000 clk = !clk;

    task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
        if (got === want) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: got %0d (%h), want %0d (%h)", what, got, got, want, want);
        end
    endtask

    // codes listed as segment 3, 2, 1, 0
    task automatic check_codes(input string what, input int code3, input int code2, input int code1, input int code0,
                               input logic at_end);
        check({what, ", segment 0"}, fine[0], code0);
        check({what, ", segment 1"}, fine[1], code1);
        check({what, ", segment 2"}, fine[2], code2);
        check({what, ", segment 3"}, fine[3], code3);
        check({what, ", end of range"}, end_of_range, at_end);
    endtask

    // the codes follow a load on the same edge
    task automatic load_acc(input int value);
        @(negedge clk);
        preset = value;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
    endtask

    // one update with an error in 1/64 step
    task automatic apply(input int value);
        @(negedge clk);
        error = value;
        update = 1'b1;
        @(negedge clk);
        update = 1'b0;
        error = '0;
    endtask

    // the codes register one edge after the integrator
    task automatic settle();
        @(negedge clk);
    endtask

    initial begin
        rank = FIXED_ORDER;

        // reset parks the codes at mid-scale
        rst = 1'b1;
        #1000;
        check("reset, integrator", acc, 2048);
        check_codes("reset", 8, 8, 8, 8, 0);
        rst = 1'b0;

        // a step late moves 16 LSBs down, a step early 16 up
        load_acc(2048);
        apply(64);
        check("+1 step", acc, 2032);
        apply(-64);
        check("-1 step", acc, 2048);
        for (int i = 1; i <= 16; i++) begin
            apply(-64);
            if (i == 4) begin
                settle();
                check_codes("-1 step, 4 updates", 8, 8, 9, 8, 0);
            end
        end
        check("-1 step, 16 updates", acc, 2304);
        settle();
        check_codes("-1 step, 16 updates", 9, 9, 9, 9, 0);

        // below a sixteenth of a step the remainder is carried
        load_acc(2048);
        for (int i = 1; i <= 4; i++) begin
            apply(1);
            check($sformatf("+1/64 step, update %0d", i), acc, i < 4 ? 2048 : 2047);
        end
        load_acc(2048);
        for (int i = 1; i <= 8; i++)
            apply(-3);
        check("-3/64 step, 8 updates", acc, 2054);
        load_acc(2048);
        for (int i = 1; i <= 64; i++)
            apply(i % 2 ? 13 : -13);
        check("alternating 13/64 step, 64 updates", acc, 2048);

        // no update, no change
        @(negedge clk);
        error = 18'sd640;
        repeat (3) @(negedge clk);
        check("error without update", acc, 2048);

        // large readings
        apply(100 * 64);
        check("+100 steps", acc, 448);
        apply(-100 * 64);
        check("-100 steps", acc, 2048);

        // clamped at the top
        load_acc(4090);
        apply(-64);
        check("top, -1 step to the end", acc, 4095);
        apply(-671 * 64);
        check("top, -671 steps held", acc, 4095);
        settle();
        check_codes("top codes", 15, 15, 15, 15, 1);
        apply(64);
        check("top, +1 step leaves", acc, 4079);

        // clamped at the bottom
        load_acc(5);
        apply(64);
        check("bottom, +1 step to the end", acc, 0);
        apply(671 * 64);
        check("bottom, +671 steps held", acc, 0);
        settle();
        check_codes("bottom codes", 0, 0, 0, 0, 1);
        apply(-64);
        check("bottom, -1 step leaves", acc, 16);

        // fraction LSBs
        for (int fraction = 0; fraction < 4; fraction++)
            for (int low = 0; low < 64; low += 63) begin
                load_acc(2048 + 64 * fraction + low);
                check_codes($sformatf("fixed order, fraction %0d, low bits %0d", fraction, low),
                            8 + (fraction >= 2), 8 + (fraction >= 4), 8 + (fraction >= 1), 8 + (fraction >= 3), 0);
            end
        rank = REVERSED_ORDER;
        for (int fraction = 0; fraction < 4; fraction++) begin
            load_acc(2048 + 64 * fraction);
            settle();
            check_codes($sformatf("reversed order, fraction %0d", fraction),
                        8 + (fraction >= 1), 8 + (fraction >= 2), 8 + (fraction >= 3), 8, 0);
        end
        rank = FIXED_ORDER;

        // trim offsets saturate each segment at its own end
        for (int k = 0; k < 4; k++) begin
            for (int j = 0; j < 4; j++)
                trim[j] = j == k ? 4'sd7 : -4'sd8;
            load_acc(12 * 256 + 192);
            settle();
            check_codes($sformatf("segment %0d high, others low", k),
                        k == 3 ? 15 : 5, k == 2 ? 15 : 4, k == 1 ? 15 : 5, k == 0 ? 15 : 5, 1);
            for (int j = 0; j < 4; j++)
                trim[j] = j == k ? -4'sd8 : 4'sd7;
            load_acc(3 * 256);
            settle();
            check_codes($sformatf("segment %0d low, others high", k),
                        k == 3 ? 0 : 10, k == 2 ? 0 : 10, k == 1 ? 0 : 10, k == 0 ? 0 : 10, 1);
        end

        // exact ends and one code inside them
        trim = {4'sd0, 4'sd0, 4'sd6, -4'sd7};
        load_acc(2048);
        settle();
        check_codes("codes 1 and 14", 8, 8, 14, 1, 0);
        trim = {4'sd0, 4'sd0, 4'sd7, 4'sd0};
        settle();
        check_codes("code 15 exact", 8, 8, 15, 8, 1);
        trim = {4'sd0, -4'sd8, 4'sd0, 4'sd0};
        settle();
        check_codes("code 0 exact", 8, 0, 8, 8, 1);
        trim = {-4'sd8, 4'sd0, 4'sd0, 4'sd0};
        load_acc(2048 + 64);
        settle();
        check_codes("fraction LSB and offset", 0, 8, 9, 8, 1);
        trim = '0;

        // absorbed fraction: top fraction bits cleared, codes held while the offsets take them over
        for (int fraction = 1; fraction < 4; fraction++) begin
            load_acc(2048 + 64 * fraction + 37);
            settle();
            @(negedge clk);
            absorb = 1'b1;
            update = 1'b1;
            error = 18'sd6400;
            @(negedge clk);
            absorb = 1'b0;
            update = 1'b0;
            error = '0;
            check($sformatf("absorb fraction %0d, integrator", fraction), acc, 2048 + 37);
            check_codes($sformatf("absorb fraction %0d, codes held", fraction),
                        8 + (fraction >= 2), 8, 8 + (fraction >= 1), 8 + (fraction >= 3), 0);
            trim = {4'(fraction >= 2), 4'd0, 4'(fraction >= 1), 4'(fraction >= 3)};
            settle();
            check_codes($sformatf("absorb fraction %0d, codes from the offsets", fraction),
                        8 + (fraction >= 2), 8, 8 + (fraction >= 1), 8 + (fraction >= 3), 0);
            trim = '0;
        end

        $display("loop_filter_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "loop_filter_tb failed");
        $finish;
    end

endmodule
