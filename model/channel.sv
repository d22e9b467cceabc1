// =============================================================================
// channel.sv    fitted channel: poles, residues, direct term, delay
// =============================================================================
`timescale 1ns / 1ps

module channel;
    import model_params::*;

    // H_ch(s) = (chan_d + sum r/(s - p) + conjugates) exp(-s chan_delay)
    // The delay is taken by the caller, which shifts the drive on its grid.
    function automatic void filter(input real step, input real sample [], input real mean [],
                                   output real response []);
        real pole_real [], pole_imag [], residue_real [], residue_imag [];
        pole_real    = new[chan_poles];
        pole_imag    = new[chan_poles];
        residue_real = new[chan_poles];
        residue_imag = new[chan_poles];
        for (int pole = 0; pole < chan_poles; pole++) begin
            pole_real[pole]    = pole_re[pole];
            pole_imag[pole]    = pole_im[pole];
            residue_real[pole] = residue_re[pole];
            residue_imag[pole] = residue_im[pole];
        end
        lti_sections::filter(step, chan_poles, pole_real, pole_imag, residue_real, residue_imag,
                             chan_d, sample, mean, response);
    endfunction

endmodule
