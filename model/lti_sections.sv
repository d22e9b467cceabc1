// =============================================================================
// lti_sections.sv    step-invariant first-order sections in parallel
// =============================================================================
`timescale 1ns / 1ps

package lti_sections;

    // H(s) = direct + sum of r/(s - p), each section x' = p x + u, y = r x.
    // A pair listed once (p_im > 0) adds its conjugate, so it counts 2 Re(r x).
    // Each step holds the input at its mean over the step, which is exact for
    // a constant input and keeps a ramp free of the half-step lag of a
    // sampled hold.
    function automatic void filter(
        input  real step,
        input  int  count,
        input  real pole_re [],
        input  real pole_im [],
        input  real residue_re [],
        input  real residue_im [],
        input  real direct,
        input  real sample [],
        input  real mean [],
        output real response []
    );
        /* verilator no_inline_task */
        /* verilator no_inline_task */
        real a_re, a_im, b_re, b_im, magnitude, x_re, x_im, next_re, weight;
        response = new[sample.size()];
        foreach (response[n]) response[n] = direct * sample[n];

        for (int section = 0; section < count; section++) begin

            // a = exp(p dt), b = (a - 1) / p
            magnitude = pole_re[section] * pole_re[section] + pole_im[section] * pole_im[section];
            a_re = $exp(pole_re[section] * step) * $cos(pole_im[section] * step);
            a_im = $exp(pole_re[section] * step) * $sin(pole_im[section] * step);
            b_re = ((a_re - 1.0) * pole_re[section] + a_im * pole_im[section]) / magnitude;
            b_im = (a_im * pole_re[section] - (a_re - 1.0) * pole_im[section]) / magnitude;
            weight = pole_im[section] > 0 ? 2.0 : 1.0;

            x_re = 0.0;
            x_im = 0.0;
            foreach (response[n]) begin
                response[n] += weight * (residue_re[section] * x_re - residue_im[section] * x_im);
                next_re = a_re * x_re - a_im * x_im + b_re * mean[n];
                x_im    = a_im * x_re + a_re * x_im + b_im * mean[n];
                x_re    = next_re;
            end
        end
    endfunction

    // Mean of a sampled output over each step, by the trapezoid, as the input
    // of the next stage.
    function automatic void step_means(input real sample [], output real mean []);
        /* verilator no_inline_task */
        mean = new[sample.size()];
        foreach (sample[n])
            mean[n] = n + 1 < sample.size() ? 0.5 * (sample[n] + sample[n + 1]) : sample[n];
    endfunction

endpackage
