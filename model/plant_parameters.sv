`timescale 1ps/1fs

// the file named by +plant=FILE holds one "name value" pair a line, arrays as name[index], and a plusarg of the
// same name overrides a scalar
module plant_parameters;

    // input clock
    real period_ps;
    real duty_ps;
    real ck0b_skew_ps;

    // segment delay d = gain * (low + (high - low) * fine_shape[f]) + offset_ps, where low and high are the mean
    // segment at fine 0 and 15 plus the segment's own departure from it
    real coarse_ps[8];
    real fine_span_ps[8];
    real fine_shape[16];
    real low_offset_ps[4][8];
    real high_offset_ps[4][8];
    real gain[4];
    real offset_ps[4];
    real fall_ps[4];

    // tap_mux paths, by select code
    real start_ps[8];
    real stop_ps[8];

    // enable generator
    real toff_ps;
    real tail_ps;
    real cap_ps;
    real arm_ps;
    real arbiter_ps;
    real sample_ps;

    // ring and readout
    real step_ps;
    real dead_ps;
    real ring_start;

    // divider, in input cycles after the rising edge of clk_logic
    real measure_cycle;
    real update_cycle;

    string file;
    bit    loaded;
    int    errors;
    bit    coarse_given[8];
    bit    span_given[8];
    bit    toff_given, tail_given, step_given;

    // "[a]" or "[a][b]", decimal digits only
    task automatic indices(input string text, output int first, output int second, output bit good);
        int value, count, digits;
        bit bracket;

        first = -1;
        second = -1;
        count = 0;
        bracket = 0;
        for (int i = 0; i < text.len(); i++) begin
            if (!bracket && text[i] == "[") begin
                bracket = 1;
                value = 0;
                digits = 0;
            end else if (bracket && text[i] >= "0" && text[i] <= "9") begin
                value = 10 * value + (text[i] - "0");
                digits++;
            end else if (bracket && text[i] == "]" && digits > 0 && count < 2) begin
                bracket = 0;
                if (count == 0)
                    first = value;
                else
                    second = value;
                count++;
            end else begin
                good = 0;
                return;
            end
        end
        good = !bracket && count > 0;
    endtask

    task automatic set(input string key, input real value);
        string base;
        int    index, second, open;
        bit    scalar, good;

        base = key;
        index = -1;
        second = -1;
        open = -1;
        for (int i = 0; i < key.len(); i++)
            if (key[i] == "[" && open < 0)
                open = i;
        if (open > 0) begin
            base = key.substr(0, open - 1);
            indices(key.substr(open, key.len() - 1), index, second, good);
            if (!good) begin
                $display("plant: bad index in %s", key);
                errors++;
                return;
            end
        end
        scalar = index < 0;
        if (second >= 0 && base != "low_offset_ps" && base != "high_offset_ps") begin
            $display("plant: %s takes one index", key);
            errors++;
            return;
        end

        if (scalar && base == "period_ps") period_ps = value;
        else if (scalar && base == "duty_ps") duty_ps = value;
        else if (scalar && base == "ck0b_skew_ps") ck0b_skew_ps = value;
        else if (scalar && base == "toff_ps") begin toff_ps = value; toff_given = 1; end
        else if (scalar && base == "tail_ps") begin tail_ps = value; tail_given = 1; end
        else if (scalar && base == "cap_ps") cap_ps = value;
        else if (scalar && base == "arm_ps") arm_ps = value;
        else if (scalar && base == "arbiter_ps") arbiter_ps = value;
        else if (scalar && base == "sample_ps") sample_ps = value;
        else if (scalar && base == "step_ps") begin step_ps = value; step_given = 1; end
        else if (scalar && base == "dead_ps") dead_ps = value;
        else if (scalar && base == "ring_start") ring_start = value;
        else if (scalar && base == "measure_cycle") measure_cycle = value;
        else if (scalar && base == "update_cycle") update_cycle = value;
        else if (!scalar && index < 8 && base == "coarse_ps") begin
            coarse_ps[index] = value;
            coarse_given[index] = 1;
        end
        else if (!scalar && index < 8 && base == "fine_span_ps") begin
            fine_span_ps[index] = value;
            span_given[index] = 1;
        end
        else if (!scalar && index < 16 && base == "fine_shape") fine_shape[index] = value;
        else if (second >= 0 && index < 4 && second < 8 && base == "low_offset_ps")
            low_offset_ps[index][second] = value;
        else if (second >= 0 && index < 4 && second < 8 && base == "high_offset_ps")
            high_offset_ps[index][second] = value;
        else if (!scalar && index < 4 && base == "gain") gain[index] = value;
        else if (!scalar && index < 4 && base == "offset_ps") offset_ps[index] = value;
        else if (!scalar && index < 4 && base == "fall_ps") fall_ps[index] = value;
        else if (!scalar && index < 8 && base == "start_ps") start_ps[index] = value;
        else if (!scalar && index < 8 && base == "stop_ps") stop_ps[index] = value;
        else begin
            $display("plant: unknown parameter %s", key);
            errors++;
        end
    endtask

    task automatic load();
        int    handle, fields, number;
        string line, key, rest;
        real   value;
        string scalars[14] = '{"period_ps", "duty_ps", "ck0b_skew_ps", "toff_ps", "tail_ps", "cap_ps", "arm_ps",
                               "arbiter_ps", "sample_ps", "step_ps", "dead_ps", "ring_start", "measure_cycle",
                               "update_cycle"};

        // defaults
        period_ps = 2000.0;
        duty_ps = 0.0;
        ck0b_skew_ps = 0.0;
        cap_ps = 0.0;
        arm_ps = 0.0;
        arbiter_ps = 0.0;
        sample_ps = 50.0;
        dead_ps = 0.0;
        ring_start = 27.5;
        measure_cycle = 2.0;
        update_cycle = 1.0;
        for (int f = 0; f < 16; f++)
            fine_shape[f] = f / 15.0;
        for (int k = 0; k < 4; k++) begin
            gain[k] = 1.0;
            offset_ps[k] = 0.0;
            fall_ps[k] = 0.0;
            for (int c = 0; c < 8; c++) begin
                low_offset_ps[k][c] = 0.0;
                high_offset_ps[k][c] = 0.0;
            end
        end
        for (int mode = 0; mode < 8; mode++) begin
            start_ps[mode] = 0.0;
            stop_ps[mode] = 0.0;
        end

        // parameter file
        if (!$value$plusargs("plant=%s", file)) begin
            $display("plant: no parameter file, give +plant=FILE");
            errors++;
        end else begin
            handle = $fopen(file, "r");
            if (handle == 0) begin
                $display("plant: cannot open %s", file);
                errors++;
            end else begin
                number = 0;
                while ($fgets(line, handle) > 0) begin
                    number++;
                    key = "";
                    rest = "";
                    fields = $sscanf(line, "%s %f %s", key, value, rest);
                    if (key.len() == 0 || key[0] == "#")
                        continue;
                    if (fields != 2) begin
                        $display("plant: %s line %0d is not a name and a number", file, number);
                        errors++;
                    end else
                        set(key, value);
                end
                $fclose(handle);
            end
        end

        // scalar overrides
        foreach (scalars[i])
            if ($value$plusargs({scalars[i], "=%f"}, value))
                set(scalars[i], value);

        if (!toff_given || !tail_given || !step_given) begin
            $display("plant: toff_ps, tail_ps and step_ps are required");
            errors++;
        end
        for (int c = 0; c < 8; c++)
            if (!coarse_given[c] || !span_given[c]) begin
                $display("plant: coarse code %0d has no delay", c);
                errors++;
            end
        if (period_ps <= 0.0 || step_ps <= 0.0) begin
            $display("plant: period and step must be positive");
            errors++;
        end
        if (errors)
            $fatal(1, "plant: %0d parameter errors", errors);
        loaded = 1;
    endtask

    initial load();

endmodule
