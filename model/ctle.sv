// =============================================================================
// ctle.sv    two-stage CTLE in the COM form at one code
// =============================================================================
`timescale 1ns / 1ps

module ctle;
    import model_params::*;

    localparam real TWO_PI = 6.283185307179586;

    // Stage 1: K (g + s/wz) / ((1 + s/wp1)(1 + s/wp2))
    //        = C (s + g wz) / ((s + wp1)(s + wp2)),  C = K wp1 wp2 / wz
    // Stage 2: (g2 + s/wlf) / (1 + s/wlf) = 1 + (g2 - 1) wlf / (s + wlf)
    function automatic void filter(input int code, input real step, input real sample [],
                                   input real mean [], output real response []);
        real g, g2, wz, wp1, wp2, wlf, scale;
        real pole [], zero_imag [], residue [], stage1 [], stage1_mean [];
        if (code < 0 || code >= CODES) $fatal(1, "model: ctle code %0d outside 0..31", code);

        g   = 10.0 ** (ctle_gdc_db[code] / 20.0);
        g2  = 10.0 ** (ctle_gdc2_db[code] / 20.0);
        wz  = TWO_PI * ctle_fz[code];
        wp1 = TWO_PI * ctle_fp1[code];
        wp2 = TWO_PI * ctle_fp2[code];
        wlf = TWO_PI * ctle_flf[code];

        // Equal poles are split by one part in a million, because the partial
        // fractions of a double pole do not exist.
        if (wp2 - wp1 < 1e-6 * wp1 && wp1 - wp2 < 1e-6 * wp1) wp2 = wp1 * (1.0 + 1e-6);

        // stage 1
        scale      = ctle_k[code] * wp1 * wp2 / wz;
        pole       = new[2];
        zero_imag  = new[2];
        residue    = new[2];
        pole[0]    = -wp1;
        pole[1]    = -wp2;
        residue[0] = scale * (g * wz - wp1) / (wp2 - wp1);
        residue[1] = scale * (g * wz - wp2) / (wp1 - wp2);
        zero_imag  = '{0.0, 0.0};
        lti_sections::filter(step, 2, pole, zero_imag, residue, zero_imag, 0.0, sample, mean, stage1);

        // stage 2
        lti_sections::step_means(stage1, stage1_mean);
        pole       = new[1];
        zero_imag  = new[1];
        residue    = new[1];
        pole[0]    = -wlf;
        residue[0] = (g2 - 1.0) * wlf;
        zero_imag  = '{0.0};
        lti_sections::filter(step, 1, pole, zero_imag, residue, zero_imag, 1.0, stage1, stage1_mean, response);
    endfunction

endmodule
