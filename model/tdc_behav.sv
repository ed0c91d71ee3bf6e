`timescale 1ps/1fs

// Ring and readout of the TDC as seen by the decode: phase in TDC steps, q the inverted
// taps, n the count of entries into state 0, m a copy of n made while the ring is in
// states 18 to 38. The phase starts at the state that the ring's reset leaves.
module tdc_behav #(parameter real step_ps = 20.0) (
  input  logic        en,
  input  logic        sample,
  input  logic        clr,
  output logic [20:0] q,
  output logic [3:0]  n,
  output logic [3:0]  m
);

  localparam logic [20:0] STATE_MASK = 21'h038e38;

  real    phase = 27.5;
  real    t_rise = 0.0;
  integer period_at_clear = 0;
  logic [3:0] m_held = '0;

  function automatic integer period_of(input real x);
    return $rtoi($floor(x / 42.0));
  endfunction

  function automatic integer state_of(input real x);
    return $rtoi($floor(x)) - 42 * period_of(x);
  endfunction

  function automatic logic [20:0] pattern(input integer state);
    logic [20:0] code;
    for (int i = 0; i < 21; i++)
      code[i] = (state < 21) ? (i < state) : (i >= state - 21);
    return code ^ STATE_MASK;
  endfunction

  function automatic logic [3:0] count(input real x);
    return 4'(period_of(x) - period_at_clear);
  endfunction

  // the m latch is open from state 18 to 38; find the last phase in [from, to] where it was
  function automatic real last_open(input real from, input real to);
    real close;
    if (state_of(to) >= 18 && state_of(to) <= 38) return to;
    close = 42.0 * period_of(to - 39.0) + 39.0;
    if (close > from) return close - 1.0e-6;
    return -1.0;
  endfunction

  initial begin
    q = pattern(state_of(phase));
    n = '0;
    m = '0;
  end

  always @(posedge en) t_rise = $realtime;

  always @(negedge en) begin
    real next, open;
    next = phase + ($realtime - t_rise) / step_ps;
    if (clr) begin
      period_at_clear = period_of(next);
      m_held = '0;
    end else begin
      open = last_open(phase, next);
      if (open >= 0.0) m_held = count(open);
    end
    phase = next;
  end

  always @(posedge sample) begin
    q = pattern(state_of(phase));
    n = count(phase);
    m = m_held;
  end

  always @(posedge clr) begin
    period_at_clear = period_of(phase);
    m_held = '0;
    n = '0;
    m = '0;
  end

endmodule
