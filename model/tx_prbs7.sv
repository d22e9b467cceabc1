// =============================================================================
// tx_prbs7.sv    transmitter: Gray-coded PRBS7 without a break
// =============================================================================
`timescale 1ns / 1ps

module tx_prbs7;

    // x^7 + x^6 + 1, every new bit shifted in at the bottom
    logic [6:0] state = 7'h7F;

    function automatic logic next_bit();
        logic bit_out = state[6] ^ state[5];
        state = {state[5:0], bit_out};
        return bit_out;
    endfunction

    // bit pairs, MSB first: 00, 01, 11, 10 -> levels 0, 1, 2, 3
    function automatic logic [1:0] gray_level(input logic msb, input logic lsb);
        /* verilator no_inline_task */
        return msb ? (lsb ? 2'd2 : 2'd3) : (lsb ? 2'd1 : 2'd0);
    endfunction

    function automatic void restart();
        state = 7'h7F;
    endfunction

    function automatic logic [1:0] next_symbol();
        logic msb = next_bit();
        logic lsb = next_bit();
        return gray_level(msb, lsb);
    endfunction

    // symbol n of the 127-symbol period, from a register of its own
    function automatic logic [1:0] period_symbol(input int n);
        logic [6:0] saved = state;
        logic [1:0] symbol;
        state = 7'h7F;
        for (int index = 0; index <= n % 127; index++) symbol = next_symbol();
        state = saved;
        return symbol;
    endfunction

endmodule
