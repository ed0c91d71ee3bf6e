`timescale 1ps/1fs

module trim_solver_tb;

    logic               clk = 1'b0;
    logic               rst = 1'b1;
    logic               store = 1'b0;
    logic               start = 1'b0;
    logic signed [23:0] block_sum = '0;
    logic signed [23:0] gap = '0;
    logic [2:0]         length_log2 = 3'd4;
    logic [5:0]         lsb = 6'd16;
    logic [3:0][3:0]    offset = '0;
    logic [3:0]         integer_code = 4'd8;
    logic               done;
    logic [3:0][3:0]    offset_next;
    logic [3:0][1:0]    rank;
    logic signed [26:0] remainder;
    logic               converged, near, blocked, blocked_up, short;
    int                 passed = 0;
    int                 failed = 0;

    trim_solver dut (
        .clk(clk), .rst(rst), .store(store), .block_sum(block_sum), .gap(gap), .gap_ready(start), .start(start),
        .last(1'b1), .length_log2(length_log2), .lsb(lsb), .offset(offset), .integer_code(integer_code),
        .done(done), .offset_next(offset_next), .rank(rank), .remainder(remainder), .converged(converged),
        .near(near), .blocked(blocked), .blocked_up(blocked_up), .short(short)
    );

    always #4000 clk = !clk;

    task automatic check(input string what, input int got, input int want);
        if (got == want) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: got %0d, want %0d", what, got, want);
        end
    endtask

    // segment means in 1/64 step, summed over 2^length_log2 readings, stored one a cycle and solved
    task automatic means(input int mean0, input int mean1, input int mean2, input int mean3);
        int mean [4];
        int cycles;
        mean = '{mean0, mean1, mean2, mean3};
        for (int k = 0; k < 4; k++) begin
            @(negedge clk);
            store = 1'b1;
            block_sum = 24'(mean[k] <<< length_log2);
        end
        @(negedge clk);
        store = 1'b0;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 0;
        while (!done && cycles < 200) begin
            @(negedge clk);
            cycles++;
        end
        check("solver done", done, 1);
    endtask

    task automatic check_offsets(input string what, input int o0, input int o1, input int o2, input int o3);
        check({what, ", offset 0"}, $signed(offset_next[0]), o0);
        check({what, ", offset 1"}, $signed(offset_next[1]), o1);
        check({what, ", offset 2"}, $signed(offset_next[2]), o2);
        check({what, ", offset 3"}, $signed(offset_next[3]), o3);
    endtask

    task automatic check_ranks(input string what, input int r0, input int r1, input int r2, input int r3);
        check({what, ", rank 0"}, rank[0], r0);
        check({what, ", rank 1"}, rank[1], r1);
        check({what, ", rank 2"}, rank[2], r2);
        check({what, ", rank 3"}, rank[3], r3);
    endtask

    initial begin
        #10000;
        rst = 1'b0;

        // equal segments: nothing moves, ties ranked by index
        means(768, 768, 768, 768);
        check_offsets("equal", 0, 0, 0, 0);
        check_ranks("equal", 0, 1, 2, 3);
        check("equal, converged", converged, 1);
        check("equal, blocked", blocked, 0);
        check("equal, near", near, 1);

        // a step long and a step short: four LSBs each way
        means(768, 832, 768, 704);
        check_offsets("one step either way", 0, -4, 0, 4);
        check("one step either way, converged", converged, 0);
        check("one step either way, blocked", blocked, 0);
        check("one step either way, near", near, 0);

        // 3/16 step is inside the deadband, 4/16 is not
        means(780, 756, 768, 768);
        check_offsets("3/16 step", 0, 0, 0, 0);
        check("3/16 step, converged", converged, 1);
        means(784, 752, 768, 768);
        check_offsets("4/16 step", -1, 1, 0, 0);
        check("4/16 step, converged", converged, 0);
        check("4/16 step, near", near, 1);
        check("4/16 step, short", short, 0);
        means(752, 784, 768, 768);
        check_offsets("4/16 step, reversed", 1, -1, 0, 0);
        check("4/16 step reversed, near", near, 1);
        means(804, 732, 768, 768);
        check("9/16 step, near", near, 1);
        means(808, 728, 768, 768);
        check("10/16 step, near", near, 1);

        // rounding to the nearest LSB, 2.25 and 2.5 LSB
        means(804, 732, 768, 768);
        check_offsets("9/16 step", -2, 2, 0, 0);
        means(808, 728, 768, 768);
        check_offsets("10/16 step", -3, 3, 0, 0);

        // at most four LSBs a pass
        means(896, 640, 768, 768);
        check_offsets("two steps", -4, 4, 0, 0);
        check("two steps, blocked", blocked, 0);

        // the same with 32 readings
        length_log2 = 3'd5;
        means(784, 752, 768, 768);
        check_offsets("4/16 step, 32 readings", -1, 1, 0, 0);
        means(780, 756, 768, 768);
        check_offsets("3/16 step, 32 readings", 0, 0, 0, 0);
        length_log2 = 3'd4;

        // a measured LSB of 26/64 step, both orders, at the deadband and at two LSBs
        lsb = 6'd26;
        means(742, 794, 768, 768);
        check_offsets("one LSB of 26/64 step", 1, -1, 0, 0);
        means(794, 742, 768, 768);
        check_offsets("one LSB of 26/64 step, reversed", -1, 1, 0, 0);
        means(787, 749, 768, 768);
        check_offsets("3/4 LSB of 26/64 step", 0, 0, 0, 0);
        check("3/4 LSB of 26/64 step, converged", converged, 1);
        means(716, 820, 768, 768);
        check_offsets("two LSBs of 26/64 step", 2, -2, 0, 0);
        check_ranks("two LSBs of 26/64 step, no residue", 0, 1, 2, 3);

        // an LSB of 48/64 step, the largest kept, at 3.4 and 3.6 LSB
        lsb = 6'd48;
        means(768 - 163, 768 + 163, 768, 768);
        check_offsets("3.4 LSB of 48/64 step", 3, -3, 0, 0);
        means(768 + 173, 768 - 173, 768, 768);
        check_offsets("3.6 LSB of 48/64 step", -4, 4, 0, 0);
        lsb = 6'd16;

        // offsets stop at their own ends and two codes from the code ends
        offset = {4'sd0, -4'sd8, 4'sd0, 4'sd6};
        integer_code = 4'd4;
        means(704, 768, 832, 768);
        check_offsets("offset ends", 7, 0, -8, 0);
        check("offset ends, converged", converged, 0);
        check("offset ends, blocked", blocked, 1);
        offset = {4'sd0, 4'sd0, 4'sd0, 4'sd3};
        integer_code = 4'd10;
        means(704, 768, 768, 832);
        check_offsets("code 13 at most, short segment", 3, 0, 0, -4);
        check("code 13 at most, short segment, blocked", blocked, 1);

        // a move cut short by the room is taken, and only a move with no room at all blocks
        offset = {4'sd0, 4'sd0, 4'sd0, 4'sd2};
        integer_code = 4'd9;
        means(704, 768, 832, 768);
        check_offsets("two LSBs of room up", 4, 0, -4, 0);
        check("two LSBs of room up, blocked", blocked, 0);
        check("two LSBs of room up, converged", converged, 0);
        check("two LSBs of room up, short", short, 1);
        check("two LSBs of room up, short upward", blocked_up, 1);
        offset = {4'sd0, -4'sd3, 4'sd0, 4'sd0};
        integer_code = 4'd7;
        means(768, 768, 832, 704);
        check_offsets("two LSBs of room down", 0, 0, -5, 4);
        check("two LSBs of room down, blocked", blocked, 0);
        offset = {4'sd0, 4'sd0, 4'sd0, 4'sd5};
        integer_code = 4'd8;
        means(704, 768, 832, 768);
        check_offsets("code 13 held", 5, 0, -4, 0);
        offset = {4'sd0, 4'sd0, 4'sd0, 4'sd2};
        integer_code = 4'd10;
        means(704, 768, 832, 768);
        check_offsets("code 13 at most", 3, 0, -4, 0);
        integer_code = 4'd4;
        offset = {4'sd0, -4'sd1, 4'sd0, 4'sd0};
        means(768, 768, 896, 640);
        check_offsets("code 2 at least", 0, 0, -2, 4);
        offset = '0;
        integer_code = 4'd8;

        // fraction LSBs to the segments furthest below the mean, both orders
        means(760, 772, 776, 764);
        check_ranks("below the deadband", 0, 2, 3, 1);
        means(776, 764, 760, 772);
        check_ranks("below the deadband, reversed", 3, 1, 0, 2);
        means(784, 752, 768, 768);
        check_ranks("after a move", 0, 1, 2, 3);
        means(790, 746, 768, 768);
        check_ranks("after a move, residues left", 3, 0, 1, 2);

        // the gap against the mean segment, 4N times the difference
        gap = 24'(800 <<< length_log2);
        means(768, 768, 768, 768);
        check("gap deviation", remainder, 4 * (800 - 768) <<< length_log2);
        gap = 24'(740 <<< length_log2);
        means(760, 772, 776, 764);
        check("gap deviation below the mean", remainder, 4 * (740 - 768) <<< length_log2);

        // a move up with no room blocks upward
        offset = {4'sd0, 4'sd0, 4'sd0, 4'sd7};
        means(704, 768, 768, 832);
        check("no room up, blocked", blocked, 1);
        check("no room up, blocked upward", blocked_up, 1);
        offset = {4'sd0, 4'sd0, 4'sd0, -4'sd8};
        means(832, 768, 768, 704);
        check("no room down, blocked", blocked, 1);
        check("no room down, not upward", blocked_up, 0);
        offset = '0;

        $display("trim_solver_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "trim_solver_tb failed");
        $finish;
    end

endmodule
