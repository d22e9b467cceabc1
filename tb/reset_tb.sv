// =============================================================================
// reset_tb.sv    unknown outputs after reset, Icarus
// =============================================================================

`timescale 1ps/1ps

module reset_tb;

    logic         clk250     = 1'b0;
    logic         rst_n      = 1'b1;
    logic [127:0] des_word   = '0;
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

    int           unknowns;
    int           checks;

    always #2000 clk250 = ~clk250;

    hurdlerx_logic u_logic (.*);

    // ---------------------------------------------------------------------------
    // Output check
    // ---------------------------------------------------------------------------

    task automatic check_outputs(input string when);
        logic [341:0] outputs;
        int           count;
        outputs = {reg_rdata, clk125, hf_code, lf_code, mute, ped_en, thr_codes, word, word_valid,
                   locked, error};
        count = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
        if (count != 0) $display("unknown output bits: %0d %s", count, when);
        unknowns += count;
        checks++;
    endtask

    // ---------------------------------------------------------------------------
    // Run
    // ---------------------------------------------------------------------------

    // A PRBS-like word keeps the data path busy while the outputs are checked.
    always @(posedge clk250) begin
        des_toggle <= ~des_toggle;
        if (rst_n) des_word <= {des_word[126:0], des_word[127] ^ des_word[96] ^ 1'b1};
    end

    initial begin
        unknowns = 0;
        checks   = 0;

        // asynchronous assertion before any clock edge
        #500 rst_n = 1'b0;
        #500;
        check_outputs("in reset, before the first clock edge");
        repeat (4) @(posedge clk250);
        #100 check_outputs("in reset");

        @(negedge clk250) rst_n = 1'b1;
        for (int cycle = 0; cycle < 400; cycle++) begin
            @(negedge clk250);
            check_outputs($sformatf("%0d clk250 cycles after release", cycle));
        end

        for (int address = 0; address < 256; address += 4) begin
            @(negedge clk125);
            reg_addr = 8'(address);
            reg_read = 1'b1;
            @(negedge clk125);
            reg_read = 1'b0;
            check_outputs($sformatf("after reading register 0x%02x", address));
        end

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
