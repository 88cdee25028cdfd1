// Strap and sense resistor

module strap (
    input  logic tick,
    input  real  in_v,       // driver output
    output real  i_a,        // at the start of the step
    output real  sense_v     // across Rsense
);
    `include "plusarg.svh"

    real strap_r, strap_l, rsense, dt_s;

    // per-step values in array words, which Icarus reads without a VPI call
    localparam int DECAY = 0, CHARGE = 1, STATE = 2;
    real k[3];

    initial begin
        strap_r = plusarg("strap_r", 10.0);
        strap_l = plusarg("strap_l", 20e-9);
        rsense = plusarg("rsense", 250.0);
        dt_s = plusarg("dt_s", 25e-9);
        if (strap_r + rsense <= 0.0 || strap_l < 0.0 || dt_s <= 0.0)
            $fatal(1, "%m: strap_r + rsense and dt_s must be positive, strap_l not negative");

        // L/R is some 300 times shorter than a step at tt. The exponential stays exact there
        // and leaves the resistive current, where a forward step would blow up.
        k[DECAY] = strap_l > 0.0 ? $exp(-dt_s * (strap_r + rsense) / strap_l) : 0.0;
        k[CHARGE] = (1.0 - k[DECAY]) / (strap_r + rsense);
        k[STATE] = 0.0;
        i_a = 0.0;
    end

    // L dI/dt = V - (strap_r + rsense) I
    always @(posedge tick) begin
        k[STATE] = k[STATE] * k[DECAY] + in_v * k[CHARGE];
        i_a <= k[STATE];
    end

    assign sense_v = rsense * i_a;
endmodule
