// Clock phases

module clockgen (
    input  real t_s,         // start of the step
    output real phase1,      // share of the step in each phase and in the gap after it
    output real gap1,
    output real phase2,
    output real gap2
);
    `include "plusarg.svh"

    real clk_hz, duty, gap_s, dt_s;
    real period, high;
    real recompute_at[1];    // an array word, which Icarus reads without a VPI call

    initial begin
        clk_hz = plusarg("clk_hz", 100e3);
        duty = plusarg("duty", 0.5);
        gap_s = plusarg("gap_s", 10e-9);
        dt_s = plusarg("dt_s", 25e-9);
        if (clk_hz <= 0.0 || duty <= 0.0 || duty >= 1.0 || gap_s < 0.0 || dt_s <= 0.0)
            $fatal(1, "%m: clk_hz and dt_s must be positive, duty in (0, 1), gap_s not negative");
        period = 1.0 / clk_hz;
        high = duty * period;
        if (gap_s >= high || gap_s >= period - high)
            $fatal(1, "%m: gap_s leaves no phase");
        set_phases(0.0);
    end

    // Time spent in [start, stop) of every clock period, from 0 to t
    function automatic real time_in(input real t, input real start, input real stop);
        real cycles, into;
        cycles = $floor(t / period);
        into = t - cycles * period - start;
        if (into < 0.0) into = 0.0;
        if (into > stop - start) into = stop - start;
        return cycles * (stop - start) + into;
    endfunction

    // Share of the step [t, t + dt_s) in [start, stop) of the period, rounding residue removed
    function automatic real share(input real t, input real start, input real stop);
        real part;
        part = (time_in(t + dt_s, start, stop) - time_in(t, start, stop)) / dt_s;
        return part < 1e-9 ? 0.0 : (part > 1.0 - 1e-9 ? 1.0 : part);
    endfunction

    // CLK rises at whole periods and falls at duty. Phase 1 runs from rise + gap to fall and
    // phase 2 from fall + gap to the next rise.
    task automatic set_phases(input real t);
        real position, next_edge;
        phase1 = share(t, gap_s, high);
        gap1 = share(t, high, high + gap_s);
        phase2 = share(t, high + gap_s, period);
        gap2 = 1.0 - phase1 - gap1 - phase2;

        // Shares stay put until a step reaches the next edge, so skip the steps before it
        position = t - $floor(t / period) * period;
        if (phase1 != 1.0 && phase2 != 1.0 && gap1 != 1.0 && gap2 != 1.0)
            next_edge = t + dt_s;
        else if (position < gap_s)
            next_edge = t - position + gap_s;
        else if (position < high)
            next_edge = t - position + high;
        else if (position < high + gap_s)
            next_edge = t - position + high + gap_s;
        else
            next_edge = t - position + period;
        recompute_at[0] = next_edge - dt_s * (1.0 + 1e-9);
    endtask

    always @(t_s)
        if (t_s >= recompute_at[0])
            set_phases(t_s);
endmodule
