// Strap driver

module strap_driver (
    input  real in_v,        // IN - VMID
    output real out_v        // output voltage difference
);
    `include "plusarg.svh"

    // per-step values in array words, which Icarus reads without a VPI call
    localparam int GM = 0, C2 = 1, C3 = 2, IMAX = 3, ISINK = 4, RLOAD = 5, X = 6, CURRENT = 7,
        X_LOW = 8, X_HIGH = 9;
    real k[10];
    real root, discriminant;

    initial begin
        k[GM] = plusarg("drv_gm", 6.15e-3);
        k[C2] = plusarg("drv_c2", 0.0);
        k[C3] = plusarg("drv_c3", 0.0);
        k[IMAX] = plusarg("drv_imax_a", 4.3e-3);
        k[ISINK] = plusarg("drv_isink_a", k[IMAX]);
        k[RLOAD] = plusarg("drv_rload", 260.0);
        if (k[GM] <= 0.0 || k[IMAX] <= 0.0 || k[ISINK] <= 0.0 || k[RLOAD] <= 0.0)
            $fatal(1, "%m: drv_gm, drv_imax_a, drv_isink_a and drv_rload must be positive");

        // Hold the input inside the span where 1 + 2 c2 x + 3 c3 x^2 stays positive, so a
        // strongly bent polynomial flattens at its turning point instead of folding back.
        k[X_LOW] = -1e300;
        k[X_HIGH] = 1e300;
        if (k[C3] != 0.0) begin
            discriminant = 4.0 * k[C2] * k[C2] - 12.0 * k[C3];
            if (discriminant >= 0.0) begin
                root = (-2.0 * k[C2] - $sqrt(discriminant)) / (6.0 * k[C3]);
                limit_span(root);
                root = (-2.0 * k[C2] + $sqrt(discriminant)) / (6.0 * k[C3]);
                limit_span(root);
            end
        end else if (k[C2] != 0.0) begin
            limit_span(-1.0 / (2.0 * k[C2]));
        end
    end

    task automatic limit_span(input real turning);
        if (turning > 0.0 && turning < k[X_HIGH])
            k[X_HIGH] = turning;
        if (turning < 0.0 && turning > k[X_LOW])
            k[X_LOW] = turning;
    endtask

    // Find the current into the bench load, then its voltage
    always @(in_v) begin
        k[X] = in_v > k[X_HIGH] ? k[X_HIGH] : (in_v < k[X_LOW] ? k[X_LOW] : in_v);
        k[CURRENT] = k[GM] * k[X] * (1.0 + k[X] * (k[C2] + k[C3] * k[X]));
        if (k[CURRENT] > k[IMAX])
            k[CURRENT] = k[IMAX];
        else if (k[CURRENT] < -k[ISINK])
            k[CURRENT] = -k[ISINK];
        out_v = k[RLOAD] * k[CURRENT];
    end
endmodule
