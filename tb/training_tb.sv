// =============================================================================
// training_tb.sv    hurdlerx_logic trained on rx_model
// =============================================================================

`timescale 1ps/1ps

module training_tb;

    logic         clk250 = 1'b0;
    logic         rst_n  = 1'b0;
    logic [127:0] model_word;
    logic [127:0] des_word;
    logic         des_toggle = 1'b0;
    logic [7:0]   reg_addr   = '0;
    logic [31:0]  reg_wdata  = '0;
    logic         reg_write  = 1'b0;
    logic         reg_read   = 1'b0;
    logic [31:0]  reg_rdata;
    logic         clk125;
    logic [2:0]   hf_code;
    logic [1:0]   lf_code;
    logic         mute;
    logic         ped_en;
    logic [35:0]  thr_codes;
    logic [255:0] word;
    logic         word_valid;
    logic         locked;
    logic         error;

    string        trace_path;
    string        result_path;
    int           trace_file;
    int           limit_us;
    int           soak_words;
    int           zero_word;
    int           stuck_toggle;
    int           rotation;
    int           restarts;
    int           relocks;
    logic         zero_now = 1'b0;
    logic [127:0] rotated;
    int           steps;
    realtime      released;
    realtime      lock_time;

    // ---------------------------------------------------------------------------
    // Model and logic
    // ---------------------------------------------------------------------------

    always #2000 clk250 = ~clk250;

    rx_model u_model (
        .clk250    (clk250),
        .rst_n     (rst_n),
        .hf_code   (hf_code),
        .lf_code   (lf_code),
        .mute      (mute),
        .ped_en    (ped_en),
        .thr_codes (thr_codes),
        .des_word  (model_word)
    );

    // des8 word clock, one toggle a word unless a stuck toggle is asked for
    always @(posedge clk250) des_toggle <= (stuck_toggle != 0) ? 1'b1 : ~des_toggle;

    // Demux output k' carries slot (k' + rotation) mod 4, as another divider
    // start state would give.
    always_comb begin
        for (int stream = 0; stream < 16; stream++)
            rotated[8*stream +: 8] = model_word[8*((stream & 12) | ((stream + rotation) & 3)) +: 8];
    end

    assign des_word = zero_now ? '0 : rotated;

    hurdlerx_logic u_logic (.*);

    // ---------------------------------------------------------------------------
    // Trace, one line a slicer counted
    // ---------------------------------------------------------------------------

    always @(posedge clk125) begin
        if (u_logic.u_counter.done && trace_file != 0) begin
            logic [5:0] active;
            active = u_logic.trim_busy ? u_logic.u_trim.active : u_logic.u_search.active;
            for (int i = 0; i < 6; i++)
                if (active[i])
                    $fdisplay(trace_file, "%0d %0d %0d %0d %0d %0d %0d %0d",
                              steps, u_logic.state, {hf_code, lf_code}, i,
                              $signed(thr_codes[6*i +: 6]),
                              u_logic.measured[11*i +: 11], u_logic.reference[11*i +: 11],
                              u_logic.u_search.order);
            steps++;
        end
    end

    // ---------------------------------------------------------------------------
    // Register access
    // ---------------------------------------------------------------------------

    task automatic read_register(input logic [7:0] address, output logic [31:0] value);
        @(negedge clk125);
        reg_addr = address;
        reg_read = 1'b1;
        @(negedge clk125);
        reg_read = 1'b0;
        value    = reg_rdata;
    endtask

    task automatic write_register(input logic [7:0] address, input logic [31:0] value);
        @(negedge clk125);
        reg_addr  = address;
        reg_wdata = value;
        reg_write = 1'b1;
        @(negedge clk125);
        reg_write = 1'b0;
    endtask

    // ---------------------------------------------------------------------------
    // Run
    // ---------------------------------------------------------------------------

    initial begin
        int           result;
        logic [31:0]  value;
        logic [31:0]  status;
        logic [31:0]  ctle;
        logic [31:0]  slicer  [6];
        logic [31:0]  nominal [6];
        logic [31:0]  lock_cycles;
        logic [31:0]  step_count;
        logic [31:0]  flags;
        logic [31:0]  errors_before;
        logic [31:0]  errors_after;

        if (!$value$plusargs("trace=%s", trace_path))     trace_path   = "";
        if (!$value$plusargs("result=%s", result_path))   $fatal(1, "training_tb: +result=PATH is required");
        if (!$value$plusargs("limit_us=%d", limit_us))    limit_us     = 2000;
        if (!$value$plusargs("soak_words=%d", soak_words)) soak_words  = 4096;
        if (!$value$plusargs("zero_word=%d", zero_word))  zero_word    = 0;
        if (!$value$plusargs("stuck_toggle=%d", stuck_toggle)) stuck_toggle = 0;
        if (!$value$plusargs("rotation=%d", rotation))    rotation     = 0;
        if (!$value$plusargs("restarts=%d", restarts))    restarts     = 0;
        if (rotation < 0 || rotation > 3) $fatal(1, "training_tb: +rotation=%0d outside 0..3", rotation);
        if (zero_word < 0 || zero_word > 2) $fatal(1, "training_tb: +zero_word=%0d outside 0..2", zero_word);
        zero_now = (zero_word == 1);
        trace_file = 0;
        if (trace_path != "") trace_file = $fopen(trace_path, "w");
        if (trace_path != "" && trace_file == 0) $fatal(1, "training_tb: cannot write %s", trace_path);
        if (trace_file != 0) $fdisplay(trace_file, "# step state ctle slicer threshold count expected order");
        steps = 0;

        repeat (8) @(posedge clk250);
        rst_n     = 1'b1;
        released  = $realtime;
        lock_time = 0;

        fork
            begin
                @(posedge locked or posedge error);
            end
            begin
                #(longint'(limit_us) * 1000000);
            end
        join_any
        disable fork;
        if (locked) lock_time = $realtime;

        errors_before = '0;
        errors_after  = '0;

        // restarts through CONTROL once locked, each waited out to the next lock
        relocks = 0;
        for (int restart = 0; restart < restarts && locked && zero_word != 2; restart++) begin
            write_register(8'h04, 32'h1);
            repeat (4) @(posedge clk125);
            if (locked) break;
            fork
                @(posedge locked or posedge error);
                #(longint'(limit_us) * 1000000);
            join_any
            disable fork;
            if (locked) relocks++;
        end

        // words of zeros once locked, then wait for the logic to leave lock
        if (locked && zero_word == 2) begin
            zero_now = 1'b1;
            fork
                @(posedge error);
                #20000000;
            join_any
            disable fork;
        end else if (locked) begin
            read_register(8'h10, errors_before);
            repeat (soak_words) @(posedge clk125);
            read_register(8'h10, errors_after);
        end

        read_register(8'h08, status);
        read_register(8'h0C, ctle);
        read_register(8'h14, step_count);
        read_register(8'h18, lock_cycles);
        read_register(8'h1C, flags);
        for (int i = 0; i < 6; i++) read_register(8'h20 + 8'(4*i), slicer[i]);
        for (int i = 0; i < 6; i++) read_register(8'h40 + 8'(4*i), nominal[i]);
        read_register(8'h00, value);

        result = $fopen(result_path, "w");
        if (result == 0) $fatal(1, "training_tb: cannot write %s", result_path);
        $fdisplay(result, "identity %0d", value);
        $fdisplay(result, "locked %0d", locked);
        $fdisplay(result, "error %0d", error);
        $fdisplay(result, "state %0d", status[3:0]);
        $fdisplay(result, "synced %0d", status[6]);
        $fdisplay(result, "rotation %0d", status[8:7]);
        $fdisplay(result, "error_slicer %0d", status[11:9]);
        $fdisplay(result, "timeout_state %0d", status[15:12]);
        $fdisplay(result, "error_flags %0d", flags);
        $fdisplay(result, "training_ns %0.3f", (lock_time != 0) ? (lock_time - released) / 1000.0 : -1.0);
        $fdisplay(result, "lock_cycles %0d", lock_cycles);
        $fdisplay(result, "steps %0d", step_count);
        $fdisplay(result, "hf %0d", ctle[2:0]);
        $fdisplay(result, "lf %0d", ctle[4:3]);
        $fdisplay(result, "kept_width %0d", ctle[22:16]);
        $fdisplay(result, "relocks %0d", relocks);
        $fdisplay(result, "soak_symbols %0d", locked ? 128 * soak_words : 0);
        $fdisplay(result, "soak_errors %0d", errors_after - errors_before);
        for (int i = 0; i < 6; i++) begin
            $fdisplay(result, "slicer %0d trim %0d thr %0d low %0d high %0d low_full %0d high_full %0d",
                      i, $signed(slicer[i][5:0]), $signed(slicer[i][13:8]),
                      $signed(slicer[i][22:16]), $signed(slicer[i][30:24]),
                      slicer[i][14], slicer[i][15]);
            $fdisplay(result, "nominal %0d low %0d high %0d open %0d",
                      i, $signed(nominal[i][6:0]), $signed(nominal[i][14:8]), nominal[i][16]);
        end
        $fclose(result);
        if (trace_file != 0) $fclose(trace_file);
        $finish;
    end

endmodule
