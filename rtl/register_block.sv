// =============================================================================
// register_block.sv    control and status registers
// =============================================================================

module register_block (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_write,
    input  logic        reg_read,
    output logic [31:0] reg_rdata,
    output logic        restart,
    output logic        clear_errors,
    input  logic [3:0]  state,
    input  logic [3:0]  timeout_state,
    input  logic        locked,
    input  logic        error,
    input  logic        synced,
    input  logic [1:0]  rotation,
    input  logic [2:0]  error_slicer,
    input  logic [2:0]  hf_code,
    input  logic [1:0]  lf_code,
    input  logic [4:0]  kept_code,
    input  logic [6:0]  kept_width,
    input  logic [31:0] error_count,
    input  logic [15:0] steps,
    input  logic [35:0] trims,
    input  logic [35:0] thresholds,
    input  logic [41:0] kept_low,
    input  logic [41:0] kept_high,
    input  logic [5:0]  kept_low_full,
    input  logic [5:0]  kept_high_full,
    input  logic [41:0] nominal_low,
    input  logic [41:0] nominal_high,
    input  logic [5:0]  nominal_open
);

    // ---------------------------------------------------------------------------
    // Address map
    // ---------------------------------------------------------------------------

    localparam logic [7:0] ADDR_ID          = 8'h00;
    localparam logic [7:0] ADDR_CONTROL     = 8'h04;
    localparam logic [7:0] ADDR_STATUS      = 8'h08;
    localparam logic [7:0] ADDR_CTLE        = 8'h0C;
    localparam logic [7:0] ADDR_ERROR_COUNT = 8'h10;
    localparam logic [7:0] ADDR_STEPS       = 8'h14;
    localparam logic [7:0] ADDR_LOCK_TIME   = 8'h18;
    localparam logic [7:0] ADDR_ERROR_FLAGS = 8'h1C;
    localparam logic [7:0] ADDR_SLICER      = 8'h20;
    localparam logic [7:0] ADDR_NOMINAL     = 8'h40;

    localparam logic [31:0] IDENTITY        = 32'h4858_0001;

    logic [31:0] lock_time;
    logic [7:0]  error_flags;
    logic [31:0] read_value;

    // ---------------------------------------------------------------------------
    // Strobes and counters
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart      <= 1'b0;
            clear_errors <= 1'b0;
            lock_time    <= '0;
            error_flags  <= '0;
        end else begin
            restart      <= reg_write && reg_addr == ADDR_CONTROL && reg_wdata[0];
            clear_errors <= reg_write && reg_addr == ADDR_CONTROL && reg_wdata[1];

            if (restart)
                lock_time <= '0;
            else if (!locked && !error && lock_time != '1)
                lock_time <= lock_time + 32'd1;

            if (restart) begin
                error_flags <= '0;
            end else begin
                case (state)
                    4'd8:  error_flags[1] <= 1'b1;
                    4'd9:  error_flags[2] <= 1'b1;
                    4'd10: error_flags[3] <= 1'b1;
                    4'd11: error_flags[4] <= 1'b1;
                    4'd12: error_flags[5] <= 1'b1;
                    4'd13: error_flags[6] <= 1'b1;
                    4'd14: error_flags[7] <= 1'b1;
                    default: ;
                endcase
                if (state == 4'd8 || state == 4'd9 || state == 4'd10) error_flags[0] <= 1'b1;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Read
    // ---------------------------------------------------------------------------

    always_comb begin
        read_value = '0;
        case (reg_addr)
            ADDR_ID:          read_value = IDENTITY;
            ADDR_STATUS:      read_value = {16'd0, timeout_state, error_slicer, rotation, synced, error, locked, state};
            ADDR_CTLE:        read_value = {9'd0, kept_width, 3'd0, kept_code, 3'd0, lf_code, hf_code};
            ADDR_ERROR_COUNT: read_value = error_count;
            ADDR_STEPS:       read_value = {16'd0, steps};
            ADDR_LOCK_TIME:   read_value = lock_time;
            ADDR_ERROR_FLAGS: read_value = {24'd0, error_flags};
            default: begin
                for (int i = 0; i < 6; i++) begin
                    if (reg_addr == ADDR_SLICER + 8'(4*i))
                        read_value = {1'b0, kept_high[7*i +: 7], 1'b0, kept_low[7*i +: 7],
                                      kept_high_full[i], kept_low_full[i], thresholds[6*i +: 6],
                                      2'd0, trims[6*i +: 6]};
                    if (reg_addr == ADDR_NOMINAL + 8'(4*i))
                        read_value = {15'd0, nominal_open[i], 1'b0, nominal_high[7*i +: 7],
                                      1'b0, nominal_low[7*i +: 7]};
                end
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)        reg_rdata <= '0;
        else if (reg_read) reg_rdata <= read_value;
    end

endmodule
