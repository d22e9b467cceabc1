// =============================================================================
// sequencer.sv    training states with time-outs
// =============================================================================

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       step_start,
    input  logic       trim_done,
    input  logic       trim_fail,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       search_no_eye,
    input  logic       synced,
    input  logic       zero_word,
    input  logic       toggle_lost,
    output logic [3:0] state,
    output logic [3:0] timeout_state,
    output logic       trim_start,
    output logic       hunt,
    output logic       search_start,
    output logic       mute,
    output logic       applied,
    output logic       locked,
    output logic       error,
    output logic [15:0] steps
);

    // ---------------------------------------------------------------------------
    // States
    // ---------------------------------------------------------------------------

    localparam logic [3:0] START            = 4'd0;
    localparam logic [3:0] TRIM             = 4'd1;
    localparam logic [3:0] SYNC             = 4'd2;
    localparam logic [3:0] SEARCH           = 4'd3;
    localparam logic [3:0] APPLY            = 4'd4;
    localparam logic [3:0] LOCKED           = 4'd5;
    localparam logic [3:0] TIMEOUT_TRIM     = 4'd8;
    localparam logic [3:0] TIMEOUT_SEARCH   = 4'd9;
    localparam logic [3:0] TIMEOUT_STEPS    = 4'd10;
    localparam logic [3:0] ERROR_NO_EYE     = 4'd11;
    localparam logic [3:0] ERROR_NO_SYNC    = 4'd12;
    localparam logic [3:0] ERROR_NO_DATA    = 4'd13;
    localparam logic [3:0] ERROR_WORD_CLOCK = 4'd14;

    // ---------------------------------------------------------------------------
    // Budgets
    // ---------------------------------------------------------------------------

    localparam int START_CYCLES  = 16;
    localparam int TRIM_STEPS    = 16;
    localparam int SYNC_CYCLES   = 2048;
    localparam int SEARCH_STEPS  = 2048;
    localparam int APPLY_CYCLES  = 16;
    localparam int STEP_CYCLES   = 64;
    localparam int ZERO_WORDS    = 31;

    logic [17:0] cycles;
    logic [11:0] state_steps;
    logic [4:0]  zero_words;
    logic [3:0]  next_state;
    logic        over_budget;

    always_comb begin
        case (state)
            START:   over_budget = (cycles >= 18'(START_CYCLES));
            TRIM:    over_budget = (state_steps > 12'(TRIM_STEPS))   || (cycles >= 18'(TRIM_STEPS * STEP_CYCLES));
            SYNC:    over_budget = (cycles >= 18'(SYNC_CYCLES));
            SEARCH:  over_budget = (state_steps > 12'(SEARCH_STEPS - 1)) || (cycles >= 18'(SEARCH_STEPS * STEP_CYCLES - 1));
            APPLY:   over_budget = (cycles >= 18'(APPLY_CYCLES));
            default: over_budget = 1'b0;
        endcase
    end

    // ---------------------------------------------------------------------------
    // Transitions
    // ---------------------------------------------------------------------------

    always_comb begin
        next_state = state;
        case (state)
            START:  if (over_budget) next_state = TRIM;
            TRIM: begin
                if      (trim_fail)   next_state = TIMEOUT_TRIM;
                else if (trim_done)   next_state = SYNC;
                else if (over_budget) next_state = TIMEOUT_STEPS;
            end
            SYNC: begin
                if      (zero_words == 5'(ZERO_WORDS)) next_state = ERROR_NO_DATA;
                else if (synced)                       next_state = SEARCH;
                else if (over_budget)                  next_state = ERROR_NO_SYNC;
            end
            SEARCH: begin
                if      (search_fail && search_no_eye) next_state = ERROR_NO_EYE;
                else if (search_fail)                  next_state = TIMEOUT_SEARCH;
                else if (search_done)                  next_state = APPLY;
                else if (over_budget)                  next_state = TIMEOUT_STEPS;
            end
            APPLY:  if (over_budget) next_state = LOCKED;
            LOCKED: if (zero_words == 5'(ZERO_WORDS)) next_state = ERROR_NO_DATA;
            default: ;
        endcase
        if (toggle_lost) next_state = ERROR_WORD_CLOCK;
        if (restart && (state == LOCKED || error)) next_state = START;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= START;
            timeout_state <= START;
            cycles        <= '0;
            state_steps   <= '0;
            steps         <= '0;
            zero_words    <= '0;
        end else begin
            state <= next_state;
            if (next_state != state) begin
                cycles      <= '0;
                state_steps <= '0;
                if (next_state == TIMEOUT_STEPS) timeout_state <= state;
            end else begin
                if (cycles != '1) cycles <= cycles + 18'd1;
                if (step_start)   state_steps <= state_steps + 12'd1;
            end
            if (restart)         steps <= '0;
            else if (step_start) steps <= steps + 16'd1;
            if (!zero_word || next_state != state) zero_words <= '0;
            else if (zero_words != 5'(ZERO_WORDS)) zero_words <= zero_words + 5'd1;
        end
    end

    // ---------------------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------------------

    assign trim_start   = (state == START  && next_state == TRIM);
    assign hunt         = (state == TRIM   && next_state == SYNC);
    assign search_start = (state == SYNC   && next_state == SEARCH);
    assign mute         = (state == START) || (state == TRIM);
    assign applied      = (state == APPLY) || (state == LOCKED);
    assign locked       = (state == LOCKED);
    assign error        = state[3];

endmodule
