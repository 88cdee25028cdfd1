// Demflux channel testbench

module demflux_tb;
    `include "plusarg.svh"

    logic tick = 0;
    real t_s = 0.0;
    real h_ext_g = 0.0;
    real vout_v, strap_a, int_v;

    demflux channel (.tick, .t_s, .h_ext_g, .vout_v, .strap_a, .int_v);

    // Values read every step sit in small arrays, because Icarus reads an array word directly
    // but a plain real through VPI, at several times the cost
    localparam int STEP = 0, NEXT = 1, EVENT = 2, DT = 3, HALF = 4;
    localparam int FIELD = 0, VOUT = 1, PEAK = 2;
    localparam int BASE = 0, SLOPE = 1, G0 = 2, T0 = 3;
    localparam int AMPLITUDE = 0, SIN = 1, COS = 2, TURN_SIN = 3, TURN_COS = 4, TURNED = 5;
    real timing[5];          // step count, end of the step, next event, step and half step
    real period_sum[3];      // field and vout sums in steps, integrator peak
    real segment[4];         // field at mid-step, and the stimulus segment in use
    real tone[6];            // amplitude and phasor

    real stop_s, clk_hz, tone_hz, omega, record_div;
    string stim_path, out_path;
    integer record;

    initial begin
        timing[DT] = plusarg("dt_s", 25e-9);
        timing[HALF] = 0.5 * timing[DT];
        clk_hz = plusarg("clk_hz", 100e3);
        record_div = plusarg("record_div", 1.0);
        if (record_div < 1.0 || record_div != $floor(record_div))
            $fatal(1, "%m: record_div must be a whole number of one or more");
        tone[AMPLITUDE] = plusarg("tone_amp_g", 0.0);
        tone_hz = plusarg("tone_hz", 1e3);
        if (!$test$plusargs("stop_s="))
            $fatal(1, "%m: +stop_s= is required");
        stop_s = plusarg("stop_s", 0.0);
        if (!$value$plusargs("out=%s", out_path) || out_path == "")
            $fatal(1, "%m: +out= is required");
        if (timing[DT] <= 0.0 || clk_hz <= 0.0 || stop_s <= 0.0)
            $fatal(1, "%m: dt_s, clk_hz and stop_s must be positive");
        omega = 2.0 * 3.14159265358979323846 * tone_hz;
        segment[SLOPE] = 0.0;
        segment[G0] = 0.0;
        segment[T0] = 0.0;
        if ($value$plusargs("stim=%s", stim_path))
            read_stim(stim_path);
    end

    // Stimulus breakpoints
    real stim_t[$], stim_g[$];
    integer stim_next = 0;
    real segment_end = 1e300;

    // Read 'time_s field_g' lines, sorted, with # comments on their own or after the values
    task automatic read_stim(input string path);
        integer channel, line_number, count;
        string line, word;
        real t, g;
        channel = $fopen(path, "r");
        if (channel == 0)
            $fatal(1, "%m: cannot read stim file %s", path);
        line_number = 0;
        while ($fgets(line, channel)) begin
            line_number++;
            if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#")
                continue;
            count = $sscanf(line, "%f %f %s", t, g, word);
            if (count == 3 && word.substr(0, 0) == "#")
                count = 2;
            if (count != 2 || t != t || g != g || t > 1e300 || t < -1e300 || g > 1e300 || g < -1e300)
                $fatal(1, "%m: %s line %0d is not 'time_s field_g'", path, line_number);
            if (stim_t.size() > 0 && t < stim_t[stim_t.size() - 1])
                $fatal(1, "%m: %s line %0d goes back in time", path, line_number);
            stim_t.push_back(t);
            stim_g.push_back(g);
        end
        $fclose(channel);
        if (stim_t.size() == 0)
            $fatal(1, "%m: %s holds no points", path);
        $display("demflux_tb: %0d stimulus points from %s", stim_t.size(), path);

        // hold the first value up to the first point
        segment[G0] = stim_g[0];
        segment_end = stim_t[0];
    endtask

    // Move to the segment that holds t; times never decrease
    task automatic next_segment(input real t);
        while (stim_next + 1 < stim_t.size() && stim_t[stim_next + 1] <= t)
            stim_next++;
        segment[T0] = stim_t[stim_next];
        segment[G0] = stim_g[stim_next];
        if (stim_next + 1 < stim_t.size()) begin
            segment_end = stim_t[stim_next + 1];
            segment[SLOPE] = (stim_g[stim_next + 1] - segment[G0]) / (segment_end - segment[T0]);
        end else begin
            segment_end = 1e300;
            segment[SLOPE] = 0.0;
        end
    endtask

    function automatic bit finite(input real v);
        return v == v && v < 1e300 && v > -1e300;
    endfunction

    // Record: one line per whole CLK period from the first rise at t = 0
    real period_s, period_end;
    integer period_count = 0;

    task automatic close_period();
        real field_mean, vout_mean;
        field_mean = period_sum[FIELD] * timing[DT] / period_s;
        vout_mean = period_sum[VOUT] * timing[DT] / period_s;
        if (!finite(field_mean) || !finite(vout_mean) || !finite(period_sum[PEAK]))
            $fatal(1, "%m: non-finite value in the period ending at %g s", period_end);
        if (period_end <= stop_s + 1e-6 * timing[DT])
            $fdisplay(record, "%.10e %.10e %.10e %.10e", period_end, field_mean, vout_mean, period_sum[PEAK]);
        period_count++;
        period_end = (period_count + 1) * period_s;
        period_sum[FIELD] = 0.0;
        period_sum[VOUT] = 0.0;
        period_sum[PEAK] = 0.0;
    endtask

    // Split a step that reaches the end of the period; each part counts by its length
    task automatic split_step(input real t_start, input real t_stop);
        real part;
        forever begin
            part = ((t_stop < period_end ? t_stop : period_end) - t_start) / timing[DT];
            if (part > 0.0) begin
                period_sum[FIELD] += part * h_ext_g;
                period_sum[VOUT] += part * vout_v;
            end
            if (t_stop < period_end - 1e-6 * timing[DT])
                break;
            t_start = period_end;
            close_period();
            if (t_stop <= t_start + 1e-6 * timing[DT])
                break;
            period_sum[PEAK] = int_v < 0.0 ? -int_v : int_v;
        end
    endtask

    // Steps that reach a period end, a report or a stimulus breakpoint take this slower path
    real report_every, report_at, cut_at;

    task automatic handle_events();
        if (timing[NEXT] < cut_at) begin
            period_sum[FIELD] += h_ext_g;
            period_sum[VOUT] += vout_v;
        end else begin
            split_step(timing[NEXT] - timing[DT], timing[NEXT]);
            cut_at = period_end - 1e-6 * timing[DT];
        end
        if (timing[NEXT] >= report_at) begin
            $display("demflux_tb: t = %g s, %0d periods, vout %.6f V", timing[NEXT], period_count, vout_v);
            report_at += report_every;
        end
        if (timing[NEXT] + timing[HALF] >= segment_end)
            next_segment(timing[NEXT] + timing[HALF]);
        segment[BASE] = segment[G0] + segment[SLOPE] * (timing[NEXT] + timing[HALF] - segment[T0]);
        timing[EVENT] = cut_at < report_at ? cut_at : report_at;
        if (segment_end - timing[HALF] < timing[EVENT])
            timing[EVENT] = segment_end - timing[HALF];
    endtask

    // Step the channel
    integer step_count;

    initial begin
        #1;
        record = $fopen(out_path, "w");
        if (record == 0)
            $fatal(1, "%m: cannot write %s", out_path);
        $fdisplay(record, "# t_end_s field_mean_g vout_mean_v int_peak_v");

        // record_div slots per CLK period, one line each
        period_s = 1.0 / (clk_hz * record_div);
        period_end = period_s;
        period_sum[FIELD] = 0.0;
        period_sum[VOUT] = 0.0;
        period_sum[PEAK] = 0.0;
        // Cover stop_s with whole steps; no period that ends after it is written
        step_count = $rtoi($ceil(stop_s / timing[DT] - 1e-6));
        report_every = stop_s / 10.0;
        report_at = report_every * (1.0 - 1e-9);
        cut_at = period_end - 1e-6 * timing[DT];
        $display("demflux_tb: %0d steps of %g s to %g s", step_count, timing[DT], stop_s);

        // Turn the tone's phasor by one step each step, because $sin costs a VPI call
        tone[SIN] = $sin(omega * timing[HALF]);
        tone[COS] = $cos(omega * timing[HALF]);
        tone[TURN_SIN] = $sin(omega * timing[DT]);
        tone[TURN_COS] = $cos(omega * timing[DT]);

        // Set the first step; the mid-step field serves the whole step
        if (segment_end <= timing[HALF])
            next_segment(timing[HALF]);
        segment[BASE] = segment[G0] + segment[SLOPE] * (timing[HALF] - segment[T0]);
        timing[EVENT] = cut_at < report_at ? cut_at : report_at;
        if (segment_end - timing[HALF] < timing[EVENT])
            timing[EVENT] = segment_end - timing[HALF];
        h_ext_g = segment[BASE] + tone[AMPLITUDE] * tone[SIN];
        t_s = 0.0;
        timing[STEP] = 0.0;

        // Let the step settle, record it, then advance the states and the inputs together
        repeat (step_count) begin
            #1 tick = 0;
            timing[STEP] += 1.0;
            timing[NEXT] = timing[STEP] * timing[DT];
            if (int_v > period_sum[PEAK])
                period_sum[PEAK] = int_v;
            else if (-int_v > period_sum[PEAK])
                period_sum[PEAK] = -int_v;
            if (timing[NEXT] < timing[EVENT]) begin
                period_sum[FIELD] += h_ext_g;
                period_sum[VOUT] += vout_v;
                if (segment[SLOPE] != 0.0)
                    segment[BASE] = segment[G0] + segment[SLOPE] * (timing[NEXT] + timing[HALF] - segment[T0]);
            end else begin
                handle_events();
            end

            if (tone[AMPLITUDE] != 0.0) begin
                tone[TURNED] = tone[SIN] * tone[TURN_COS] + tone[COS] * tone[TURN_SIN];
                tone[COS] = tone[COS] * tone[TURN_COS] - tone[SIN] * tone[TURN_SIN];
                tone[SIN] = tone[TURNED];
                h_ext_g <= segment[BASE] + tone[AMPLITUDE] * tone[SIN];
            end else begin
                h_ext_g <= segment[BASE];
            end
            t_s <= timing[NEXT];
            tick = 1;
        end

        $fdisplay(record, "# done");
        $fclose(record);
        $display("demflux_tb: done at %g s, strap current %.6e A, integrator %.6f V", stop_s, strap_a, int_v);
        $finish;
    end
endmodule
