// Chopper

module chopper #(
    parameter bit HOLD = 0   // 1: the output holds through a gap; 0: it opens
) (
    input  real phase1,      // shares of the step, from clockgen
    input  real gap1,
    input  real phase2,
    input  real gap2,
    input  real in_v,
    output real out_v,       // mean over the step
    output real on           // share of the step in which it conducts
);
    // +1 in phase 1 and -1 in phase 2. A held gap repeats the phase before it with the step's
    // own input rather than the input when the gap began, which differs by at most one step.
    assign out_v = (HOLD ? phase1 + gap1 - phase2 - gap2 : phase1 - phase2) * in_v;
    assign on = HOLD ? 1.0 : phase1 + phase2;
endmodule
