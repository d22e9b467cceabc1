// =============================================================================
// threshold_search.sv    eye edges over the CTLE codes, widest worst eye
// =============================================================================

module threshold_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [35:0] trims,
    output logic        step_start,
    input  logic        step_done,
    input  logic [65:0] measured,
    input  logic [65:0] reference,
    output logic [35:0] codes,
    output logic [4:0]  ctle_code,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic        fail_no_eye,
    output logic [2:0]  fail_slicer,
    output logic [4:0]  kept_code,
    output logic [6:0]  kept_width,
    output logic [35:0] kept_codes,
    output logic [41:0] kept_low,
    output logic [41:0] kept_high,
    output logic [5:0]  kept_low_full,
    output logic [5:0]  kept_high_full,
    output logic [41:0] nominal_low,
    output logic [41:0] nominal_high,
    output logic [5:0]  nominal_open
);

    localparam int BAND      = 4;
    localparam int MIN_WIDTH = 3;

    typedef enum logic [3:0] {
        IDLE,
        REQUEST,
        WAIT,
        DOWN_SETUP,
        UP_SETUP,
        PASS_END,
        RANK,
        WEIGH,
        SCORE,
        NEXT_CODE,
        FINISH
    } search_state_t;

    typedef enum logic [1:0] {
        SWEEP,
        AT_CENTRE,
        DOWN,
        UP
    } search_phase_t;

    search_state_t     state;
    search_phase_t     phase;
    logic [4:0]        order;
    logic              closed;
    logic signed [6:0] sweep_code;
    logic signed [6:0] trim         [6];
    logic signed [6:0] limit_low    [6];
    logic signed [6:0] limit_high   [6];
    logic signed [6:0] code         [6];
    logic signed [6:0] origin       [6];
    logic signed [6:0] centre       [6];
    logic signed [6:0] low          [6];
    logic signed [6:0] high         [6];
    logic              low_full     [6];
    logic              high_full    [6];
    logic              entered      [6];
    logic              left_band    [6];
    logic              finished     [6];
    logic              in_band      [6];
    logic [6:0]        width        [6];
    logic [6:0]        width_q      [6];
    logic signed [6:0] centre_q     [6];
    logic [6:0]        narrowest    [3];
    logic [6:0]        score_q;
    logic [5:0]        active;
    logic              pass_b;
    logic [6:0]        worst;
    logic [6:0]        score;
    logic              outside;
    logic              down_done;
    logic              up_done;
    logic              low_at_limit;
    logic              high_at_limit;
    logic              kept_out_of_range;
    logic [2:0]        kept_out_slicer;
    logic signed [6:0] kept_centre  [6];

    // ---------------------------------------------------------------------------
    // CTLE code order
    // ---------------------------------------------------------------------------

    // Nominal code first (HF 7, LF 1), then LF 0, 2 and 3 of HF 7, then the
    // lower HF rows in serpentine order so that each code neighbours the last.
    function automatic logic [4:0] code_at(input logic [4:0] index);
        case (index)
            5'd0:  code_at = 5'd29;
            5'd1:  code_at = 5'd28;
            5'd2:  code_at = 5'd30;
            5'd3:  code_at = 5'd31;
            default: begin
                logic [2:0] row;
                logic [1:0] column;
                row    = 3'd6 - 3'((index - 5'd4) >> 2);
                column = 2'(index - 5'd4);
                // rows 6, 4, 2 and 0 run from LF 3 down to LF 0
                code_at = {row, row[0] ? column : ~column};
            end
        endcase
    endfunction

    assign ctle_code = code_at(order);

    // ---------------------------------------------------------------------------
    // Limits, band and codes
    // ---------------------------------------------------------------------------

    // Pass A counts t0 and t1 with t2 parked at +31, pass B counts t2 with t0
    // and t1 parked at -32, so the three thresholds stay in order.
    assign active = pass_b ? 6'b100_100 : 6'b011_011;

    function automatic logic signed [6:0] clamp(input logic signed [7:0] value);
        if      (value > 8'sd31)  clamp = 7'sd31;
        else if (value < -8'sd32) clamp = -7'sd32;
        else                      clamp = 7'(value);
    endfunction

    always_comb begin
        for (int i = 0; i < 6; i++) begin
            logic [10:0] seen, wanted;
            trim[i]       = 7'(signed'(trims[6*i +: 6]));
            limit_low[i]  = clamp(8'(-8'sd32 - 8'(trim[i])));
            limit_high[i] = clamp(8'( 8'sd31 - 8'(trim[i])));
            seen          = measured[11*i +: 11];
            wanted        = reference[11*i +: 11];
            in_band[i]    = (seen >= wanted) ? (seen - wanted <= 11'(BAND)) : (wanted - seen <= 11'(BAND));
            width[i]      = entered[i] ? 7'(high[i] - low[i] + 7'sd1) : 7'd0;
        end
    end

    always_comb begin
        for (int i = 0; i < 6; i++) begin
            logic signed [6:0] written;
            if (active[i] && busy)          written = clamp(8'(code[i]) + 8'(trim[i]));
            else if (i % 3 == 2 && !pass_b) written = 7'sd31;
            else if (pass_b)                written = -7'sd32;
            else                            written = clamp(8'(centre[i]) + 8'(trim[i]));
            codes[6*i +: 6]      = 6'(written);
            kept_codes[6*i +: 6] = 6'(clamp(8'(kept_centre[i]) + 8'(trim[i])));
        end
    end

    // Widths and centres are registered in RANK and the score in WEIGH, to keep
    // the comparison chain out of a single clk125 cycle.
    always_comb begin
        for (int pair = 0; pair < 3; pair++)
            narrowest[pair] = (width_q[2*pair] < width_q[2*pair+1]) ? width_q[2*pair] : width_q[2*pair+1];
        worst = (narrowest[0] < narrowest[1]) ? narrowest[0] : narrowest[1];
        if (narrowest[2] < worst) worst = narrowest[2];
        if (closed) worst = 7'd0;
    end

    // Inside a closed eye, misreads of both directions can cancel and leave
    // the count in band at one or two codes, so narrower eyes score zero.
    assign score = (worst < 7'(MIN_WIDTH)) ? 7'd0 : worst;

    // A slicer stops stepping when it leaves its band or reaches its limit, and
    // a pass needs no step when every origin already sits at a limit.
    always_comb begin
        outside           = 1'b0;
        down_done         = 1'b1;
        up_done           = 1'b1;
        low_at_limit      = 1'b1;
        high_at_limit     = 1'b1;
        kept_out_of_range = 1'b0;
        kept_out_slicer   = '0;
        for (int i = 0; i < 6; i++) begin
            if (active[i]) begin
                if (!in_band[i]) outside = 1'b1;
                if (!finished[i] && in_band[i] && code[i] != limit_low[i])  down_done = 1'b0;
                if (!finished[i] && in_band[i] && code[i] != limit_high[i]) up_done   = 1'b0;
                if (origin[i] != limit_low[i])  low_at_limit  = 1'b0;
                if (origin[i] != limit_high[i]) high_at_limit = 1'b0;
            end
        end
        for (int i = 5; i >= 0; i--) begin
            if (kept_low_full[i] || kept_high_full[i]) begin
                kept_out_of_range = 1'b1;
                kept_out_slicer   = 3'(i);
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
            state          <= IDLE;
            phase          <= SWEEP;
            order          <= '0;
            pass_b         <= 1'b0;
            closed         <= 1'b0;
            sweep_code     <= -7'sd32;
            done           <= 1'b0;
            fail           <= 1'b0;
            fail_no_eye    <= 1'b0;
            fail_slicer    <= '0;
            kept_code      <= '0;
            kept_width     <= '0;
            kept_low       <= '0;
            kept_high      <= '0;
            kept_low_full  <= '0;
            kept_high_full <= '0;
            nominal_low    <= '0;
            nominal_high   <= '0;
            nominal_open   <= '0;
            score_q        <= '0;
            for (int i = 0; i < 6; i++) begin
                width_q[i]     <= '0;
                centre_q[i]    <= '0;
                kept_centre[i] <= '0;
                code[i]        <= '0;
                origin[i]      <= '0;
                centre[i]      <= '0;
                low[i]         <= '0;
                high[i]        <= '0;
                low_full[i]    <= 1'b0;
                high_full[i]   <= 1'b0;
                entered[i]     <= 1'b0;
                left_band[i]   <= 1'b0;
                finished[i]    <= 1'b0;
            end
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        order          <= '0;
                        pass_b         <= 1'b0;
                        closed         <= 1'b0;
                        phase          <= SWEEP;
                        sweep_code     <= -7'sd32;
                        fail           <= 1'b0;
                        fail_no_eye    <= 1'b0;
                        kept_width     <= '0;
                        kept_code      <= code_at(5'd0);
                        for (int i = 0; i < 6; i++) begin
                            code[i]      <= -7'sd32;
                            centre[i]    <= '0;
                            entered[i]   <= 1'b0;
                            left_band[i] <= 1'b0;
                        end
                        state <= REQUEST;
                    end
                end

                REQUEST: state <= WAIT;

                WAIT: begin
                    if (step_done) begin
                        case (phase)
                            SWEEP: begin
                                for (int i = 0; i < 6; i++) begin
                                    if (active[i] && code[i] >= limit_low[i] && code[i] <= limit_high[i]) begin
                                        if (in_band[i]) begin
                                            if (!entered[i]) begin
                                                entered[i]  <= 1'b1;
                                                low[i]      <= code[i];
                                                low_full[i] <= (code[i] == limit_low[i]);
                                            end
                                            if (!left_band[i]) begin
                                                high[i]      <= code[i];
                                                high_full[i] <= (code[i] == limit_high[i]);
                                            end
                                        end else if (entered[i]) begin
                                            left_band[i] <= 1'b1;
                                        end
                                    end
                                end
                                if (sweep_code == 7'sd31) begin
                                    state <= PASS_END;
                                end else begin
                                    sweep_code <= sweep_code + 7'sd1;
                                    for (int i = 0; i < 6; i++)
                                        if (active[i]) code[i] <= sweep_code + 7'sd1;
                                    state <= REQUEST;
                                end
                            end

                            AT_CENTRE: begin
                                if (outside) begin
                                    closed <= 1'b1;
                                    state  <= RANK;
                                end else begin
                                    state  <= DOWN_SETUP;
                                end
                            end

                            DOWN: begin
                                for (int i = 0; i < 6; i++) begin
                                    if (active[i] && !finished[i]) begin
                                        if (!in_band[i]) begin
                                            low[i]      <= code[i] + 7'sd1;
                                            low_full[i] <= 1'b0;
                                            finished[i] <= 1'b1;
                                        end else if (code[i] == limit_low[i]) begin
                                            low[i]      <= code[i];
                                            low_full[i] <= 1'b1;
                                            finished[i] <= 1'b1;
                                        end else begin
                                            code[i]     <= code[i] - 7'sd1;
                                        end
                                    end
                                end
                                if (down_done) state <= UP_SETUP;
                                else           state <= REQUEST;
                            end

                            default: begin
                                for (int i = 0; i < 6; i++) begin
                                    if (active[i] && !finished[i]) begin
                                        if (!in_band[i]) begin
                                            high[i]      <= code[i] - 7'sd1;
                                            high_full[i] <= 1'b0;
                                            finished[i]  <= 1'b1;
                                        end else if (code[i] == limit_high[i]) begin
                                            high[i]      <= code[i];
                                            high_full[i] <= 1'b1;
                                            finished[i]  <= 1'b1;
                                        end else begin
                                            code[i]      <= code[i] + 7'sd1;
                                        end
                                    end
                                end
                                if (up_done) state <= PASS_END;
                                else         state <= REQUEST;
                            end
                        endcase
                    end
                end

                DOWN_SETUP: begin
                    phase <= DOWN;
                    for (int i = 0; i < 6; i++) begin
                        if (active[i]) begin
                            entered[i] <= 1'b1;
                            if (origin[i] == limit_low[i]) begin
                                low[i]      <= origin[i];
                                low_full[i] <= 1'b1;
                                finished[i] <= 1'b1;
                            end else begin
                                code[i]     <= origin[i] - 7'sd1;
                                finished[i] <= 1'b0;
                            end
                        end
                    end
                    if (low_at_limit) state <= UP_SETUP;
                    else              state <= REQUEST;
                end

                UP_SETUP: begin
                    phase <= UP;
                    for (int i = 0; i < 6; i++) begin
                        if (active[i]) begin
                            if (origin[i] == limit_high[i]) begin
                                high[i]      <= origin[i];
                                high_full[i] <= 1'b1;
                                finished[i]  <= 1'b1;
                            end else begin
                                code[i]     <= origin[i] + 7'sd1;
                                finished[i] <= 1'b0;
                            end
                        end
                    end
                    if (high_at_limit) state <= PASS_END;
                    else               state <= REQUEST;
                end

                PASS_END: begin
                    if (!pass_b) begin
                        pass_b <= 1'b1;
                        if (order == 5'd0) begin
                            sweep_code <= -7'sd32;
                            for (int i = 0; i < 6; i++)
                                if (i % 3 == 2) code[i] <= -7'sd32;
                        end else begin
                            phase <= AT_CENTRE;
                            for (int i = 0; i < 6; i++) begin
                                if (i % 3 == 2) begin
                                    code[i]   <= centre[i];
                                    origin[i] <= centre[i];
                                end
                            end
                        end
                        state <= REQUEST;
                    end else begin
                        state <= RANK;
                    end
                end

                RANK: begin
                    for (int i = 0; i < 6; i++) begin
                        width_q[i]  <= width[i];
                        centre_q[i] <= 7'((8'(low[i]) + 8'(high[i])) >>> 1);
                    end
                    state <= WEIGH;
                end

                WEIGH: begin
                    score_q <= score;
                    state   <= SCORE;
                end

                SCORE: begin
                    if (score_q > kept_width) begin
                        kept_code  <= ctle_code;
                        kept_width <= score_q;
                        for (int i = 0; i < 6; i++) begin
                            kept_centre[i]      <= centre_q[i];
                            kept_low[7*i +: 7]  <= low[i];
                            kept_high[7*i +: 7] <= high[i];
                            kept_low_full[i]    <= low_full[i];
                            kept_high_full[i]   <= high_full[i];
                        end
                    end
                    for (int i = 0; i < 6; i++) begin
                        if ((order == 5'd0 && entered[i]) || (order != 5'd0 && score_q != 7'd0))
                            centre[i] <= centre_q[i];
                        if (order == 5'd0) begin
                            nominal_low[7*i +: 7]  <= low[i];
                            nominal_high[7*i +: 7] <= high[i];
                            nominal_open[i]        <= entered[i];
                        end
                    end
                    state <= NEXT_CODE;
                end

                NEXT_CODE: begin
                    if (order == 5'd31) begin
                        state <= FINISH;
                    end else begin
                        order  <= order + 5'd1;
                        pass_b <= 1'b0;
                        closed <= 1'b0;
                        phase  <= AT_CENTRE;
                        for (int i = 0; i < 6; i++) begin
                            code[i]   <= centre[i];
                            origin[i] <= centre[i];
                        end
                        state <= REQUEST;
                    end
                end

                FINISH: begin
                    if (kept_width == 7'd0) begin
                        fail        <= 1'b1;
                        fail_no_eye <= 1'b1;
                        fail_slicer <= '0;
                    end else if (kept_out_of_range) begin
                        fail        <= 1'b1;
                        fail_slicer <= kept_out_slicer;
                    end else begin
                        done <= 1'b1;
                    end
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
