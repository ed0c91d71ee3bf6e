`timescale 1ns/1ps

// Ring position from the readout, in TDC steps modulo 672 (16 periods of 42 states).
// b = q ^ STATE_MASK is a twisted-ring code of the 42 states: in state s below 21
// bits 0 .. s-1 are set, in state 21+k bits k .. 20 are set, so b[20] marks the second half.
// n counts entries into state 0 (rising edge of tap20). m latches n while the ring is in
// states 18 to 38, so m equals n from 18 to 41 and n-1 from 0 to 17.
// The ripple through n takes about a nanosecond at the slow corner, so a ring that stops soon
// after state 0 can be read before n settles. n is trusted only from state 17, and states 32
// to 16 take the period from m.
module tdc_decode (
  input  logic [20:0] q,
  input  logic [3:0]  n,
  input  logic [3:0]  m,
  output logic [9:0]  position
);

  localparam logic [20:0] STATE_MASK = 21'h038e38;

  function automatic logic [4:0] count_ones(input logic [20:0] bits);
    logic [4:0] total;
    total = '0;
    for (int i = 0; i < 21; i++) total = total + 5'(bits[i]);
    return total;
  endfunction

  logic [20:0] code;
  logic        second_half;
  logic [4:0]  ones;
  logic [5:0]  state;
  logic [3:0]  period;

  assign code = q ^ STATE_MASK;
  assign second_half = code[20];
  assign ones = count_ones(code);

  always_comb begin
    // an illegal pattern still maps to a state next to its count of ones
    state = second_half ? 6'd42 - 6'(ones) : 6'(ones);

    if (state >= 6'd17 && state <= 6'd31) period = n;
    else if (state >= 6'd32)              period = m;
    else                                  period = m + 4'd1;

    position = 10'(period) * 10'd42 + 10'(state);
  end

endmodule
