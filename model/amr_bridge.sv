// AMR bridge

module amr_bridge (
    input  real h_ext_g,
    input  real strap_a,
    output real v_out
);
    `include "plusarg.svh"

    real temp_c, vexc, r0, mr_ratio, mr_tc, hk, gauss_per_amp, offset_v, offset_ratio;
    real dr, v_full, v_offset;

    initial begin
        temp_c = plusarg("temp_c", 27.0);
        vexc = plusarg("vexc", 3.3);
        r0 = plusarg("r0", 1e3);
        mr_ratio = plusarg("mr_ratio", 0.025);
        mr_tc = plusarg("mr_tc", -0.003);
        hk = plusarg("hk", 25.0);
        gauss_per_amp = plusarg("gauss_per_amp", 1e3);
        offset_v = plusarg("bridge_offset_v", 0.0);
        offset_ratio = plusarg("bridge_offset_ratio", 0.0);
        if (r0 <= 0.0 || hk <= 0.0 || mr_ratio < 0.0 || mr_ratio >= 1.0)
            $fatal(1, "%m: r0 and hk must be positive and mr_ratio in [0, 1)");

        // Strips R0 - dR sin^2(theta +- 45 deg) give r_a,b = R0 - dR (1 +- sin 2theta) / 2, so
        // (r_b - r_a) / (r_a + r_b) = dR sin 2theta / (2 R0 - dR)
        dr = r0 * mr_ratio * (1.0 + mr_tc * (temp_c - 27.0));
        v_full = vexc * dr / (2.0 * r0 - dr);
        v_offset = offset_v + offset_ratio * vexc;

        // Start from the output at zero field and zero strap current, which both hold at time
        // zero; the block below wakes only when one of them moves
        v_out = v_offset;
    end

    // angle from the field seen by the strips
    real sin_t;
    always @(h_ext_g, strap_a) begin
        sin_t = (h_ext_g - gauss_per_amp * strap_a) / hk;
        if (sin_t > 1.0)
            sin_t = 1.0;
        else if (sin_t < -1.0)
            sin_t = -1.0;
        v_out = v_full * 2.0 * sin_t * (1.0 - sin_t * sin_t) ** 0.5 + v_offset;
    end
endmodule
