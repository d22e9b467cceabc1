// =============================================================================
// hurdlerx_logic.sv    training logic and gearbox of the receiver slice
// =============================================================================

module hurdlerx_logic (
    input  logic         clk250,
    input  logic         rst_n,
    input  logic [127:0] des_word,
    input  logic         des_toggle,
    input  logic [7:0]   reg_addr,
    input  logic [31:0]  reg_wdata,
    input  logic         reg_write,
    input  logic         reg_read,
    output logic [31:0]  reg_rdata,
    output logic         clk125,
    output logic [2:0]   hf_code,
    output logic [1:0]   lf_code,
    output logic         mute,
    output logic         ped_en,
    output logic [35:0]  thr_codes,
    output logic [255:0] word,
    output logic         word_valid,
    output logic         locked,
    output logic         error
);

    localparam logic [4:0] NOMINAL_CODE = 5'd29;

    logic         rst250_n;
    logic         rst125_n;
    logic [255:0] streams;
    logic         toggle_lost;
    logic [255:0] expected;
    logic [6:0]   position;
    logic [255:0] symbols_q;
    logic [255:0] expected_q;
    logic [255:0] symbols;
    logic         slip;
    logic         synced;
    logic [1:0]   rotation;
    logic [31:0]  error_count;
    logic         step_start;
    logic         step_done;
    logic [65:0]  measured;
    logic [65:0]  reference;

    logic         trim_start;
    logic         trim_step;
    logic [35:0]  trim_codes;
    logic [35:0]  trims;
    logic         trim_busy;
    logic         trim_done;
    logic         trim_fail;
    logic [2:0]   trim_fail_slicer;

    logic         search_start;
    logic         search_step;
    logic [35:0]  search_codes;
    logic [4:0]   search_ctle;
    logic         search_busy;
    logic         search_done;
    logic         search_fail;
    logic         search_no_eye;
    logic [2:0]   search_fail_slicer;
    logic [4:0]   kept_code;
    logic [6:0]   kept_width;
    logic [35:0]  kept_codes;
    logic [41:0]  kept_low;
    logic [41:0]  kept_high;
    logic [5:0]   kept_low_full;
    logic [5:0]   kept_high_full;
    logic [41:0]  nominal_low;
    logic [41:0]  nominal_high;
    logic [5:0]   nominal_open;

    logic [3:0]   state;
    logic [3:0]   timeout_state;
    logic         hunt;
    logic         sequencer_mute;
    logic         applied;
    logic         sequencer_locked;
    logic         sequencer_error;
    logic [15:0]  steps;
    logic         restart;
    logic         clear_errors;
    logic [2:0]   error_slicer;

    // ---------------------------------------------------------------------------
    // Clocks and resets
    // ---------------------------------------------------------------------------

    reset_sync u_reset250 (
        .clk        (clk250),
        .rst_n      (rst_n),
        .rst_sync_n (rst250_n)
    );

    clock_divider u_divider (
        .clk250 (clk250),
        .rst_n  (rst250_n),
        .clk125 (clk125)
    );

    reset_sync u_reset125 (
        .clk        (clk125),
        .rst_n      (rst250_n),
        .rst_sync_n (rst125_n)
    );

    // ---------------------------------------------------------------------------
    // Gearbox and symbol order
    // ---------------------------------------------------------------------------

    gearbox u_gearbox (
        .clk250      (clk250),
        .rst250_n    (rst250_n),
        .clk125      (clk125),
        .rst125_n    (rst125_n),
        .des_word    (des_word),
        .des_toggle  (des_toggle),
        .streams     (streams),
        .toggle_lost (toggle_lost)
    );

    symbol_order u_order (
        .streams  (streams),
        .rotation (rotation),
        .symbols  (symbols)
    );

    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            symbols_q  <= '0;
            expected_q <= '0;
        end else begin
            symbols_q  <= symbols;
            expected_q <= expected;
        end
    end

    assign word       = symbols_q;
    assign word_valid = synced;

    // ---------------------------------------------------------------------------
    // PRBS7 generator and checker
    // ---------------------------------------------------------------------------

    prbs_generator u_generator (
        .clk      (clk125),
        .rst_n    (rst125_n),
        .slip     (slip),
        .expected (expected),
        .position (position)
    );

    prbs_checker u_checker (
        .clk          (clk125),
        .rst_n        (rst125_n),
        .hunt         (hunt),
        .count_errors (sequencer_locked),
        .clear_errors (clear_errors || restart),
        .streams      (streams),
        .symbols_q    (symbols_q),
        .expected_q   (expected_q),
        .slip         (slip),
        .synced       (synced),
        .rotation     (rotation),
        .error_count  (error_count)
    );

    // ---------------------------------------------------------------------------
    // Count window
    // ---------------------------------------------------------------------------

    assign step_start = trim_step || search_step;

    symbol_counter u_counter (
        .clk         (clk125),
        .rst_n       (rst125_n),
        .start       (step_start),
        .thermometer (search_busy),
        .symbols     (symbols_q),
        .position    (position),
        .done        (step_done),
        .measured    (measured),
        .reference   (reference)
    );

    // ---------------------------------------------------------------------------
    // Loops
    // ---------------------------------------------------------------------------

    trim_loop u_trim (
        .clk         (clk125),
        .rst_n       (rst125_n),
        .start       (trim_start),
        .step_start  (trim_step),
        .step_done   (step_done),
        .measured    (measured),
        .codes       (trim_codes),
        .trims       (trims),
        .busy        (trim_busy),
        .done        (trim_done),
        .fail        (trim_fail),
        .fail_slicer (trim_fail_slicer)
    );

    threshold_search u_search (
        .clk            (clk125),
        .rst_n          (rst125_n),
        .start          (search_start),
        .trims          (trims),
        .step_start     (search_step),
        .step_done      (step_done),
        .measured       (measured),
        .reference      (reference),
        .codes          (search_codes),
        .ctle_code      (search_ctle),
        .busy           (search_busy),
        .done           (search_done),
        .fail           (search_fail),
        .fail_no_eye    (search_no_eye),
        .fail_slicer    (search_fail_slicer),
        .kept_code      (kept_code),
        .kept_width     (kept_width),
        .kept_codes     (kept_codes),
        .kept_low       (kept_low),
        .kept_high      (kept_high),
        .kept_low_full  (kept_low_full),
        .kept_high_full (kept_high_full),
        .nominal_low    (nominal_low),
        .nominal_high   (nominal_high),
        .nominal_open   (nominal_open)
    );

    // ---------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------

    sequencer u_sequencer (
        .clk           (clk125),
        .rst_n         (rst125_n),
        .restart       (restart),
        .step_start    (step_start),
        .trim_done     (trim_done),
        .trim_fail     (trim_fail),
        .search_done   (search_done),
        .search_fail   (search_fail),
        .search_no_eye (search_no_eye),
        .synced        (synced),
        .zero_word     (streams == '0),
        .toggle_lost   (toggle_lost),
        .state         (state),
        .timeout_state (timeout_state),
        .trim_start    (trim_start),
        .hunt          (hunt),
        .search_start  (search_start),
        .mute          (sequencer_mute),
        .applied       (applied),
        .locked        (sequencer_locked),
        .error         (sequencer_error),
        .steps         (steps)
    );

    assign error_slicer = trim_fail ? trim_fail_slicer : search_fail_slicer;

    // ---------------------------------------------------------------------------
    // Codes to the lane
    // ---------------------------------------------------------------------------

    // Both LF bits are high in reset, so every shelf branch of ctle_lf is on
    // and its bottom plate held at vss while the supplies come up.
    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            hf_code   <= NOMINAL_CODE[4:2];
            lf_code   <= 2'b11;
            mute      <= 1'b1;
            ped_en    <= 1'b0;
            thr_codes <= '0;
            locked    <= 1'b0;
            error     <= 1'b0;
        end else begin
            mute   <= sequencer_mute;
            ped_en <= !sequencer_mute;
            locked <= sequencer_locked;
            error  <= sequencer_error;
            if (applied) begin
                {hf_code, lf_code} <= kept_code;
                thr_codes          <= kept_codes;
            end else if (search_busy) begin
                {hf_code, lf_code} <= search_ctle;
                thr_codes          <= search_codes;
            end else if (trim_busy) begin
                {hf_code, lf_code} <= NOMINAL_CODE;
                thr_codes          <= trim_codes;
            end else begin
                {hf_code, lf_code} <= NOMINAL_CODE;
                thr_codes          <= trims;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Registers
    // ---------------------------------------------------------------------------

    register_block u_registers (
        .clk            (clk125),
        .rst_n          (rst125_n),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_write      (reg_write),
        .reg_read       (reg_read),
        .reg_rdata      (reg_rdata),
        .restart        (restart),
        .clear_errors   (clear_errors),
        .state          (state),
        .timeout_state  (timeout_state),
        .locked         (sequencer_locked),
        .error          (sequencer_error),
        .synced         (synced),
        .rotation       (rotation),
        .error_slicer   (error_slicer),
        .hf_code        (hf_code),
        .lf_code        (lf_code),
        .kept_code      (kept_code),
        .kept_width     (kept_width),
        .error_count    (error_count),
        .steps          (steps),
        .trims          (trims),
        .thresholds     (thr_codes),
        .kept_low       (kept_low),
        .kept_high      (kept_high),
        .kept_low_full  (kept_low_full),
        .kept_high_full (kept_high_full),
        .nominal_low    (nominal_low),
        .nominal_high   (nominal_high),
        .nominal_open   (nominal_open)
    );

endmodule
