`timescale 1ps/1fs

// codes are captured on the update strobe and apply from the next launched edge
module line_model (
    input  logic       capture,
    input  logic [2:0] coarse,
    input  logic [3:0] fine0,
    input  logic [3:0] fine1,
    input  logic [3:0] fine2,
    input  logic [3:0] fine3,
    output int         monotonic_failures
);

    logic [2:0]      coarse_held;
    logic [3:0][3:0] fine_held;

    function automatic real segment_ps(int k, int c, int f, bit falling);
        real low, high, d;
        low = parameters.coarse_ps[c] + parameters.low_offset_ps[k][c];
        high = parameters.coarse_ps[c] + parameters.fine_span_ps[c] + parameters.high_offset_ps[k][c];
        d = parameters.gain[k] * (low + (high - low) * parameters.fine_shape[f]) + parameters.offset_ps[k];
        return falling ? d + parameters.fall_ps[k] : d;
    endfunction

    // tap k delay from ck0 (tap 0 is ck0 itself)
    function automatic real tap_ps(int k, bit falling);
        real d;
        d = 0.0;
        for (int j = 0; j < k; j++)
            d += segment_ps(j, coarse_held, fine_held[j], falling);
        return d;
    endfunction

    // fitted line, every code against its neighbours
    task automatic check_table();
        for (int k = 0; k < 4; k++)
            for (int c = 0; c < 8; c++)
                for (int f = 0; f < 16; f++) begin
                    if (f < 15 && segment_ps(k, c, f + 1, 0) < segment_ps(k, c, f, 0)) begin
                        $display("assertion: segment %0d coarse %0d fine %0d to %0d is shorter", k + 1, c, f, f + 1);
                        monotonic_failures++;
                    end
                    if (c < 7 && segment_ps(k, c + 1, f, 0) < segment_ps(k, c, f, 0)) begin
                        $display("assertion: segment %0d fine %0d coarse %0d to %0d is shorter", k + 1, f, c, c + 1);
                        monotonic_failures++;
                    end
                end
    endtask

    initial begin
        monotonic_failures = 0;
        coarse_held = '0;
        fine_held = '0;
        wait (parameters.loaded);
        check_table();
    end

    // a higher code must never give a shorter segment
    always @(posedge capture) begin
        logic [3:0][3:0] fine_next;
        real             earlier, later;
        bit              higher, lower;
        fine_next = {fine3, fine2, fine1, fine0};
        if ((^{coarse, fine_next}) !== 1'bx) begin
            for (int k = 0; k < 4; k++) begin
                earlier = segment_ps(k, coarse_held, fine_held[k], 0);
                later = segment_ps(k, coarse, fine_next[k], 0);
                higher = coarse >= coarse_held && fine_next[k] >= fine_held[k];
                lower = coarse <= coarse_held && fine_next[k] <= fine_held[k];
                if ((higher && later < earlier) || (lower && later > earlier)) begin
                    $display("assertion: %0t ps segment %0d moved against its code", $realtime, k + 1);
                    monotonic_failures++;
                end
            end
            coarse_held = coarse;
            fine_held = fine_next;
        end
    end

endmodule
