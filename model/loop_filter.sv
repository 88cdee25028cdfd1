// Loop filter

module loop_filter (
    input  logic tick,
    input  real  in_v,       // mean chopped input over the step
    input  real  on,         // share of the step in which the input switches conduct
    output real  out_v       // about VMID, at the start of the step
);
    `include "plusarg.svh"

    real rc_s, gain, offset_v, swing_v, dt_s;
    real tau, decay, charge;

    initial begin
        rc_s = plusarg("int_rc_s", 5.7e-6);
        gain = plusarg("int_gain", 1e4);
        offset_v = plusarg("int_offset_v", 0.0);
        swing_v = plusarg("int_swing_v", 1.4);
        dt_s = plusarg("dt_s", 25e-9);
        if (rc_s <= 0.0 || gain <= 0.0 || swing_v <= 0.0 || dt_s <= 0.0)
            $fatal(1, "%m: int_rc_s, int_gain, int_swing_v and dt_s must be positive");

        // Vout(s) = A0 Vin(s) / (1 + s RC (1 + A0)), exact for an input held over the step
        tau = rc_s * (1.0 + gain);
        decay = $exp(-dt_s / tau);
        charge = gain * (1.0 - decay);
        out_v = 0.0;
    end

    // While the switches are open no current flows, so the state holds. A step cut by a gap
    // integrates over its conducting share alone. The clamp acts on the state itself, so
    // nothing winds up beyond it.
    real next, z;
    always @(posedge tick) begin
        if (on == 1.0) begin
            next = out_v * decay + (in_v + offset_v) * charge;
        end else if (on > 0.0) begin
            z = on * dt_s / tau;
            next = out_v * $exp(-z) + gain * (in_v / on + offset_v) * (1.0 - $exp(-z));
        end else begin
            next = out_v;
        end
        out_v <= next > swing_v ? swing_v : (next < -swing_v ? -swing_v : next);
    end
endmodule
