// =============================================================================
// prbs_generator.sv    expected Gray PRBS7 symbols, one word a cycle
// =============================================================================

// Polynomial x^7 + x^6 + 1. Each bit is shifted in as the new LSB of the
// state, the MSB of a symbol first. A word of 128 symbols moves the pattern
// position by one (128 mod 127), and a slip moves it by one more.

module prbs_generator (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         slip,
    output logic [255:0] expected,
    output logic [6:0]   position
);

    logic [6:0] state;
    logic [6:0] next_word;
    logic [6:0] next_slip;

    always_comb begin
        logic [6:0] shift;
        logic       feedback;
        shift = state;
        for (int i = 0; i < 256; i++) begin
            feedback = shift[6] ^ shift[5];
            shift    = {shift[5:0], feedback};
            // bit 2n is the MSB of symbol n, and sits at [2n+1]
            expected[i ^ 1] = feedback;
        end
        next_word = shift;
        for (int i = 0; i < 2; i++) begin
            feedback = shift[6] ^ shift[5];
            shift    = {shift[5:0], feedback};
        end
        next_slip = shift;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= 7'h7F;
            position <= '0;
        end else if (slip) begin
            state    <= next_slip;
            position <= (position >= 7'd125) ? position - 7'd125 : position + 7'd2;
        end else begin
            state    <= next_word;
            position <= (position == 7'd126) ? 7'd0 : position + 7'd1;
        end
    end

endmodule
