// Loop filter

module loop_filter (
    input  logic tick,
    input  real  in_v,       // mean chopped input over the step
    input  real  on,         // share of the step in which the input switches conduct
    output real  out_v       // about VMID, at the start of the step
);
    `include "plusarg.svh"

    real rc_s, gain, dt_s, tau, z;

    // per-step values in array words, which Icarus reads without a VPI call
    localparam int DECAY = 0, CHARGE = 1, OFFSET = 2, SWING = 3, STATE = 4;
    real k[5];

    initial begin
        rc_s = plusarg("int_rc_s", 5.7e-6);
        gain = plusarg("int_gain", 1e4);
        k[OFFSET] = plusarg("int_offset_v", 0.0);
        k[SWING] = plusarg("int_swing_v", 1.4);
        dt_s = plusarg("dt_s", 25e-9);
        if (rc_s <= 0.0 || gain <= 0.0 || k[SWING] <= 0.0 || dt_s <= 0.0)
            $fatal(1, "%m: int_rc_s, int_gain, int_swing_v and dt_s must be positive");

        // Vout(s) = A0 Vin(s) / (1 + s RC (1 + A0)), exact for an input held over the step
        tau = rc_s * (1.0 + gain);
        k[DECAY] = $exp(-dt_s / tau);
        k[CHARGE] = gain * (1.0 - k[DECAY]);
        k[STATE] = 0.0;
        out_v = 0.0;
    end

    // While the switches are open no current flows, so the state holds. A step cut by a gap
    // integrates over its conducting share alone. The clamp acts on the state itself, so
    // nothing winds up beyond it.
    always @(posedge tick) begin
        if (on == 1.0) begin
            k[STATE] = k[STATE] * k[DECAY] + (in_v + k[OFFSET]) * k[CHARGE];
        end else if (on > 0.0) begin
            z = on * dt_s / tau;
            k[STATE] = k[STATE] * $exp(-z) + gain * (in_v / on + k[OFFSET]) * (1.0 - $exp(-z));
        end
        if (k[STATE] > k[SWING])
            k[STATE] = k[SWING];
        else if (k[STATE] < -k[SWING])
            k[STATE] = -k[SWING];
        out_v <= k[STATE];
    end
endmodule
