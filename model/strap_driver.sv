// Strap driver

module strap_driver (
    input  real in_v,        // IN - VMID
    output real out_v        // output voltage difference
);
    `include "plusarg.svh"

    real gm, c2, c3, imax, rload;

    initial begin
        gm = plusarg("drv_gm", 6.15e-3);
        c2 = plusarg("drv_c2", 0.0);
        c3 = plusarg("drv_c3", 0.0);
        imax = plusarg("drv_imax_a", 4.3e-3);
        rload = plusarg("drv_rload", 260.0);
        if (imax <= 0.0 || rload <= 0.0)
            $fatal(1, "%m: drv_imax_a and drv_rload must be positive");
    end

    // current into the bench load, then its voltage
    real current;
    always @(in_v) begin
        current = gm * in_v * (1.0 + in_v * (c2 + c3 * in_v));
        if (current > imax)
            current = imax;
        else if (current < -imax)
            current = -imax;
        out_v = rload * current;
    end
endmodule
