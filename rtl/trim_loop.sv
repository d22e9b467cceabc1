// =============================================================================
// trim_loop.sv    slicer offset trim by binary search
// =============================================================================

module trim_loop (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        step_start,
    input  logic        step_done,
    input  logic [65:0] measured,
    output logic [35:0] codes,
    output logic [35:0] trims,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [2:0]  fail_slicer
);

    localparam logic [10:0] HALF = 11'd512;

    typedef enum logic [1:0] {
        IDLE,
        REQUEST,
        WAIT
    } trim_state_t;

    trim_state_t state;
    logic        pass_b;
    logic        neighbour;
    logic [2:0]  bit_index;
    logic [5:0]  approximation [6];
    logic        kept          [6];
    logic [10:0] last_count    [6];
    logic [5:0]  trial         [6];
    logic [5:0]  active;
    logic [5:0]  chosen        [6];
    logic [5:0]  out_of_range;
    logic        failed;
    logic [2:0]  failed_slicer;

    // ---------------------------------------------------------------------------
    // Trial codes
    // ---------------------------------------------------------------------------

    // Pass A trims t0 and t1 of both phases with t2 parked at +31, pass B trims
    // t2 with t0 parked at -32. Codes are searched in offset binary.
    assign active = pass_b ? 6'b100_100 : 6'b011_011;

    always_comb begin
        for (int i = 0; i < 6; i++) begin
            if (neighbour)
                trial[i] = (kept[i] && approximation[i] != 6'd63) ? approximation[i] + 6'd1 : approximation[i];
            else
                trial[i] = approximation[i] | (6'd1 << bit_index);
        end
    end

    always_comb begin
        for (int i = 0; i < 6; i++) begin
            if (active[i] && busy)
                codes[6*i +: 6] = trial[i] ^ 6'b100000;
            else if (i % 3 == 2 && !pass_b)
                codes[6*i +: 6] = 6'sd31;
            else if (i % 3 == 0 && pass_b)
                codes[6*i +: 6] = -6'sd32;
            else
                codes[6*i +: 6] = trims[6*i +: 6];
        end
    end

    // ---------------------------------------------------------------------------
    // Nearest code after the neighbour step
    // ---------------------------------------------------------------------------

    // The binary search leaves either its code (kept, count above 512) or the
    // code above it (not kept) measured, and the neighbour step counts the other.
    always_comb begin
        failed        = 1'b0;
        failed_slicer = '0;
        for (int i = 5; i >= 0; i--) begin
            logic [10:0] count_low, count_high, distance_low, distance_high;
            count_low       = kept[i] ? last_count[i] : measured[11*i +: 11];
            count_high      = kept[i] ? measured[11*i +: 11] : last_count[i];
            out_of_range[i] = (kept[i] && approximation[i] == 6'd63) ||
                              (kept[i] && approximation[i] == 6'd62 && count_high > HALF) ||
                              (!kept[i] && approximation[i] == 6'd0 && count_low <= HALF);
            distance_low    = (count_low  > HALF) ? count_low - HALF  : HALF - count_low;
            distance_high   = (count_high > HALF) ? count_high - HALF : HALF - count_high;
            if (distance_high < distance_low && approximation[i] != 6'd63)
                chosen[i] = approximation[i] + 6'd1;
            else
                chosen[i] = approximation[i];
            if (active[i] && out_of_range[i]) begin
                failed        = 1'b1;
                failed_slicer = 3'(i);
            end
        end
    end

    assign step_start = (state == REQUEST);
    assign busy       = (state != IDLE);

    // ---------------------------------------------------------------------------
    // Search
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            pass_b      <= 1'b0;
            neighbour   <= 1'b0;
            bit_index   <= 3'd5;
            trims       <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
            fail_slicer <= '0;
            for (int i = 0; i < 6; i++) begin
                approximation[i] <= '0;
                kept[i]          <= 1'b0;
                last_count[i]    <= '0;
            end
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        state     <= REQUEST;
                        pass_b    <= 1'b0;
                        neighbour <= 1'b0;
                        bit_index <= 3'd5;
                        trims     <= '0;
                        fail      <= 1'b0;
                        for (int i = 0; i < 6; i++) approximation[i] <= '0;
                    end
                end

                REQUEST: state <= WAIT;

                WAIT: begin
                    if (step_done) begin
                        if (!neighbour) begin
                            for (int i = 0; i < 6; i++) begin
                                if (active[i]) begin
                                    kept[i]       <= (measured[11*i +: 11] > HALF);
                                    last_count[i] <= measured[11*i +: 11];
                                    if (measured[11*i +: 11] > HALF) approximation[i] <= trial[i];
                                end
                            end
                            if (bit_index == 3'd0) neighbour <= 1'b1;
                            else                   bit_index <= bit_index - 3'd1;
                            state <= REQUEST;
                        end else begin
                            for (int i = 0; i < 6; i++)
                                if (active[i]) trims[6*i +: 6] <= chosen[i] ^ 6'b100000;
                            if (failed) begin
                                fail        <= 1'b1;
                                fail_slicer <= failed_slicer;
                                state       <= IDLE;
                            end else if (!pass_b) begin
                                pass_b    <= 1'b1;
                                neighbour <= 1'b0;
                                bit_index <= 3'd5;
                                state     <= REQUEST;
                            end else begin
                                done  <= 1'b1;
                                state <= IDLE;
                            end
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
