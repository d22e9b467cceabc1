// =============================================================================
// logic_unreset_top.sv    reset-test input with an output left unreset
// =============================================================================

// Deliberate test input, not a design: a stand-in for hurdlerx_logic whose
// error output comes from a flop with no reset, so that it stays unknown.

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

    assign reg_rdata  = '0;
    assign hf_code    = '0;
    assign lf_code    = '0;
    assign mute       = 1'b1;
    assign ped_en     = 1'b0;
    assign thr_codes  = '0;
    assign word       = '0;
    assign word_valid = 1'b0;
    assign locked     = 1'b0;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) clk125 <= 1'b0;
        else        clk125 <= ~clk125;
    end

    always_ff @(posedge clk250) error <= error;

endmodule
