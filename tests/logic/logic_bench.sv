`timescale 1ps/1fs

module logic_bench;

    localparam int STATE_ORIENT = 5;
    localparam int STATE_CORRECT = 9;
    localparam int STATE_TRACK = 10;
    localparam int STATES = 14;
    localparam int MAX_UPDATES = 4096;

    logic        rst, clk_logic, tdc_sign;
    logic [20:0] tdc_q;
    logic [3:0]  tdc_n, tdc_m;
    real         line_error_ps, enable_width_ps;
    int          assertion_failures;

    string       name;
    int          value, updates, limit_updates, passed, failed;
    real         step_ps, period_ps, limit_us, reset_ns;
    real         errors [MAX_UPDATES];
    int          lock_update, phase_updates [STATES];
    bit          lost_seen, failed_seen;
    logic [3:0]  last_state;
    real         setpoint_before, correction_ps, setpoint_final;
    bit          correct_seen, correct_left, correct_written;
    int          background_blocks;
    bit          trace;

    `include "dll_ctrl_port.svh"

    dll_plant plant (
        .coarse(coarse), .fine0(fine0), .fine1(fine1), .fine2(fine2), .fine3(fine3), .sel(sel), .bypass(bypass),
        .ring_rst(ring_rst), .rst(rst), .clk_logic(clk_logic), .tdc_q(tdc_q), .tdc_n(tdc_n), .tdc_m(tdc_m),
        .tdc_sign(tdc_sign), .line_error_ps(line_error_ps), .enable_width_ps(enable_width_ps),
        .assertion_failures(assertion_failures)
    );

    task automatic check(input string what, input bit good, input string detail);
        if (good)
            passed++;
        else begin
            failed++;
            $display("FAIL %s: %s: %s", name, what, detail);
        end
    endtask

    // delay of the line with every segment at the codes that an integrator value gives before trim
    function automatic real line_delay_ps(int coarse_code, int integrator);
        int rank [4] = '{2, 0, 3, 1};
        real total;
        total = 0.0;
        for (int k = 0; k < 4; k++)
            total += plant.line.segment_ps(k, coarse_code, integrator / 256 + ((integrator / 64) % 4 > rank[k]), 0);
        return total;
    endfunction

    // Lock point of the line end from the ck0 edge that launched it. The mux paths of the two lock modes differ by
    // a skew that the orientation offset halves, and the loop rests at the logic's own set-point beyond that.
    function automatic real lock_point_ps();
        real skew_ps;
        skew_ps = plant.parameters.stop_ps[0] - plant.parameters.start_ps[0] - plant.parameters.stop_ps[1]
                  + plant.parameters.start_ps[1];
        return plant.detector.ck0b_rise() - skew_ps / 2 + $signed(control_logic.setpoint) / 64.0 * step_ps;
    endfunction

    // preset codes that put the line end the given time after its lock point
    task automatic preset_late(input real late_ps);
        real target, best, distance;
        int  best_coarse, best_acc;
        target = lock_point_ps() + late_ps;
        best = 1.0e9;
        for (int c = 0; c < 8; c++)
            for (int j = 8; j < 56; j++) begin
                distance = line_delay_ps(c, 64 * j) - target;
                if (distance < best && distance > -best) begin
                    best = distance < 0.0 ? -distance : distance;
                    best_coarse = c;
                    best_acc = 64 * j;
                end
            end
        $display("preset coarse %0d, integrator %0d, line end %0.1f ps after its lock point", best_coarse, best_acc,
                 line_delay_ps(best_coarse, best_acc) - lock_point_ps());
        register_writes.push_back({REG_PRESET_COARSE, 8'(best_coarse)});
        register_writes.push_back({REG_PRESET_ACC_LOW, 8'(best_acc)});
        register_writes.push_back({REG_PRESET_ACC_HIGH, 8'(best_acc >> 8)});
    endtask

    // time difference that a mode would read with no quantisation, in steps
    function automatic real mode_steps(int mode);
        real start_at, stop_at;
        start_at = plant.detector.rise_of(plant.detector.start_input(3'(mode))) + plant.parameters.start_ps[mode];
        stop_at = plant.detector.rise_of(plant.detector.stop_input(3'(mode))) + plant.parameters.stop_ps[mode];
        return (stop_at - start_at) / plant.parameters.step_ps;
    endfunction

    initial begin
        real late_ps;

        passed = 0;
        failed = 0;
        updates = 0;
        lock_update = -1;
        correct_seen = 0;
        correct_left = 0;
        correct_written = 0;
        background_blocks = 0;
        trace = $test$plusargs("trace");
        foreach (phase_updates[i])
            phase_updates[i] = 0;
        if (!$value$plusargs("case=%s", name))
            name = "unnamed";
        limit_us = 10.0;
        void'($value$plusargs("limit_us=%f", limit_us));
        limit_updates = 1200;
        void'($value$plusargs("updates=%d", limit_updates));
        reset_ns = 20.0;

        rst = 1'b1;
        wait (plant.parameters.loaded);
        step_ps = plant.parameters.step_ps;
        period_ps = plant.parameters.period_ps;
        #(reset_ns * 1000.0);
        rst = 1'b0;

        // presets ahead of the controls, so the control register still goes after them
        repeat (2) @(posedge clk_logic);
        if ($value$plusargs("late_ps=%f", late_ps))
            preset_late(late_ps);
        queue_start_writes();
        write_queued();
    end

    // one update a logic cycle
    always @(posedge clk_logic) begin
        if (updates < MAX_UPDATES)
            errors[updates] = line_error_ps + period_ps / 2 - lock_point_ps();
        if (trace)
            $display("update %0d state %0d sel %0d codes %0d %0d %0d %0d %0d acc %0d trim %h error %0.2f ps locked %b",
                     updates, state, sel, coarse, fine0, fine1, fine2, fine3, acc, control_logic.trim, line_error_ps, locked);
        if (state < STATES)
            phase_updates[state]++;
        if (lost)
            lost_seen = 1;
        if (search_failed)
            failed_seen = 1;
        if (locked && lock_update < 0) begin
            lock_update = updates;
            $display("locked at update %0d, %0.3f us, %0.1f ps from the lock point", updates,
                     ($realtime - reset_ns * 1000.0) / 1.0e6, errors[updates]);
        end

        // Set-point as the correction blocks start, and the correction they should make. The last loop update
        // can move a code on the edge that starts the blocks, so the due correction is taken at their last update.
        if (state == STATE_CORRECT && last_state != STATE_CORRECT) begin
            setpoint_before = $signed(control_logic.setpoint) / 64.0;
            correct_seen = 1;
        end
        if (state == STATE_CORRECT)
            correction_ps = (mode_steps(6) - mode_steps(5)) * step_ps;
        if (state == STATE_ORIENT && last_state == STATE_TRACK)
            background_blocks++;
        // the logic writes the corrected set-point two edges after the blocks end
        if (correct_written)
            setpoint_final = $signed(control_logic.setpoint) / 64.0;
        correct_written = correct_left;
        correct_left = state != STATE_CORRECT && last_state == STATE_CORRECT;
        last_state = state;

        updates++;
        if (updates == limit_updates)
            finish();
    end

    function automatic real window_mean(int first, int length);
        real total;
        total = 0.0;
        for (int i = first; i < first + length; i++)
            total += errors[i];
        return total / length;
    endfunction

    task automatic finish();
        real  worst, mean, lock_us, limit;
        int   first, windows;
        string text;

        // start-up phases in updates
        text = "";
        for (int i = 0; i < STATES; i++)
            text = {text, $sformatf(" %0d", phase_updates[i])};
        $display("phase updates%s", text);
        $display("zero %0.3f steps, tail %0.3f steps, orientation %0.3f steps, set-point %0.3f steps",
                 control_logic.zero / 64.0, control_logic.tail / 64.0, $signed(control_logic.orientation) / 64.0, $signed(control_logic.setpoint) / 64.0);
        $display("trim offsets %0d %0d %0d %0d, passes %0d, fine LSB %0.3f steps", $signed(control_logic.trim[0]),
                 $signed(control_logic.trim[1]), $signed(control_logic.trim[2]), $signed(control_logic.trim[3]),
                 control_logic.passes, control_logic.lsb / 64.0);

        check("plant assertions", assertion_failures == 0, $sformatf("%0d", assertion_failures));

        if ($test$plusargs("expect_failed")) begin
            check("search failed", failed_seen, "search_failed never rose");
            check("no lock", lock_update < 0, $sformatf("locked at update %0d", lock_update));
        end else begin
            lock_us = lock_update < 0 ? -1.0 : lock_update * 4.0 * period_ps / 1.0e6;
            check("locked", lock_update >= 0, "never locked");
            check("search not failed", !failed_seen, "search_failed rose");
            check("lock time", lock_update >= 0 && lock_us <= limit_us,
                  $sformatf("%0.3f us against %0.1f us", lock_us, limit_us));
            check("lock held", locked && !lost, $sformatf("locked %0b lost %0b at the end", locked, lost));
            check("no loss flag", !lost_seen, "lost rose");
            if ($value$plusargs("expect_trim_failed=%d", value))
                check("trim flag", trim_failed == (value != 0), $sformatf("trim_failed %0b", trim_failed));
            if ($test$plusargs("untrimmed"))
                check("untrimmed codes", control_logic.trim == '0, "trim offsets left in place");

            // line error where lock rose
            if ($value$plusargs("lock_error_steps=%f", limit) && lock_update >= 0)
                check("error at lock", errors[lock_update] < limit * step_ps
                      && errors[lock_update] > -limit * step_ps,
                      $sformatf("%0.1f ps, %0.2f steps", errors[lock_update], errors[lock_update] / step_ps));

            // every 16-update mean from a number of updates after lock
            if ($value$plusargs("mean_steps=%f", limit) && lock_update >= 0) begin
                worst = 0.0;
                windows = 0;
                first = lock_update;
                if ($value$plusargs("settle_updates=%d", value))
                    first += value;
                for (; first + 16 <= updates && first + 16 <= MAX_UPDATES; first += 16) begin
                    mean = window_mean(first, 16);
                    if (mean > worst || -mean > worst)
                        worst = mean < 0.0 ? -mean : mean;
                    windows++;
                end
                check("16-update means", windows >= 4 && worst < limit * step_ps,
                      $sformatf("worst %0.2f ps, %0.3f steps over %0d windows", worst, worst / step_ps, windows));
            end

            // zero count against the zero-mode width of the plant
            if ($value$plusargs("zero_steps=%f", limit)) begin
                mean = control_logic.zero / 64.0 - limit;
                check("zero count", mean < 0.1 && mean > -0.1,
                      $sformatf("%0.3f steps against %0.3f", control_logic.zero / 64.0, limit));
            end

            // the lock point after the background orientation blocks against the one before them
            if ($value$plusargs("hold_steps=%f", limit) && lock_update >= 0) begin
                mean = (window_mean(updates - 64, 64) - window_mean(lock_update + 16, 64)) / step_ps;
                check("lock point held", background_blocks >= 2 && mean < limit && mean > -limit,
                      $sformatf("moved %0.3f steps over %0d background blocks", mean, background_blocks));
            end

            // set-point against the gap and segment-4 difference that the held codes really give
            if ($value$plusargs("setpoint_ps=%f", limit)) begin
                mean = (setpoint_final - setpoint_before) * step_ps - correction_ps;
                check("set-point correction", correct_seen && mean < limit && mean > -limit,
                      $sformatf("%0.2f ps off, correction due %0.2f ps", mean, correction_ps));
            end
        end

        $display("%s: %0d passed, %0d failed", name, passed, failed);
        $finish;
    endtask

endmodule
