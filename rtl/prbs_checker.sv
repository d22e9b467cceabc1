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
    logic [255:0]   streams_q;
    logic [3:0]     match;
    logic [3:0]     rotation_hot;
    logic           slipped;
    logic [2:0]     confirmed;
    logic [7:0]     word_errors;
    logic [7:0]     word_errors_q;

    // ---------------------------------------------------------------------------
    // MSB match for every rotation
    // ---------------------------------------------------------------------------

    // The streams are registered beside expected_q, so the generator's word and
    // the compare sit in separate cycles. A slip therefore shows one word late,
    // and the word after a slip is not judged.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) streams_q <= '0;
        else        streams_q <= streams;
    end

    for (genvar r = 0; r < 4; r++) begin : g_rotation
        logic [255:0] symbols;

        symbol_order u_order (
            .streams  (streams_q),
            .rotation (2'(r)),
            .symbols  (symbols)
        );

        always_comb begin
            match[r] = 1'b1;
            for (int n = 0; n < 128; n++)
                if (symbols[2*n+1] != expected_q[2*n+1]) match[r] = 1'b0;
        end
    end

    // ---------------------------------------------------------------------------
    // Hunt
    // ---------------------------------------------------------------------------

    // rotation_hot selects the match in its own flops, away from the wide
    // fanout of rotation into the symbol order.
    assign slip   = !slipped && ((state == SEARCHING  && match == 4'b0) ||
                                 (state == CONFIRMING && (match & rotation_hot) == 4'b0));
    assign synced = (state == IN_SYNC);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            rotation     <= '0;
            rotation_hot <= 4'b0001;
            confirmed    <= '0;
            slipped      <= 1'b0;
        end else if (hunt) begin
            state     <= SEARCHING;
            confirmed <= '0;
            slipped   <= 1'b0;
        end else if (slipped) begin
            slipped   <= 1'b0;
        end else begin
            slipped <= slip;
            case (state)
                SEARCHING: begin
                    confirmed <= '0;
                    if (match != 4'b0) state <= CONFIRMING;
                    if      (match[0]) begin rotation <= 2'd0; rotation_hot <= 4'b0001; end
                    else if (match[1]) begin rotation <= 2'd1; rotation_hot <= 4'b0010; end
                    else if (match[2]) begin rotation <= 2'd2; rotation_hot <= 4'b0100; end
                    else if (match[3]) begin rotation <= 2'd3; rotation_hot <= 4'b1000; end
                end
                CONFIRMING: begin
                    if ((match & rotation_hot) == 4'b0) begin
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
        if (!rst_n) begin
            word_errors_q <= '0;
            error_count   <= '0;
        end else begin
            word_errors_q <= (count_errors && state == IN_SYNC) ? word_errors : 8'd0;
            if (clear_errors)
                error_count <= '0;
            else
                error_count <= (error_count > 32'hFFFF_FFFF - 32'(word_errors_q)) ? 32'hFFFF_FFFF
                                                                                : error_count + 32'(word_errors_q);
        end
    end

endmodule
