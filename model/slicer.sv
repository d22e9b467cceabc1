// =============================================================================
// slicer.sv    one slicer: threshold, input noise, decision
// =============================================================================
`timescale 1ns / 1ps

module slicer #(
    parameter int INDEX = 0
) (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic        ped_en,
    input  logic [5:0]  code,
    input  real         sample [64],
    output logic [31:0] decision
);
    import model_params::*;

    localparam int  PHASE    = INDEX / 3;
    localparam real PED_SIGN = real'(INDEX % 3 - 1);

    logic [5:0]      code_now;
    logic            ped_now;
    longint unsigned noise_stream, draws;
    real             offset, threshold, lowest, highest, value;  // lowest, highest: DAC table span

    // thr = OFF + ped_sign ped_en PED + dac(I, code) + SPEED
    function automatic real base_at(input logic pedestal);
        return offset + PED_SIGN * (pedestal ? 1.0 : 0.0) * slicer_ped[INDEX] + slicer_speed[INDEX];
    endfunction

    // The code is held one word so that it meets the CTLE code in the same
    // des_word (the CTLE path has one word more to the samples).
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            code_now    <= '0;
            ped_now     <= 1'b0;
            decision    <= '0;
            require(loaded, "parameters not loaded");
            offset       = mismatch_offsets ? offset_mismatch[INDEX] : offset_lane[INDEX];
            noise_stream = stream_seed(1 + INDEX);
            draws        = 0;
            lowest       = dac[INDEX][0];
            highest      = dac[INDEX][0];
            for (int code = 1; code < DAC_CODES; code++) begin
                lowest  = dac[INDEX][code] < lowest ? dac[INDEX][code] : lowest;
                highest = dac[INDEX][code] > highest ? dac[INDEX][code] : highest;
            end
        end else begin
            threshold = base_at(ped_now) + dac[INDEX][$signed(code_now) + 32];
            require(finite(threshold) && threshold >= base_at(ped_now) + lowest
                    && threshold <= base_at(ped_now) + highest,
                    $sformatf("slicer %0d: threshold %g V outside its DAC range", INDEX, threshold));

            for (int m = 0; m < 32; m++) begin
                value = sample[2 * m + PHASE];
                if (noise_on) begin
                    value += slicer_noise[INDEX] * gaussian(noise_stream, draws);
                    draws  = draws + 1;
                end
                decision[m] <= value > threshold;
            end

            code_now <= code;
            ped_now  <= ped_en;
        end
    end

endmodule
