// AMR bridge

module amr_bridge (
    input  real h_ext_g,
    input  real strap_a,
    output real v_out
);
    `include "plusarg.svh"

    real temp_c, vexc, r0, mr_ratio, mr_tc, offset_v, offset_ratio, dr;

    // Values read every step sit in an array, because Icarus reads an array word directly but
    // a plain real through VPI, at several times the cost
    localparam int GAUSS_PER_AMP = 0, HK = 1, V_FULL = 2, V_OFFSET = 3, SIN_T = 4;
    real k[5];

    initial begin
        temp_c = plusarg("temp_c", 27.0);
        vexc = plusarg("vexc", 3.3);
        r0 = plusarg("r0", 1e3);
        mr_ratio = plusarg("mr_ratio", 0.025);
        mr_tc = plusarg("mr_tc", -0.003);
        k[HK] = plusarg("hk", 25.0);
        k[GAUSS_PER_AMP] = plusarg("gauss_per_amp", 1e3);
        offset_v = plusarg("bridge_offset_v", 0.0);
        offset_ratio = plusarg("bridge_offset_ratio", 0.0);
        if (r0 <= 0.0 || k[HK] <= 0.0 || mr_ratio < 0.0 || mr_ratio >= 1.0)
            $fatal(1, "%m: r0 and hk must be positive and mr_ratio in [0, 1)");

        // Strips R0 - dR sin^2(theta +- 45 deg) give r_a,b = R0 - dR (1 +- sin 2theta) / 2, so
        // (r_b - r_a) / (r_a + r_b) = dR sin 2theta / (2 R0 - dR)
        dr = r0 * mr_ratio * (1.0 + mr_tc * (temp_c - 27.0));
        k[V_FULL] = vexc * dr / (2.0 * r0 - dr);
        k[V_OFFSET] = offset_v + offset_ratio * vexc;

        // Start from the output at zero field and zero strap current, which both hold at time
        // zero; the block below wakes only when one of them moves
        v_out = k[V_OFFSET];
    end

    // Turn the field seen by the strips into the bridge output
    always @(h_ext_g, strap_a) begin
        k[SIN_T] = (h_ext_g - k[GAUSS_PER_AMP] * strap_a) / k[HK];
        if (k[SIN_T] > 1.0)
            k[SIN_T] = 1.0;
        else if (k[SIN_T] < -1.0)
            k[SIN_T] = -1.0;
        v_out = k[V_FULL] * 2.0 * k[SIN_T] * (1.0 - k[SIN_T] * k[SIN_T]) ** 0.5 + k[V_OFFSET];
    end
endmodule
