// Bridge amplifier

module bridge_amp (
    input  logic tick,
    input  real  in_v,
    output real  out_v       // at the start of the step
);
    `include "plusarg.svh"

    real gain, pole_hz, dt_s;

    // per-step values in array words, which Icarus reads without a VPI call
    localparam int DECAY = 0, CHARGE = 1, OFFSET = 2, SWING = 3, STATE = 4;
    real k[5];

    initial begin
        gain = plusarg("amp_gain", 50.0);
        pole_hz = plusarg("amp_pole_hz", 580e3);
        k[OFFSET] = plusarg("amp_offset_v", 0.0);
        k[SWING] = plusarg("amp_swing_v", 1.4);
        dt_s = plusarg("dt_s", 25e-9);
        if (pole_hz <= 0.0 || k[SWING] <= 0.0 || dt_s <= 0.0)
            $fatal(1, "%m: amp_pole_hz, amp_swing_v and dt_s must be positive");

        // Set the exact first-order step for an input held over it
        k[DECAY] = $exp(-2.0 * 3.14159265358979323846 * pole_hz * dt_s);
        k[CHARGE] = gain * (1.0 - k[DECAY]);
        k[STATE] = 0.0;
        out_v = 0.0;
    end

    // Apply the gain and the pole, then the output swing
    always @(posedge tick) begin
        k[STATE] = k[STATE] * k[DECAY] + (in_v + k[OFFSET]) * k[CHARGE];
        if (k[STATE] > k[SWING])
            k[STATE] = k[SWING];
        else if (k[STATE] < -k[SWING])
            k[STATE] = -k[SWING];
        out_v <= k[STATE];
    end
endmodule
