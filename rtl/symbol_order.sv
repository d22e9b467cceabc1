// =============================================================================
// symbol_order.sv    des8 streams of two words to symbol order
// =============================================================================

// Stream s = 8p + 4b + k' of each word holds in bit j the bit b of symbol
// 8j + 2((k' + rotation) mod 4) + p, with the earlier word in [127:0].

module symbol_order (
    input  logic [255:0] streams,
    input  logic [1:0]   rotation,
    output logic [255:0] symbols
);

    always_comb begin
        for (int half = 0; half < 2; half++) begin
            for (int n = 0; n < 64; n++) begin
                int phase, slot, bit_index, output_index;
                phase        = n % 2;
                slot         = (n / 2) % 4;
                bit_index    = n / 8;
                output_index = (slot - int'(rotation) + 4) % 4;
                symbols[128*half + 2*n + 1] = streams[128*half + 8*(8*phase + output_index)     + bit_index];
                symbols[128*half + 2*n]     = streams[128*half + 8*(8*phase + 4 + output_index) + bit_index];
            end
        end
    end

endmodule
