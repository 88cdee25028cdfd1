// Demflux channel testbench

module demflux_tb;
    `include "plusarg.svh"

    logic tick = 0;
    real t_s = 0.0;
    real h_ext_g = 0.0;
    real vout_v, strap_a, int_v;

    demflux channel (.tick, .t_s, .h_ext_g, .vout_v, .strap_a, .int_v);

    real dt_s, stop_s, clk_hz, tone_amp_g, tone_hz, omega;
    string stim_path, out_path;
    integer record;

    initial begin
        dt_s = plusarg("dt_s", 25e-9);
        clk_hz = plusarg("clk_hz", 100e3);
        tone_amp_g = plusarg("tone_amp_g", 0.0);
        tone_hz = plusarg("tone_hz", 1e3);
        if (!$test$plusargs("stop_s="))
            $fatal(1, "%m: +stop_s= is required");
        stop_s = plusarg("stop_s", 0.0);
        if (!$value$plusargs("out=%s", out_path) || out_path == "")
            $fatal(1, "%m: +out= is required");
        if (dt_s <= 0.0 || clk_hz <= 0.0 || stop_s <= 0.0)
            $fatal(1, "%m: dt_s, clk_hz and stop_s must be positive");
        omega = 2.0 * 3.14159265358979323846 * tone_hz;
        if ($value$plusargs("stim=%s", stim_path))
            read_stim(stim_path);
    end

    // Stimulus: breakpoints and the segment in use
    real stim_t[$], stim_g[$];
    integer stim_next = 0;
    real segment_t0 = 0.0, segment_g0 = 0.0, segment_slope = 0.0, segment_end = 1e300;

    // Read 'time_s field_g' lines, sorted, with # comments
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
        segment_g0 = stim_g[0];
        segment_end = stim_t[0];
    endtask

    // Move to the segment that holds t; times never decrease
    task automatic next_segment(input real t);
        while (stim_next + 1 < stim_t.size() && stim_t[stim_next + 1] <= t)
            stim_next++;
        segment_t0 = stim_t[stim_next];
        segment_g0 = stim_g[stim_next];
        if (stim_next + 1 < stim_t.size()) begin
            segment_end = stim_t[stim_next + 1];
            segment_slope = (stim_g[stim_next + 1] - segment_g0) / (segment_end - segment_t0);
        end else begin
            segment_end = 1e300;
            segment_slope = 0.0;
        end
    endtask

    function automatic bit finite(input real v);
        return v == v && v < 1e300 && v > -1e300;
    endfunction

    // Record: one line per whole CLK period from the first rise at t = 0.
    // Sums are in steps, and a step cut by a period end counts by its parts.
    real period_s, period_end, field_sum, vout_sum, peak;
    integer period_count = 0;

    task automatic close_period();
        real field_mean, vout_mean;
        field_mean = field_sum * dt_s / period_s;
        vout_mean = vout_sum * dt_s / period_s;
        if (!finite(field_mean) || !finite(vout_mean) || !finite(peak))
            $fatal(1, "%m: non-finite value in the period ending at %g s", period_end);
        $fdisplay(record, "%.10e %.10e %.10e %.10e", period_end, field_mean, vout_mean, peak);
        period_count++;
        period_end = (period_count + 1) * period_s;
        field_sum = 0.0;
        vout_sum = 0.0;
        peak = 0.0;
    endtask

    // Split a step that reaches the end of the period
    task automatic split_step(input real t_start, input real t_stop);
        real part;
        forever begin
            part = ((t_stop < period_end ? t_stop : period_end) - t_start) / dt_s;
            if (part > 0.0) begin
                field_sum += part * h_ext_g;
                vout_sum += part * vout_v;
            end
            if (t_stop < period_end - 1e-6 * dt_s)
                break;
            t_start = period_end;
            close_period();
            if (t_stop <= t_start + 1e-6 * dt_s)
                break;
            peak = int_v < 0.0 ? -int_v : int_v;
        end
    endtask

    // Step the channel
    real step, t_next, half_step, field_base;
    real tone_sin, tone_cos, turn_sin, turn_cos, turned_sin;
    real report_every, report_at, cut_at, event_at;
    integer step_count;

    // Steps that reach a period end, a report or a stimulus breakpoint take this slower path
    task automatic handle_events();
        if (t_next < cut_at) begin
            field_sum += h_ext_g;
            vout_sum += vout_v;
        end else begin
            split_step(t_next - dt_s, t_next);
            cut_at = period_end - 1e-6 * dt_s;
        end
        if (t_next >= report_at) begin
            $display("demflux_tb: t = %g s, %0d periods, vout %.6f V", t_next, period_count, vout_v);
            report_at += report_every;
        end
        if (t_next + half_step >= segment_end)
            next_segment(t_next + half_step);
        field_base = segment_g0 + segment_slope * (t_next + half_step - segment_t0);
        event_at = cut_at < report_at ? cut_at : report_at;
        if (segment_end - half_step < event_at)
            event_at = segment_end - half_step;
    endtask

    initial begin
        #1;
        record = $fopen(out_path, "w");
        if (record == 0)
            $fatal(1, "%m: cannot write %s", out_path);
        $fdisplay(record, "# t_end_s field_mean_g vout_mean_v int_peak_v");

        period_s = 1.0 / clk_hz;
        period_end = period_s;
        field_sum = 0.0;
        vout_sum = 0.0;
        peak = 0.0;
        half_step = 0.5 * dt_s;
        step_count = $rtoi(stop_s / dt_s + 1e-6);
        report_every = stop_s / 10.0;
        report_at = report_every * (1.0 - 1e-9);
        cut_at = period_end - 1e-6 * dt_s;
        $display("demflux_tb: %0d steps of %g s to %g s", step_count, dt_s, stop_s);

        // Turn the tone's phasor by one step each step, because $sin costs a VPI call
        tone_sin = $sin(omega * half_step);
        tone_cos = $cos(omega * half_step);
        turn_sin = $sin(omega * dt_s);
        turn_cos = $cos(omega * dt_s);

        // Set the first step; the mid-step field serves the whole step
        if (segment_end <= half_step)
            next_segment(half_step);
        field_base = segment_g0 + segment_slope * (half_step - segment_t0);
        event_at = cut_at < report_at ? cut_at : report_at;
        if (segment_end - half_step < event_at)
            event_at = segment_end - half_step;
        h_ext_g = field_base + tone_amp_g * tone_sin;
        t_s = 0.0;
        step = 0.0;

        // Let the step settle, record it, then advance the states and the inputs together
        repeat (step_count) begin
            #1 tick = 0;
            step += 1.0;
            t_next = step * dt_s;
            if (int_v > peak)
                peak = int_v;
            else if (-int_v > peak)
                peak = -int_v;
            if (t_next < event_at) begin
                field_sum += h_ext_g;
                vout_sum += vout_v;
                if (segment_slope != 0.0)
                    field_base = segment_g0 + segment_slope * (t_next + half_step - segment_t0);
            end else begin
                handle_events();
            end

            if (tone_amp_g != 0.0) begin
                turned_sin = tone_sin * turn_cos + tone_cos * turn_sin;
                tone_cos = tone_cos * turn_cos - tone_sin * turn_sin;
                tone_sin = turned_sin;
                h_ext_g <= field_base + tone_amp_g * tone_sin;
            end else begin
                h_ext_g <= field_base;
            end
            t_s <= t_next;
            tick = 1;
        end

        $fdisplay(record, "# done");
        $fclose(record);
        $display("demflux_tb: done at %g s, strap current %.6e A, integrator %.6f V", stop_s, strap_a, int_v);
        $finish;
    end
endmodule
