// Bridge amplifier

module bridge_amp (
    input  logic tick,
    input  real  in_v,
    output real  out_v       // at the start of the step
);
    `include "plusarg.svh"

    real gain, pole_hz, offset_v, swing_v, dt_s;
    real decay, charge;

    initial begin
        gain = plusarg("amp_gain", 50.0);
        pole_hz = plusarg("amp_pole_hz", 580e3);
        offset_v = plusarg("amp_offset_v", 0.0);
        swing_v = plusarg("amp_swing_v", 1.4);
        dt_s = plusarg("dt_s", 25e-9);
        if (pole_hz <= 0.0 || swing_v <= 0.0 || dt_s <= 0.0)
            $fatal(1, "%m: amp_pole_hz, amp_swing_v and dt_s must be positive");

        // exact first-order step for an input held over it
        decay = $exp(-2.0 * 3.14159265358979323846 * pole_hz * dt_s);
        charge = gain * (1.0 - decay);
        out_v = 0.0;
    end

    // gain and one pole, then the output swing
    real next;
    always @(posedge tick) begin
        next = out_v * decay + (in_v + offset_v) * charge;
        out_v <= next > swing_v ? swing_v : (next < -swing_v ? -swing_v : next);
    end
endmodule
