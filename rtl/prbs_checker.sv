// =============================================================================
// prbs_checker.sv    PRBS7 sync on the MSB stream and error count
// =============================================================================

module prbs_checker (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         hunt,
    input  logic         count_errors,
    input  logic         clear_errors,
    input  logic [255:0] streams,
    input  logic [255:0] expected,
    input  logic [255:0] symbols_q,
    input  logic [255:0] expected_q,
    output logic         slip,
    output logic         synced,
    output logic [1:0]   rotation,
    output logic [31:0]  error_count
);

    localparam int CONFIRM_WORDS = 4;

    typedef enum logic [1:0] {
        IDLE,
        SEARCHING,
        CONFIRMING,
        IN_SYNC
    } checker_state_t;

    checker_state_t state;
    logic [3:0]     match;
    logic [2:0]     confirmed;
    logic [7:0]     word_errors;

    // ---------------------------------------------------------------------------
    // MSB match for every rotation
    // ---------------------------------------------------------------------------

    for (genvar r = 0; r < 4; r++) begin : g_rotation
        logic [255:0] symbols;

        symbol_order u_order (
            .streams  (streams),
            .rotation (2'(r)),
            .symbols  (symbols)
        );

        always_comb begin
            match[r] = 1'b1;
            for (int n = 0; n < 128; n++)
                if (symbols[2*n+1] != expected[2*n+1]) match[r] = 1'b0;
        end
    end

    // ---------------------------------------------------------------------------
    // Hunt
    // ---------------------------------------------------------------------------

    assign slip   = (state == SEARCHING  && match == 4'b0) ||
                    (state == CONFIRMING && !match[rotation]);
    assign synced = (state == IN_SYNC);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            rotation  <= '0;
            confirmed <= '0;
        end else if (hunt) begin
            state     <= SEARCHING;
            confirmed <= '0;
        end else begin
            case (state)
                SEARCHING: begin
                    confirmed <= '0;
                    if      (match[0]) begin rotation <= 2'd0; state <= CONFIRMING; end
                    else if (match[1]) begin rotation <= 2'd1; state <= CONFIRMING; end
                    else if (match[2]) begin rotation <= 2'd2; state <= CONFIRMING; end
                    else if (match[3]) begin rotation <= 2'd3; state <= CONFIRMING; end
                end
                CONFIRMING: begin
                    if (!match[rotation]) begin
                        state <= SEARCHING;
                    end else if (confirmed == 3'(CONFIRM_WORDS - 1)) begin
                        state <= IN_SYNC;
                    end else begin
                        confirmed <= confirmed + 3'd1;
                    end
                end
                default: ;
            endcase
        end
    end

    // ---------------------------------------------------------------------------
    // Symbol errors
    // ---------------------------------------------------------------------------

    always_comb begin
        word_errors = '0;
        for (int n = 0; n < 128; n++)
            word_errors = word_errors + 8'(symbols_q[2*n+1 -: 2] != expected_q[2*n+1 -: 2]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            error_count <= '0;
        else if (clear_errors)
            error_count <= '0;
        else if (count_errors && state == IN_SYNC)
            error_count <= (error_count > 32'hFFFF_FFFF - 32'(word_errors)) ? 32'hFFFF_FFFF
                                                                          : error_count + 32'(word_errors);
    end

endmodule
