`timescale 1ps/1fs

module loop_filter_tb;

    logic               clk = 1'b0;
    logic               rst = 1'b0;
    logic               load = 1'b0;
    logic [9:0]         preset = 10'd512;
    logic               update = 1'b0;
    logic signed [10:0] reading = '0;
    logic               sign = 1'b0;
    logic [3:0][4:0]    trim = '0;
    logic [3:0][1:0]    rank;
    logic [9:0]         acc;
    logic [3:0][3:0]    fine;
    logic               end_of_range;
    int                 passed = 0;
    int                 failed = 0;

    // segments 1, 3, 0, 2 take the fraction LSBs in that order
    localparam logic [7:0] FIXED_ORDER = 8'b01_11_00_10;
    localparam logic [7:0] REVERSED_ORDER = 8'b00_01_10_11;

    loop_filter dut (
        .clk(clk), .rst(rst), .load(load), .preset(preset), .update(update), .reading(reading), .sign(sign),
        .trim(trim), .rank(rank), .acc(acc), .fine(fine), .end_of_range(end_of_range)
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
    task automatic check_codes(input string what, input logic [3:0] code3, input logic [3:0] code2,
                               input logic [3:0] code1, input logic [3:0] code0, input logic at_end);
        check({what, ", segment 0"}, fine[0], code0);
        check({what, ", segment 1"}, fine[1], code1);
        check({what, ", segment 2"}, fine[2], code2);
        check({what, ", segment 3"}, fine[3], code3);
        check({what, ", end of range"}, end_of_range, at_end);
    endtask

    // loads the integrator, and the codes follow on the same edge
    task automatic load_acc(input int value);
        @(negedge clk);
        preset = value;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
    endtask

    task automatic apply(input int steps, input logic sign_only);
        @(negedge clk);
        reading = steps;
        sign = sign_only;
        update = 1'b1;
        @(negedge clk);
        update = 1'b0;
        reading = '0;
    endtask

    // the codes register one edge after the integrator
    task automatic settle();
        @(negedge clk);
    endtask

    initial begin
        rank = FIXED_ORDER;

        // asynchronous reset, no clock edge
        #1000;
        rst = 1'b1;
        #1000;
        check("reset integrator", acc, 512);
        check_codes("reset codes", 8, 8, 8, 8, 0);
        @(negedge clk);
        rst = 1'b0;

        load_acc(512);
        check("preset integrator", acc, 512);

        // +1 step a reading
        for (int i = 1; i <= 16; i++) begin
            apply(1, 1'b1);
            check($sformatf("+1 step, update %0d", i), acc, 512 + 4 * i);
            if (i == 15) begin
                settle();
                check_codes("+1 step, 15 updates", 9, 8, 9, 9, 0);
            end
        end
        settle();
        check_codes("+1 step, 16 updates", 9, 9, 9, 9, 0);

        // -1 step a reading
        for (int i = 1; i <= 16; i++) begin
            apply(-1, 1'b0);
            check($sformatf("-1 step, update %0d", i), acc, 576 - 4 * i);
            if (i == 1) begin
                settle();
                check_codes("-1 step, 1 update", 9, 8, 9, 9, 0);
            end
        end
        settle();
        check_codes("-1 step, 16 updates", 8, 8, 8, 8, 0);

        // sign alone moves half a step
        apply(0, 1'b1);
        check("zero count, early", acc, 514);
        apply(0, 1'b1);
        check("zero count, early again", acc, 516);
        apply(0, 1'b0);
        check("zero count, late", acc, 514);
        apply(0, 1'b0);
        apply(0, 1'b0);
        check("zero count, late twice", acc, 510);

        // no update, no change
        @(negedge clk);
        reading = 11'sd100;
        sign = 1'b1;
        repeat (3) @(negedge clk);
        check("reading without update", acc, 510);

        // large readings
        load_acc(512);
        apply(100, 1'b1);
        check("+100 steps", acc, 912);
        apply(-100, 1'b0);
        check("-100 steps", acc, 512);
        apply(-37, 1'b0);
        check("-37 steps", acc, 364);

        // clamped at the top
        load_acc(1020);
        apply(1, 1'b1);
        check("top, +1 step to the end", acc, 1023);
        apply(1, 1'b1);
        check("top, +1 step held", acc, 1023);
        apply(0, 1'b1);
        check("top, zero count held", acc, 1023);
        apply(671, 1'b1);
        check("top, +671 steps held", acc, 1023);
        settle();
        check_codes("top codes", 15, 15, 15, 15, 1);
        apply(-1, 1'b0);
        check("top, -1 step leaves", acc, 1019);
        load_acc(512);
        apply(200, 1'b1);
        check("+200 steps from mid-scale", acc, 1023);

        // clamped at the bottom
        load_acc(3);
        apply(-1, 1'b0);
        check("bottom, -1 step to the end", acc, 0);
        apply(-1, 1'b0);
        check("bottom, -1 step held", acc, 0);
        apply(0, 1'b0);
        check("bottom, zero count held", acc, 0);
        apply(-671, 1'b0);
        check("bottom, -671 steps held", acc, 0);
        settle();
        check_codes("bottom codes", 0, 0, 0, 0, 1);
        apply(0, 1'b1);
        check("bottom, zero count leaves", acc, 2);
        load_acc(512);
        apply(-200, 1'b0);
        check("-200 steps from mid-scale", acc, 0);

        // fraction LSBs
        for (int fraction = 0; fraction < 4; fraction++)
            for (int low = 0; low < 16; low += 15) begin
                load_acc(512 + 16 * fraction + low);
                check_codes($sformatf("fixed order, fraction %0d, low bits %0d", fraction, low),
                            8 + (fraction >= 2), 8, 8 + (fraction >= 1), 8 + (fraction >= 3), 0);
            end
        rank = REVERSED_ORDER;
        for (int fraction = 0; fraction < 4; fraction++) begin
            load_acc(512 + 16 * fraction);
            settle();
            check_codes($sformatf("reversed order, fraction %0d", fraction),
                        8 + (fraction >= 1), 8 + (fraction >= 2), 8 + (fraction >= 3), 8, 0);
        end
        rank = FIXED_ORDER;

        // trim offsets saturate each segment at its own end
        for (int k = 0; k < 4; k++) begin
            for (int j = 0; j < 4; j++)
                trim[j] = j == k ? 5'sd15 : -5'sd16;
            load_acc(512);
            check_codes($sformatf("segment %0d high, others low", k),
                        k == 3 ? 15 : 0, k == 2 ? 15 : 0, k == 1 ? 15 : 0, k == 0 ? 15 : 0, 1);
            for (int j = 0; j < 4; j++)
                trim[j] = j == k ? -5'sd16 : 5'sd15;
            settle();
            check_codes($sformatf("segment %0d low, others high", k),
                        k == 3 ? 0 : 15, k == 2 ? 0 : 15, k == 1 ? 0 : 15, k == 0 ? 0 : 15, 1);
        end
        trim = {4{5'sd15}};
        load_acc(1023);
        check_codes("top value, offsets +15", 15, 15, 15, 15, 1);
        trim = {4{-5'sd16}};
        settle();
        check_codes("top value, offsets -16", 0, 0, 0, 0, 1);
        load_acc(0);
        check_codes("bottom value, offsets -16", 0, 0, 0, 0, 1);
        trim = {4{5'sd15}};
        settle();
        check_codes("bottom value, offsets +15", 15, 15, 15, 15, 1);

        // exact ends and one code inside them
        trim = {5'sd0, 5'sd0, 5'sd6, -5'sd7};
        load_acc(512);
        check_codes("codes 1 and 14", 8, 8, 14, 1, 0);
        trim = {5'sd0, 5'sd0, 5'sd7, 5'sd0};
        settle();
        check_codes("code 15 exact", 8, 8, 15, 8, 1);
        trim = {5'sd0, -5'sd8, 5'sd0, 5'sd0};
        settle();
        check_codes("code 0 exact", 8, 0, 8, 8, 1);
        trim = {-5'sd9, 5'sd0, 5'sd0, 5'sd0};
        load_acc(544);
        check_codes("fraction LSB and offset", 0, 8, 9, 8, 1);
        trim = '0;

        $display("loop_filter_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "loop_filter_tb failed");
        $finish;
    end

endmodule
