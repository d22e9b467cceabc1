// =============================================================================
// rx_model.sv    real-number model of the receiver lane
// =============================================================================
`timescale 1ns / 1ps

module rx_model (
    input  logic         clk250,
    input  logic         rst_n,
    input  logic [2:0]   hf_code,
    input  logic [1:0]   lf_code,
    input  logic         mute,
    input  logic         ped_en,
    input  logic [35:0]  thr_codes,
    output logic [127:0] des_word
);
    import model_params::*;

    localparam int WORD    = 64;
    localparam int HISTORY = 512;
    localparam int PRE     = PRE_TAPS;
    localparam int POST    = POST_TAPS;

    // -------------------------------------------------------------------------
    // Blocks
    // -------------------------------------------------------------------------
    tx_prbs7    u_tx ();
    pulse_model u_pulse ();

    real         sample   [WORD];
    logic [31:0] decision [6];

    for (genvar i = 0; i < 6; i++) begin : gen_slicer
        slicer #(.INDEX(i)) u_slicer (
            .clk250   (clk250),
            .rst_n    (rst_n),
            .ped_en   (ped_en),
            .code     (thr_codes[6 * i +: 6]),
            .sample   (sample),
            .decision (decision[i])
        );
    end

    gray_demux u_gray (
        .decision (decision),
        .des_word (des_word)
    );

    // -------------------------------------------------------------------------
    // Sent levels
    // -------------------------------------------------------------------------
    real             history [HISTORY];
    longint          words;
    longint unsigned noise_stream, draws;
    real             jitter, last_edge;
    bit              clocked;

    initial load();

    function automatic int slot(input longint n);
        return int'(n & (HISTORY - 1));
    endfunction

    // The link was running before reset, so the history starts as the
    // pattern's own past and the first words see the full ISI.
    function automatic void restart();
        u_tx.restart();
        for (int n = -HISTORY; n < 0; n++)
            history[slot(n)] = levels[u_tx.period_symbol(n + 127 * HISTORY)];
        words = 0;
    endfunction

    // -------------------------------------------------------------------------
    // Word step
    // -------------------------------------------------------------------------
    // At each edge one word is sent and the word before it is sampled, so
    // that its precursors are known. Slicers decide that word at the next edge.
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            restart();
            jitter       = $sqrt(jitter_tx * jitter_tx + jitter_clk * jitter_clk);
            noise_stream = stream_seed(0);
            draws        = 0;
            clocked      = 0;
            for (int i = 0; i < WORD; i++) sample[i] <= 0.0;
        end else begin
            int     code;
            longint n;
            real    value, rate, level;

            // clock and inputs
            if (clocked)
                require($realtime - last_edge > 3.999 && $realtime - last_edge < 4.001,
                        $sformatf("clk250 period %g ns, expected 4 ns", $realtime - last_edge));
            last_edge = $realtime;
            clocked   = 1;
            require(!$isunknown({hf_code, lf_code, mute, ped_en, thr_codes}), "unknown code input");

            code = 4 * int'(hf_code) + int'(lf_code);
            require(code >= 0 && code < CODES, $sformatf("ctle code %0d outside 0..31", code));
            u_pulse.select(code);

            // The far end idles at its common mode while the input is
            // shorted and starts its PRBS7 when trim ends, because the
            // pattern's residual through the switch would not average out.
            for (int i = 0; i < WORD; i++)
                history[slot(WORD * words + i)] = mute ? 0.0 : levels[u_tx.next_symbol()];
            words++;

            // v = sum of levels times h(ts + kT), with the local slope for jitter
            for (int i = 0; i < WORD; i++) begin
                n     = WORD * (words - 2) + i;
                value = 0.0;
                rate  = 0.0;
                for (int k = -PRE; k <= POST; k++) begin
                    level  = history[slot(n - k)];
                    value += level * u_pulse.tap[code][k + PRE];
                    rate  += level * u_pulse.slope[code][k + PRE];
                end
                if (mute) begin
                    value = 0.0;
                    rate  = 0.0;
                end
                if (noise_on) begin
                    value += noise_ctle * gaussian(noise_stream, draws)
                             + jitter * gaussian(noise_stream, draws + 1) * rate;
                    draws  = draws + 2;
                end
                require(finite(value), $sformatf("slicer input not finite at symbol %0d", n));
                sample[i] <= value;
            end
        end
    end

endmodule
