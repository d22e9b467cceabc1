// =============================================================================
// clock_divider.sv    clk125 from clk250 by one flop
// =============================================================================

module clock_divider (
    input  logic clk250,
    input  logic rst_n,
    output logic clk125
);

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) clk125 <= 1'b0;
        else        clk125 <= ~clk125;
    end

endmodule
