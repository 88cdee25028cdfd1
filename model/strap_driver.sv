// Strap driver

module strap_driver (
    input  real in_v,        // IN - VMID
    output real out_v        // output voltage difference
);
    `include "plusarg.svh"

    // per-step values in array words, which Icarus reads without a VPI call
    localparam int GM = 0, C2 = 1, C3 = 2, IMAX = 3, RLOAD = 4, X = 5, CURRENT = 6;
    real k[7];

    initial begin
        k[GM] = plusarg("drv_gm", 6.15e-3);
        k[C2] = plusarg("drv_c2", 0.0);
        k[C3] = plusarg("drv_c3", 0.0);
        k[IMAX] = plusarg("drv_imax_a", 4.3e-3);
        k[RLOAD] = plusarg("drv_rload", 260.0);
        if (k[IMAX] <= 0.0 || k[RLOAD] <= 0.0)
            $fatal(1, "%m: drv_imax_a and drv_rload must be positive");
    end

    // Find the current into the bench load, then its voltage
    always @(in_v) begin
        k[X] = in_v;
        k[CURRENT] = k[GM] * k[X] * (1.0 + k[X] * (k[C2] + k[C3] * k[X]));
        if (k[CURRENT] > k[IMAX])
            k[CURRENT] = k[IMAX];
        else if (k[CURRENT] < -k[IMAX])
            k[CURRENT] = -k[IMAX];
        out_v = k[RLOAD] * k[CURRENT];
    end
endmodule
