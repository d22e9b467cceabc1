// =============================================================================
// gray_demux.sv    Gray decode and the sixteen streams of des_word
// =============================================================================
`timescale 1ns / 1ps

module gray_demux (
    input  logic [31:0]  decision [6],
    output logic [127:0] des_word
);

    // Slicer 3p + k decides symbol 2m + p of the word in decision bit m.
    // Stream s = 8p + 4b + k' bit j carries symbol 8j + 2k' + p, so m = 4j + k'.
    always_comb begin
        logic t0, t1, t2;
        int   m;
        for (int p = 0; p < 2; p++)
            for (int k = 0; k < 4; k++)
                for (int j = 0; j < 8; j++) begin
                    m  = 4 * j + k;
                    t0 = decision[3 * p][m];
                    t1 = decision[3 * p + 1][m];
                    t2 = decision[3 * p + 2][m];
                    des_word[8 * (8 * p + k) + j]     = t1;
                    des_word[8 * (8 * p + 4 + k) + j] = t0 ^ t2;
                end
    end

endmodule
