`timescale 1ps/1fs

module lock_detect_tb;

    logic               clk = 1'b0;
    logic               rst = 1'b0;
    logic               restart = 1'b0;
    logic               update = 1'b0;
    logic signed [17:0] error = '0;
    logic               locked, loss;
    int                 losses = 0;
    int                 passed = 0;
    int                 failed = 0;

    lock_detect dut (
        .clk(clk), .rst(rst), .restart(restart), .update(update), .error(error), .locked(locked), .loss(loss)
    );

    always #4000 clk = !clk;

    always @(posedge clk)
        if (loss)
            losses++;

    task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
        if (got === want) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: got %0d, want %0d", what, got, want);
        end
    endtask

    // one reading in 1/64 step
    task automatic reading(input int value);
        @(negedge clk);
        error = value;
        update = 1'b1;
        @(negedge clk);
        update = 1'b0;
    endtask

    task automatic start_over();
        @(negedge clk);
        restart = 1'b1;
        @(negedge clk);
        restart = 1'b0;
    endtask

    initial begin
        #1000;
        rst = 1'b1;
        #1000;
        check("reset", {locked, loss}, 2'b00);
        rst = 1'b0;

        // 16 readings within a step with four reversals
        for (int i = 0; i < 15; i++)
            reading(i < 4 ? (i % 2 ? 30 : -30) : 20);
        check("15 readings, 3 reversals", locked, 0);
        reading(-64);
        check("16 readings, 4 reversals", locked, 1);

        // only three reversals: no lock until a fourth comes
        start_over();
        check("restart clears lock", locked, 0);
        for (int i = 0; i < 20; i++)
            reading(i < 4 ? (i % 2 ? -10 : 10) : -10);
        check("20 readings, 3 reversals", locked, 0);
        reading(5);
        check("21 readings, 4 reversals", locked, 1);

        // within a sixteenth of a step, 16 readings lock without a reversal
        start_over();
        for (int i = 0; i < 15; i++)
            reading(1);
        check("15 readings of 1/64 step", locked, 0);
        reading(4);
        check("16 readings within 4/64 step", locked, 1);
        start_over();
        for (int i = 0; i < 15; i++)
            reading(-4);
        reading(-5);
        check("15 readings of -4/64 step, one of -5/64", locked, 0);
        for (int i = 0; i < 15; i++)
            reading(-3);
        check("15 quiet readings after one of -5/64 step", locked, 0);
        reading(0);
        check("16 quiet readings after one of -5/64 step", locked, 1);

        // readings of 0 and +1 step reverse between zero and positive
        start_over();
        for (int i = 0; i < 15; i++)
            reading(i < 5 ? (i % 2 ? 0 : 64) : 0);
        check("15 readings of 0 and 1 step, 4 reversals", locked, 0);
        reading(0);
        check("16 readings of 0 and 1 step, 4 reversals", locked, 1);

        // reversals about half a step hold no lock, because the running mean is off centre
        start_over();
        for (int i = 0; i < 40; i++)
            reading(i % 2 ? 64 : 0);
        check("40 readings alternating 0 and 1 step", locked, 0);
        for (int i = 0; i < 40; i++)
            reading(i % 2 ? -40 : 40);
        check("40 readings alternating -5/8 and 5/8 step", locked, 1);

        // positive readings within a step have no reversal
        start_over();
        for (int i = 0; i < 20; i++)
            reading(i % 2 ? 20 : 50);
        check("20 readings of 20/64 and 50/64 step", locked, 0);

        // a reading just over 5/4 step restarts the run
        start_over();
        for (int i = 0; i < 10; i++)
            reading(i % 2 ? 80 : -80);
        reading(81);
        for (int i = 0; i < 15; i++)
            reading(i % 2 ? 50 : -50);
        check("15 readings after one of 81/64 step", locked, 0);
        reading(-1);
        check("16 readings after one of 81/64 step", locked, 1);

        // held while no update comes
        @(negedge clk);
        error = 18'sd5000;
        repeat (10) @(negedge clk);
        check("held without updates", locked, 1);

        // loss after four readings beyond eight steps, a reading of eight steps restarts the count
        losses = 0;
        reading(513);
        reading(-513);
        reading(900);
        reading(512);
        reading(513);
        reading(-513);
        reading(600);
        check("3 readings beyond 8 steps", locked, 1);
        check("no loss pulse yet", losses, 0);
        reading(-600);
        check("4 readings beyond 8 steps", locked, 0);
        check("loss raised", loss, 1);
        @(negedge clk);
        check("loss is a pulse", loss, 0);
        check("one loss pulse", losses, 1);

        $display("lock_detect_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "lock_detect_tb failed");
        $finish;
    end

endmodule
