`timescale 1ps/1fs

// sign is high when the delayed stop came first, as the arbiter gives it
module detector_model (
    output logic sign,
    output real  width_ps,
    output int   cap_failures
);

    real start_at, stop_at, arm_at, cap_at, begin_at, end_at;
    bit  stop_first;

    function automatic real ck0b_rise();
        return parameters.period_ps / 2 + parameters.duty_ps + parameters.ck0b_skew_ps;
    endfunction

    // rising edge of a detector input, from the launching ck0 edge; 5 is ck0b
    function automatic real rise_of(int input_tap);
        return input_tap == 5 ? ck0b_rise() : line.tap_ps(input_tap, 0);
    endfunction

    // time that a detector input stays high
    function automatic real high_of(int input_tap);
        if (input_tap == 5)
            return parameters.period_ps - ck0b_rise();
        return parameters.period_ps / 2 + parameters.duty_ps + line.tap_ps(input_tap, 1) - line.tap_ps(input_tap, 0);
    endfunction

    // start and stop inputs of each select code
    function automatic int start_input(logic [2:0] mode);
        case (mode)
            3'd0, 3'd7: return 5;
            3'd1:       return 4;
            3'd6:       return 3;
            default:    return int'(mode) - 2;
        endcase
    endfunction

    function automatic int stop_input(logic [2:0] mode);
        case (mode)
            3'd0:              return 4;
            3'd1, 3'd6, 3'd7:  return 5;
            default:           return int'(mode) - 1;
        endcase
    endfunction

    initial begin
        sign = 1'b0;
        width_ps = 0.0;
        cap_failures = 0;
    end

    // one measurement on the edges launched now; the ring advances unless it is held in reset
    task automatic measure(input logic [2:0] mode, input logic bypass, input logic ring_clear);
        real period, delay;
        int  start_tap, stop_tap;

        period = parameters.period_ps;
        start_tap = start_input(mode);
        stop_tap = stop_input(mode);
        start_at = rise_of(start_tap) + parameters.start_ps[mode];
        stop_at = rise_of(stop_tap) + parameters.stop_ps[mode] + (bypass ? 0.0 : parameters.toff_ps);

        // armed at the previous fall of start; the first delayed stop after that counts, from whichever cycle
        arm_at = start_at - period + high_of(start_tap) + parameters.arm_ps;
        stop_at = stop_at + period * $ceil((arm_at - stop_at) / period);
        cap_at = start_at + high_of(start_tap) + parameters.cap_ps;

        stop_first = stop_at + parameters.arbiter_ps < start_at;
        begin_at = stop_first ? stop_at : start_at;
        end_at = (stop_first ? start_at : stop_at) + parameters.tail_ps;
        if (end_at > cap_at)
            end_at = cap_at;

        if (end_at - begin_at > period / 2) begin
            $display("assertion: %0t ps enable of %0.1f ps is over half a period", $realtime, end_at - begin_at);
            cap_failures++;
        end

        if (!ring_clear)
            void'(ring.run(end_at - begin_at));
        delay = end_at + parameters.sample_ps;
        ring.sample(delay);
        sign <= #(delay) stop_first;
        width_ps <= #(end_at) end_at - begin_at;
    endtask

endmodule
