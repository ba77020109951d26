// Aurgate real-number model

package aurgate_model_pkg;

    localparam int MAX_RESOLUTION = 7;
    localparam int MAX_LEVELS = 1 << MAX_RESOLUTION;

    typedef struct packed {
        logic                      overrange;
        logic [MAX_RESOLUTION-1:0] code;
    } conversion;

    // Encode one sample the way the logic does
    // Boundary b (from 0) sits at level group_size * (b + 1). The rails are
    // those registered at the strobe and at the capture edge.
    function automatic conversion encode(
        input int                    resolution,
        input int                    group_size,
        input logic [MAX_LEVELS-1:0] group_bits,
        input logic [MAX_LEVELS-1:0] strobe_p, strobe_n, capture_p, capture_n
    );
        conversion result;
        int levels, boundaries, group, ones;
        logic below, here, above;
        logic top;

        levels = 1 << resolution;
        boundaries = levels / group_size - 1;

        // Give the lowest undecided boundary its own code
        for (int b = 0; b < boundaries; b++) begin
            if (!(strobe_p[b] || strobe_n[b]) || !(capture_p[b] || capture_n[b])) begin
                result.code = MAX_RESOLUTION'(group_size * (b + 1));
                result.overrange = 1'b0;
                return result;
            end
        end

        // Select the group by the boundaries decided above
        group = 0;
        for (int b = 0; b < boundaries; b++)
            group += int'(capture_p[b]);

        // Vote in threes, with a 1 below the group and a 0 above it
        ones = 0;
        top = 1'b0;
        for (int i = 0; i < group_size; i++) begin
            below = (i == 0) ? 1'b1 : group_bits[group_size * group + i - 1];
            here  = group_bits[group_size * group + i];
            above = (i == group_size - 1) ? 1'b0 : group_bits[group_size * group + i + 1];
            top   = (below & here) | (here & above) | (below & above);
            ones += int'(top);
        end

        // Force the top code on overrange
        result.overrange = (group == boundaries) && top;
        result.code = result.overrange ? MAX_RESOLUTION'(levels - 1) : MAX_RESOLUTION'(group_size * group + ones);
        return result;
    endfunction

endpackage


module aurgate_model #(
    parameter int RESOLUTION = 5,
    parameter int GROUP_SIZE = 8
);

    import aurgate_model_pkg::*;

    localparam int LEVELS = 1 << RESOLUTION;
    localparam int BOUNDARIES = LEVELS / GROUP_SIZE - 1;
    localparam int MAX_DECISIONS = 1024;
    localparam real PERIOD = 4e-9;
    localparam real PI = 3.14159265358979323846;
    localparam real NEVER = 1.0e30;

    // Decision times count from the hold edge, which rises 0.25 ns after the
    // switches open. Capture is 3.0 ns after the switches open, so 2.75 ns here.
    localparam real CAPTURE_TIME = 2.75e-9;

    // Parameters
    real lsb;
    real threshold [1:LEVELS];
    real boundary_v0 [1:BOUNDARIES];
    real boundary_word0 [1:BOUNDARIES];
    real boundary_step [1:BOUNDARIES];
    int  trim_word [1:BOUNDARIES];
    real hold_boundary_offset, hold_boundary_gain;
    real hold_group_offset, hold_group_gain;
    real lag_boundary_tau, lag_boundary_latch;
    real lag_group_tau, lag_group_latch;
    real aperture;
    real strobe_time;
    real decision_overdrive [0:MAX_DECISIONS-1];
    real decision_delay [0:MAX_DECISIONS-1];
    int  decisions;
    real noise_v;
    int  seed;

    // Held input

    function automatic real lag(input real slope, input real tau, input real t_latch);
        if (tau <= 0.0)
            return 0.0;
        return slope * tau * $exp(-t_latch / tau);
    endfunction

    function automatic real held_boundary(input real vin, input real slope);
        return vin + hold_boundary_offset + hold_boundary_gain * vin - lag(slope, lag_boundary_tau, lag_boundary_latch);
    endfunction

    function automatic real held_group(input real vin, input real slope);
        return vin + hold_group_offset + hold_group_gain * vin - lag(slope, lag_group_tau, lag_group_latch);
    endfunction

    // Comparators

    function automatic real boundary_threshold(input int b);
        return boundary_v0[b] + (trim_word[b] - boundary_word0[b]) * boundary_step[b];
    endfunction

    function automatic real noise();
        if (noise_v <= 0.0)
            return 0.0;
        return noise_v * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // Interpolate in log(overdrive) and extrapolate below the table from its
    // two smallest entries. A balanced latch (no overdrive) never decides.
    function automatic real decision_time(input real overdrive);
        int i;
        if (overdrive <= 0.0)
            return NEVER;
        if (overdrive >= decision_overdrive[decisions - 1])
            return decision_delay[decisions - 1];
        i = 0;
        while (i < decisions - 2 && overdrive > decision_overdrive[i + 1])
            i++;
        return decision_delay[i] + (decision_delay[i + 1] - decision_delay[i])
               * $ln(overdrive / decision_overdrive[i]) / $ln(decision_overdrive[i + 1] / decision_overdrive[i]);
    endfunction

    // Conversion

    function automatic conversion convert(input real vin, input real slope);
        logic [MAX_LEVELS-1:0] group_bits, strobe_p, strobe_n, capture_p, capture_n;
        real boundary_input, group_input, v, t;
        int group;

        group_bits = '0;
        strobe_p = '0;
        strobe_n = '0;
        capture_p = '0;
        capture_n = '0;
        boundary_input = held_boundary(vin, slope);
        group_input = held_group(vin, slope);

        // Decide the boundaries
        for (int b = 1; b <= BOUNDARIES; b++) begin
            v = boundary_input + noise() - boundary_threshold(b);
            t = decision_time(v < 0.0 ? -v : v);
            strobe_p[b - 1] = (v > 0.0) && (t <= strobe_time);
            strobe_n[b - 1] = (v < 0.0) && (t <= strobe_time);
            capture_p[b - 1] = (v > 0.0) && (t <= CAPTURE_TIME);
            capture_n[b - 1] = (v < 0.0) && (t <= CAPTURE_TIME);
        end

        // Clock the group picked by the boundaries
        group = 0;
        for (int b = 0; b < BOUNDARIES; b++)
            group += int'(capture_p[b]);
        for (int k = GROUP_SIZE * group + 1; k <= GROUP_SIZE * (group + 1); k++)
            group_bits[k - 1] = group_input + noise() > threshold[k];

        return encode(RESOLUTION, GROUP_SIZE, group_bits, strobe_p, strobe_n, capture_p, capture_n);
    endfunction

    // Parameter file

    function automatic int field_count(input string key);
        if (key == "resolution" || key == "group_size" || key == "lsb_v" || key == "aperture_s"
                || key == "strobe_s" || key == "noise_v")
            return 1;
        if (key == "threshold" || key == "trim" || key == "hold_boundary" || key == "hold_group"
                || key == "lag_boundary" || key == "lag_group" || key == "decision")
            return 2;
        if (key == "boundary")
            return 4;
        return 0;
    endfunction

    function automatic int boundary_index(input real level);
        int k;
        k = int'(level);
        if (k != level || k % GROUP_SIZE != 0 || k < GROUP_SIZE || k > GROUP_SIZE * BOUNDARIES)
            $fatal(1, "model: no boundary comparator at level %0g", level);
        return k / GROUP_SIZE;
    endfunction

    task automatic read_parameters(input string path);
        int fd, fields, k, missing;
        real value [0:3];
        string key;
        bit seen_threshold [1:LEVELS];
        bit seen_boundary [1:BOUNDARIES];
        bit seen_trim [1:BOUNDARIES];

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model: can't open %s", path);
        foreach (seen_threshold[i]) seen_threshold[i] = 0;
        foreach (seen_boundary[i]) seen_boundary[i] = 0;
        foreach (seen_trim[i]) seen_trim[i] = 0;
        decisions = 0;

        while ($fscanf(fd, "%s", key) == 1) begin
            fields = field_count(key);
            if (fields == 0)
                $fatal(1, "model: unknown key %s in %s", key, path);
            for (int i = 0; i < fields; i++)
                if ($fscanf(fd, "%f", value[i]) != 1)
                    $fatal(1, "model: %s needs %0d numbers in %s", key, fields, path);

            // Store the record
            if (key == "resolution") begin
                if (value[0] != RESOLUTION)
                    $fatal(1, "model: file resolution %0g, model built for %0d", value[0], RESOLUTION);
            end else if (key == "group_size") begin
                if (value[0] != GROUP_SIZE)
                    $fatal(1, "model: file group size %0g, model built for %0d", value[0], GROUP_SIZE);
            end else if (key == "lsb_v") begin
                lsb = value[0];
            end else if (key == "threshold") begin
                k = int'(value[0]);
                if (k != value[0] || k < 1 || k > LEVELS)
                    $fatal(1, "model: no comparator %0g", value[0]);
                threshold[k] = value[1];
                seen_threshold[k] = 1;
            end else if (key == "boundary") begin
                k = boundary_index(value[0]);
                boundary_v0[k] = value[1];
                boundary_word0[k] = value[2];
                boundary_step[k] = value[3];
                seen_boundary[k] = 1;
            end else if (key == "trim") begin
                k = boundary_index(value[0]);
                trim_word[k] = int'(value[1]);
                seen_trim[k] = 1;
            end else if (key == "hold_boundary") begin
                hold_boundary_offset = value[0];
                hold_boundary_gain = value[1];
            end else if (key == "hold_group") begin
                hold_group_offset = value[0];
                hold_group_gain = value[1];
            end else if (key == "lag_boundary") begin
                lag_boundary_tau = value[0];
                lag_boundary_latch = value[1];
            end else if (key == "lag_group") begin
                lag_group_tau = value[0];
                lag_group_latch = value[1];
            end else if (key == "aperture_s") begin
                aperture = value[0];
            end else if (key == "strobe_s") begin
                strobe_time = value[0];
            end else if (key == "noise_v") begin
                noise_v = value[0];
            end else if (key == "decision") begin
                if (decisions == MAX_DECISIONS)
                    $fatal(1, "model: more than %0d decision entries", MAX_DECISIONS);
                if (decisions > 0 && value[0] <= decision_overdrive[decisions - 1])
                    $fatal(1, "model: decision overdrives must rise, %0g follows %0g", value[0], decision_overdrive[decisions - 1]);
                decision_overdrive[decisions] = value[0];
                decision_delay[decisions] = value[1];
                decisions++;
            end
        end
        $fclose(fd);

        // Check that every comparator was given
        missing = 0;
        foreach (seen_threshold[i]) missing += int'(!seen_threshold[i]);
        foreach (seen_boundary[i]) missing += int'(!seen_boundary[i]) + int'(!seen_trim[i]);
        if (missing > 0)
            $fatal(1, "model: %0d threshold, boundary or trim lines missing in %s", missing, path);
        if (decisions < 2 || decision_overdrive[0] <= 0.0)
            $fatal(1, "model: the decision table needs two entries or more at positive overdrive");
    endtask

    // Ramp mode
    // Each comparator sees its own held input, without noise, hold error or lag.
    task automatic run_ramp(input string inputs_path, input string output_path);
        int inputs, outputs, steps, k, records;
        string kind;
        real v, overdrive;

        inputs = $fopen(inputs_path, "r");
        if (inputs == 0)
            $fatal(1, "model: can't open %s", inputs_path);
        outputs = $fopen(output_path, "w");
        if (outputs == 0)
            $fatal(1, "model: can't write %s", output_path);
        if ($fscanf(inputs, "%s %d", kind, steps) != 2 || kind != "steps" || steps < 1)
            $fatal(1, "model: %s does not start with its step count", inputs_path);

        records = 0;
        while ($fscanf(inputs, "%s %d", kind, k) == 2) begin
            if (kind == "g" && (k < 1 || k > LEVELS))
                $fatal(1, "model: no comparator g%0d", k);
            if (kind != "g" && kind != "b")
                $fatal(1, "model: unknown comparator kind %s", kind);
            $fwrite(outputs, "%s%0d", kind, k);
            for (int i = 0; i < steps; i++) begin
                if ($fscanf(inputs, "%f", v) != 1)
                    $fatal(1, "model: %s%0d has fewer than %0d inputs", kind, k, steps);
                if (kind == "g") begin
                    $fwrite(outputs, " %0d", v > threshold[k]);
                end else begin
                    overdrive = v - boundary_threshold(boundary_index(k));
                    $fwrite(outputs, " %0d", overdrive > 0.0 && decision_time(overdrive) <= CAPTURE_TIME);
                end
            end
            $fwrite(outputs, "\n");
            records++;
        end
        $fclose(inputs);
        $fclose(outputs);
        $display("model: ramped %0d comparators over %0d steps", records, steps);
    endtask

    // Sine mode
    // The half-step phase keeps every sample off zero and off the peaks.
    task automatic run_sine(input int samples, input int cycles, input real amplitude, input string output_path);
        int outputs, first_seed;
        real omega, phase, t, vin, slope;
        conversion result;

        first_seed = seed;
        outputs = $fopen(output_path, "w");
        if (outputs == 0)
            $fatal(1, "model: can't write %s", output_path);
        omega = 2.0 * PI * cycles / (samples * PERIOD);
        phase = PI / samples;

        for (int n = 0; n < samples; n++) begin
            t = n * PERIOD + aperture;
            vin = amplitude * $sin(omega * t + phase);
            slope = amplitude * omega * $cos(omega * t + phase);
            result = convert(vin, slope);
            $fwrite(outputs, "%0d %0d\n", result.code, result.overrange);
        end
        $fclose(outputs);
        $display("model: converted %0d samples of %0d cycles at %0g V, seed %0d", samples, cycles, amplitude, first_seed);
    endtask

    // Command line

    initial begin : run
        string mode, parameters, inputs, output_path;
        int samples, cycles;
        real amplitude, worst;

        if ($value$plusargs("mode=%s", mode)) begin
            if (!$value$plusargs("parameters=%s", parameters) || !$value$plusargs("output=%s", output_path))
                $fatal(1, "model: +parameters and +output are required");
            if (RESOLUTION > MAX_RESOLUTION || LEVELS % GROUP_SIZE != 0 || BOUNDARIES < 1)
                $fatal(1, "model: %0d bits in groups of %0d is not supported", RESOLUTION, GROUP_SIZE);
            read_parameters(parameters);

            // Report the spread of the thresholds
            worst = 0.0;
            for (int k = 1; k <= LEVELS; k++)
                if ($abs(threshold[k] / lsb - (k - LEVELS / 2)) > worst)
                    worst = $abs(threshold[k] / lsb - (k - LEVELS / 2));
            $display("model: %0d bits, %0d boundaries, thresholds within %0.3f LSB of ideal", RESOLUTION, BOUNDARIES, worst);

            if (mode == "ramp") begin
                if (!$value$plusargs("inputs=%s", inputs))
                    $fatal(1, "model: ramp mode needs +inputs");
                run_ramp(inputs, output_path);
            end else if (mode == "sine") begin
                if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("cycles=%d", cycles)
                        || !$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("seed=%d", seed))
                    $fatal(1, "model: sine mode needs +samples, +cycles, +amplitude and +seed");
                run_sine(samples, cycles, amplitude, output_path);
            end else
                $fatal(1, "model: unknown mode %s", mode);
            $display("model: done");
        end
    end

endmodule
