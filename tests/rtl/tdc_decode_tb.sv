`timescale 1ns/1ps

module tdc_decode_tb;

  logic [20:0] q;
  logic [3:0]  n, m;
  logic [9:0]  position;
  int passed = 0;
  int failed = 0;

  tdc_decode dut (.q(q), .n(n), .m(m), .position(position));

  // readout pattern of one state, built from the thermometer rule rather than the decode
  function automatic logic [20:0] pattern(input int state);
    logic [20:0] code;
    for (int i = 0; i < 21; i++)
      code[i] = (state < 21) ? (i < state) : (i >= state - 21);
    return code ^ 21'h038e38;
  endfunction

  task automatic check(input logic [20:0] q_in, input logic [3:0] n_in, input logic [3:0] m_in,
                       input int expected, input string what);
    q = q_in; n = n_in; m = m_in;
    #1;
    if (position === 10'(expected)) passed++;
    else begin
      failed++;
      $display("FAIL %s: q=%h n=%0d m=%0d position=%0d expected %0d", what, q_in, n_in, m_in, position, expected);
    end
  endtask

  initial begin
    // known answers, typed in
    check(21'h038e38, 4'd0, 4'd15, 0, "state 0, period 0");
    check(21'h038e39, 4'd0, 4'd15, 1, "state 1");
    check(21'h038dc7, 4'd3, 4'd2, 136, "state 10, period 3");
    check(21'h0c71c7, 4'd3, 4'd9, 146, "state 20 takes n");
    check(21'h1c71c7, 4'd5, 4'd0, 231, "state 21 takes n");
    check(21'h1c71c6, 4'd5, 4'd5, 232, "state 22");
    check(21'h138e38, 4'd15, 4'd15, 671, "state 41, last period");
    check(21'h038e38, 4'd0, 4'd15, 0, "wrap from 671 to 0");

    // every position, each counter garbled where the decode must not use it
    for (int p = 0; p < 672; p++) begin
      int state, period;
      logic [3:0] n_true, m_true;
      state = p % 42;
      period = p / 42;
      n_true = 4'(period);
      m_true = (state >= 18) ? 4'(period) : 4'(period - 1);
      if (state >= 17 && state <= 31) begin
        check(pattern(state), n_true, m_true, p, "n region");
        check(pattern(state), n_true, m_true + 4'd1, p, "n region, m off by one");
        check(pattern(state), n_true, m_true - 4'd1, p, "n region, m off by one");
      end else begin
        check(pattern(state), n_true, m_true, p, "m region");
        check(pattern(state), n_true - 4'd1, m_true, p, "m region, n not yet counted");
        check(pattern(state), n_true + 4'd1, m_true, p, "m region, n counted early");
      end
    end

    // states next to a counted edge: n counts on entry to state 0, m latches from 18 to 38
    for (int period = 0; period < 16; period++) begin
      int base;
      base = period * 42;
      // n edge: 41 -> 0, n before or after the count, m stable
      check(pattern(41), 4'(period), 4'(period), base + 41, "41 before n edge");
      check(pattern(41), 4'(period + 1), 4'(period), base + 41, "41, n counted early");
      check(pattern(0), 4'(period + 1), 4'(period), (base + 42) % 672, "0, n counted");
      check(pattern(0), 4'(period), 4'(period), (base + 42) % 672, "0, n not yet counted");
      check(pattern(1), 4'(period), 4'(period), (base + 43) % 672, "1, n not yet counted");
      // m opens at 18 and closes at 39, n stable
      for (int s = 17; s <= 19; s++) begin
        check(pattern(s), 4'(period), 4'(period - 1), base + s, "m opening, old m");
        check(pattern(s), 4'(period), 4'(period), base + s, "m opening, new m");
      end
      for (int s = 38; s <= 40; s++)
        check(pattern(s), 4'(period), 4'(period), base + s, "m closing");
    end

    // illegal patterns map to the state of their count of ones
    check(21'h038e38 ^ 21'h100005, 4'd2, 4'd7, 7 * 42 + 39, "garbled, second half, three ones");
    check(pattern(10) ^ 21'h000100, 4'd4, 4'd3, 4 * 42 + 9, "bubble below state 10");
    check(pattern(30) ^ 21'h000400, 4'd4, 4'd4, 4 * 42 + 31, "bubble in state 30");
    check(21'h038e38 ^ 21'h0fffff, 4'd0, 4'd0, 20, "all ones but bit 20");
    check(21'h038e38 ^ 21'h1fffff, 4'd1, 4'd9, 42 + 21, "all ones");
    q = 21'h0aaaaa; n = 4'd6; m = 4'd6;
    #1;
    if (^position === 1'bx) begin
      failed++;
      $display("FAIL garbled pattern gives an unknown position");
    end else passed++;

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tdc_decode_tb failed");
    $finish;
  end

endmodule
