// =============================================================================
// ctle.sv    CTLE chain at one code, poles and residues
// =============================================================================
`timescale 1ns / 1ps

module ctle;
    import model_params::*;

    // H(s) = ctle_d + sum r/(s - p) + conjugates, pad node to slicer input
    function automatic void filter(input int code, input real step, input real sample [],
                                   input real mean [], output real response []);
        real pole_real [], pole_imag [], residue_real [], residue_imag [];
        if (code < 0 || code >= CODES) $fatal(1, "model: ctle code %0d outside 0..31", code);

        pole_real    = new[chain_poles[code]];
        pole_imag    = new[chain_poles[code]];
        residue_real = new[chain_poles[code]];
        residue_imag = new[chain_poles[code]];
        for (int pole = 0; pole < chain_poles[code]; pole++) begin
            pole_real[pole]    = chain_pole_re[code][pole];
            pole_imag[pole]    = chain_pole_im[code][pole];
            residue_real[pole] = chain_residue_re[code][pole];
            residue_imag[pole] = chain_residue_im[code][pole];
        end
        lti_sections::filter(step, chain_poles[code], pole_real, pole_imag, residue_real, residue_imag,
                             chain_d[code], sample, mean, response);
    endfunction

endmodule
