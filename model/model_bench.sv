// =============================================================================
// model_bench.sv    pulse and codeword runs of rx_model
// =============================================================================
`timescale 1ns / 1ps

module model_bench;
    import model_params::*;

    localparam int CODEWORD_SYMBOLS = 2720;    // RS(544,514): 5440 bits
    localparam int RS_SYMBOL        = 5;       // ten bits, five PAM4 symbols

    logic         clk250 = 1'b0;
    logic         rst_n  = 1'b0;
    logic [2:0]   hf_code;
    logic [1:0]   lf_code;
    logic         mute   = 1'b0;
    logic         ped_en = 1'b1;
    logic [35:0]  thr_codes;
    logic [127:0] des_word;

    rx_model dut (
        .clk250    (clk250),
        .rst_n     (rst_n),
        .hf_code   (hf_code),
        .lf_code   (lf_code),
        .mute      (mute),
        .ped_en    (ped_en),
        .thr_codes (thr_codes),
        .des_word  (des_word)
    );

    always #2 clk250 = ~clk250;

    // -------------------------------------------------------------------------
    // Reference pattern
    // -------------------------------------------------------------------------
    logic [6:0] reference = 7'h7F;

    function automatic logic reference_bit();
        logic bit_out = reference[6] ^ reference[5];
        reference = {reference[5:0], bit_out};
        return bit_out;
    endfunction

    // -------------------------------------------------------------------------
    // Plusargs
    // -------------------------------------------------------------------------
    function automatic int whole(input string name, input int low, input int high);
        string  text;
        longint value;
        require($value$plusargs({name, "=%s"}, text), $sformatf("+%s=N is required", name));
        require(is_number(text) && $sscanf(text, "%d", value) == 1 && value >= low && value <= high,
                $sformatf("+%s=%s outside %0d..%0d", name, text, low, high));
        return int'(value);
    endfunction

    function automatic logic [35:0] threshold_codes();
        string  text, word;
        int     count, value;
        logic [35:0] codes;
        require($value$plusargs("thr=%s", text), "+thr=C0,C1,C2,C3,C4,C5 is required");
        text  = {text, ","};
        word  = "";
        count = 0;
        for (int index = 0; index < text.len(); index++) begin
            if (text[index] == ",") begin
                require(count < 6 && is_number(word) && $sscanf(word, "%d", value) == 1
                        && value >= -32 && value <= 31,
                        $sformatf("+thr: '%s' is not a code in -32..31", word));
                codes[6 * count +: 6] = value[5:0];
                count++;
                word = "";
            end else begin
                word = {word, string'(text[index])};
            end
        end
        require(count == 6, $sformatf("+thr has %0d codes, expected 6", count));
        return codes;
    endfunction

    // symbols whose received LSB is inverted, a known error pattern
    bit flips [longint];

    function automatic void read_flips();
        string  path, line;
        int     file;
        longint index;
        if (!$value$plusargs("flips=%s", path)) return;
        file = $fopen(path, "r");
        require(file != 0, $sformatf("cannot open %s", path));
        while ($fgets(line, file) > 0) begin
            words.delete();
            split(line, words);
            if (words.size() == 0) continue;
            require(words.size() == 1 && is_number(words[0]) && $sscanf(words[0], "%d", index) == 1
                    && index >= 0, $sformatf("%s: '%s' is not a symbol index", path, line));
            flips[index] = 1;
        end
        $fclose(file);
    endfunction

    // -------------------------------------------------------------------------
    // Runs
    // -------------------------------------------------------------------------
    string  mode, path;
    int     code;
    longint total, checked, symbol_errors, bit_errors, rs_errors, worst, in_codeword, last_rs;
    longint codewords;

    // rx_model loads the parameters at time zero
    initial begin
        #1;
        require($value$plusargs("mode=%s", mode), "+mode=pulse|wave|long is required");
        code = whole("ctle", 0, CODES - 1);
        {hf_code, lf_code} = 5'(code);
        thr_codes = '0;

        require(mode == "pulse" || mode == "wave" || mode == "long",
                $sformatf("+mode=%s, expected pulse, wave or long", mode));
        if (mode == "pulse")     pulse_run();
        else if (mode == "wave") wave_run();
        else                     long_run();
        $finish;
    end

    // -------------------------------------------------------------------------
    // Pulse run
    // -------------------------------------------------------------------------
    task automatic pulse_run();
        require($value$plusargs("out=%s", path), "+out=PATH is required");
        dut.u_pulse.write(code, path);
        $display("ts = %.9e", dut.u_pulse.sampling_time[code]);
    endtask

    // -------------------------------------------------------------------------
    // Waveform run
    // -------------------------------------------------------------------------
    task automatic wave_run();
        real pattern [];
        require($value$plusargs("out=%s", path), "+out=PATH is required");
        pattern = new[127];
        foreach (pattern[n]) pattern[n] = levels[dut.u_tx.period_symbol(n)];
        dut.u_pulse.write_wave(code, pattern, whole("symbols", 1, 1000000), whole("per_ui", 1, 256), path);
    endtask

    // -------------------------------------------------------------------------
    // Codeword run
    // -------------------------------------------------------------------------
    task automatic long_run();
        total     = whole("symbols", 1, 2000000000);
        thr_codes = threshold_codes();
        if ($test$plusargs("mute=")) mute = 1'(whole("mute", 0, 1));
        if ($test$plusargs("ped=")) ped_en = 1'(whole("ped", 0, 1));
        read_flips();

        repeat (2) @(negedge clk250);
        rst_n = 1'b1;
        repeat (LATENCY + 1) @(negedge clk250);

        checked       = 0;
        symbol_errors = 0;
        bit_errors    = 0;
        rs_errors     = 0;
        worst         = 0;
        in_codeword   = 0;
        codewords     = 0;
        last_rs       = -1;
        while (checked < total) begin
            for (int n = 0; n < 64 && checked < total; n++) begin
                int   p = n % 2, k = (n / 2) % 4, j = n / 8;
                logic msb, lsb, sent_msb, sent_lsb;
                longint rs;
                msb      = des_word[8 * (8 * p + k) + j];
                lsb      = des_word[8 * (8 * p + 4 + k) + j] ^ flips.exists(checked);
                sent_msb = reference_bit();
                sent_lsb = reference_bit();
                bit_errors += longint'(msb != sent_msb) + longint'(lsb != sent_lsb);

                if (msb != sent_msb || lsb != sent_lsb) begin
                    symbol_errors++;
                    rs = checked / RS_SYMBOL;
                    if (rs != last_rs) begin
                        in_codeword++;
                        last_rs = rs;
                    end
                end
                checked++;

                // close a codeword
                if (checked % CODEWORD_SYMBOLS == 0) begin
                    codewords++;
                    rs_errors += in_codeword;
                    if (in_codeword > worst) worst = in_codeword;
                    in_codeword = 0;
                end
            end
            @(negedge clk250);
        end

        $display("symbols = %0d", checked);
        $display("symbol_errors = %0d", symbol_errors);
        $display("bit_errors = %0d", bit_errors);
        $display("codewords = %0d", codewords);
        $display("rs_symbol_errors = %0d", rs_errors);
        $display("worst_codeword_symbol_errors = %0d", worst);
        $display("ts = %.9e", dut.u_pulse.sampling_time[code]);
        $display("h0 = %.9e", dut.u_pulse.tap[code][PRE_TAPS]);
    endtask

endmodule
