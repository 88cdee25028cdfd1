// AMR bridge with offset and set/reset straps

`include "constants.vams"
`include "disciplines.vams"

module amr_bridge(EXCP, EXCN, OUTP, OUTN, SP, SN, HEXT, SRP, SRN);
    inout EXCP, EXCN, OUTP, OUTN, SP, SN, SRP, SRN;
    input HEXT;
    electrical EXCP, EXCN, OUTP, OUTN, SP, SN, HEXT, SRP, SRN;
    electrical outp_i, outn_i, dev;

    // strip and permalloy
    parameter real r0 = 1e3 from (0:inf);
    parameter real mr_ratio = 0.025 from [0:1);
    parameter real mr_tc = -0.003;
    parameter real hk = 25.0 from (0:inf);

    // strap: field per ampere, series R and L
    parameter real strap_gauss_per_amp = 1e3 from (0:inf);
    parameter real r_strap = 10.0 from (0:inf);
    parameter real l_strap = 20e-9 from [0:inf);

    // offset: fixed volts plus a ratio of the excitation
    parameter real voff = 0.0;
    parameter real voff_ratio = 0.0;

    // set/reset strap and magnetization
    parameter real r_sr = 2.5 from (0:inf);
    parameter real l_sr = 10e-9 from [0:inf);
    parameter real tau_m = 100e-9 from (0:inf);
    parameter real i_flip = 0.4 from (0:inf);
    parameter real m0 = 1.0 from [-1:1] exclude (-1:1);
    parameter real m_asym = 0.0 from (-1:1);

    parameter integer noise_on = 1 from [0:1];

    (* desc = "magnetization", units = "" *) real mag;
    (* desc = "field response factor", units = "" *) real m_gain;
    (* desc = "set/reset strap current", units = "A" *) real i_sr;

    real h_seen, sin_t, cos_t, response, dr, r_a, r_b, v_exc, v_off;

    branch (EXCP, outp_i) top_p;
    branch (outp_i, EXCN) bot_p;
    branch (EXCP, outn_i) top_n;
    branch (outn_i, EXCN) bot_n;
    branch (SP, SN) strap_rl;
    branch (SRP, SRN) sr_rl;

    analog begin
        // magnetization
        // The state is m0 plus the deviation held on node dev, because m = 0 also solves the
        // law at zero current: an operating point or a start from zero then lands on m = m0.
        // The drive is scaled by 2/(3 sqrt 3), the depth of m - m^3, so that a steady current
        // flips the state exactly at i_flip.
        i_sr = I(sr_rl);
        mag = m0 + V(dev);
        I(dev) <+ tau_m * ddt(V(dev)) - (mag - mag * mag * mag) - 2.0 / (3.0 * sqrt(3.0)) * i_sr / i_flip;

        // response factor, |m| raised by m_asym in the set state only
        m_gain = mag * (1.0 + m_asym * (1.0 + mag) / 2.0);

        // field seen by the strips, sin 2 theta scaled by the magnetization
        h_seen = V(HEXT) - strap_gauss_per_amp * I(strap_rl);
        sin_t = min(max(h_seen / hk, -1.0), 1.0);
        cos_t = sqrt(max(1.0 - sin_t * sin_t, 1e-12));
        response = 2.0 * sin_t * cos_t * m_gain;

        // strips R0 - dR sin^2(theta +- 45 deg)
        dr = r0 * mr_ratio * (1.0 + mr_tc * ($temperature - `P_CELSIUS0 - 27.0));
        r_a = r0 - dr * (1.0 + response) / 2.0;
        r_b = r0 - dr * (1.0 - response) / 2.0;

        I(top_p) <+ V(top_p) / r_a;
        I(bot_p) <+ V(bot_p) / r_b;
        I(top_n) <+ V(top_n) / r_b;
        I(bot_n) <+ V(bot_n) / r_a;

        I(top_p) <+ white_noise(noise_on * 4.0 * `P_K * $temperature / r_a, "strip");
        I(bot_p) <+ white_noise(noise_on * 4.0 * `P_K * $temperature / r_b, "strip");
        I(top_n) <+ white_noise(noise_on * 4.0 * `P_K * $temperature / r_b, "strip");
        I(bot_n) <+ white_noise(noise_on * 4.0 * `P_K * $temperature / r_a, "strip");

        // offset split across the two outputs
        v_exc = V(EXCP, EXCN);
        v_off = voff + voff_ratio * v_exc;
        V(OUTP, outp_i) <+ 0.5 * v_off;
        V(OUTN, outn_i) <+ -0.5 * v_off;

        // straps
        V(strap_rl) <+ r_strap * I(strap_rl) + l_strap * ddt(I(strap_rl));
        V(sr_rl) <+ r_sr * I(sr_rl) + l_sr * ddt(I(sr_rl));
    end
endmodule
