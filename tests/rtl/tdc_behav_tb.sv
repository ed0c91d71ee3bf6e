`timescale 1ps/1fs

module tdc_behav_tb;

  localparam real STEP = 23.0;

  logic        en = 1'b0;
  logic        sample = 1'b0;
  logic        clr = 1'b0;
  logic [20:0] q;
  logic [3:0]  n, m;
  logic [9:0]  position;
  int passed = 0;
  int failed = 0;

  tdc_behav #(.step_ps(STEP)) ring (.en(en), .sample(sample), .clr(clr), .q(q), .n(n), .m(m));
  tdc_decode decode (.q(q), .n(n), .m(m), .position(position));

  // one measurement as the enable generator makes it: en high for width_ps, sample after en falls
  task automatic measure(input real width_ps, output int reading);
    int start;
    start = position;
    if (width_ps > 0.0) begin
      en = 1'b1;
      #(width_ps);
      en = 1'b0;
    end
    #30;
    sample = 1'b1;
    #2000;
    sample = 1'b0;
    #500;
    reading = (int'(position) - start + 672 + 336) % 672 - 336;
  endtask

  task automatic check(input real width_ps);
    int reading;
    real expected;
    measure(width_ps, reading);
    expected = width_ps / STEP;
    if (reading >= expected - 1.0 && reading <= expected + 1.0) passed++;
    else begin
      failed++;
      $display("FAIL width %0.1f ps: reading %0d, expected %0.2f steps", width_ps, reading, expected);
    end
  endtask

  initial begin
    int total, reading;
    real width, sum_width;
    clr = 1'b1;
    #100;
    clr = 1'b0;
    #100;
    sample = 1'b1;
    #100;
    sample = 1'b0;
    #100;

    // known widths, zero included, readings within one step of width/step
    check(0.0);
    check(23.0);
    check(11.4);
    check(57.5);
    check(100.0);
    check(250.0);
    check(499.9);
    check(966.0);
    check(1000.0);
    for (int k = 0; k <= 50; k++) check(10.0 * k);

    // 2 ps steps, so stops fall in every state and next to each counter edge
    for (int k = 0; k < 60; k++) check(700.0 + 2.0 * k);

    // the sum of readings follows the sum of widths to one step over 16 periods and more
    total = 0;
    sum_width = 0.0;
    for (int k = 0; k < 40; k++) begin
      width = 300.0 + 17.3 * k;
      measure(width, reading);
      total += reading;
      sum_width += width;
    end
    if (total >= sum_width / STEP - 1.0 && total <= sum_width / STEP + 1.0) passed++;
    else begin
      failed++;
      $display("FAIL sum of readings %0d, expected %0.2f", total, sum_width / STEP);
    end

    // a factor of two in the step or a swapped sign must not pass: 460 ps is 20 steps
    measure(460.0, reading);
    if (reading >= 19 && reading <= 21) passed++;
    else begin
      failed++;
      $display("FAIL 460 ps read %0d steps", reading);
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tdc_behav_tb failed");
    $finish;
  end

endmodule
