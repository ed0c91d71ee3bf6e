`timescale 1ps/1fs

// the phase, in TDC steps, keeps its residue between enables
module ring_model (
    input  logic        clear,
    output logic [20:0] q,
    output logic [3:0]  n,
    output logic [3:0]  m
);

    localparam logic [20:0] STATE_MASK = 21'h038e38;
    localparam int          PERIOD = 42;

    real        phase;
    int         period_at_clear;
    logic [3:0] m_open;

    function automatic int period_of(real x);
        return $rtoi($floor(x / PERIOD));
    endfunction

    function automatic int state_of(real x);
        return $rtoi($floor(x)) - PERIOD * period_of(x);
    endfunction

    function automatic logic [20:0] pattern(int state);
        logic [20:0] code;
        for (int i = 0; i < 21; i++)
            code[i] = state < 21 ? i < state : i >= state - 21;
        return code ^ STATE_MASK;
    endfunction

    function automatic logic [3:0] count(real x);
        return 4'(period_of(x) - period_at_clear);
    endfunction

    // the m latch is open from state 18 to 38: the last phase in [from, to] at which it was
    function automatic real last_open(real from, real to);
        real closed;
        if (state_of(to) >= 18 && state_of(to) <= 38)
            return to;
        closed = PERIOD * period_of(to - 39.0) + 39.0;
        return closed > from ? closed - 1.0e-6 : -1.0;
    endfunction

    // advance by an enable of the given width
    function automatic real run(real width_ps);
        real next, open;
        next = phase + (width_ps > parameters.dead_ps ? (width_ps - parameters.dead_ps) / parameters.step_ps : 0.0);
        open = last_open(phase, next);
        if (open >= 0.0)
            m_open = count(open);
        phase = next;
        return phase;
    endfunction

    task automatic sample(real delay_ps);
        q <= #(delay_ps) pattern(state_of(phase));
        n <= #(delay_ps) count(phase);
        m <= #(delay_ps) m_open;
    endtask

    initial begin
        wait (parameters.loaded);
        phase = parameters.ring_start;
        period_at_clear = period_of(phase);
        m_open = '0;
        q = pattern(state_of(phase));
        n = '0;
        m = '0;
    end

    // the reset leaves a single edge at the start state and clears both counts
    always @(posedge clear) begin
        phase = parameters.ring_start;
        period_at_clear = period_of(phase);
        m_open = '0;
        q = pattern(state_of(phase));
        n = '0;
        m = '0;
    end

endmodule
