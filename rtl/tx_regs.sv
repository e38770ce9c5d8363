// ============================================================================
// tx_regs.sv  Host register block
// ============================================================================

module tx_regs (
    input  logic       clk187,
    input  logic       rst_n,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic [2:0] mode,
    output logic [3:0] post,
    output logic [1:0] pre,
    output logic [2:0] swing,
    output logic [6:0] dcc_code,
    output logic       dcc_override,
    output logic [7:0] bias_timeout_us,
    output logic [7:0] cm_timeout_us,
    output logic [3:0] settle_us,
    input  logic       range_flag,
    input  logic       cm_timeout,
    input  logic       bias_timeout,
    input  logic       cal_done,
    input  logic       running,
    input  logic [6:0] flip0,
    input  logic [6:0] flip1,
    input  logic [6:0] code
);

    // ------------------------------------------------------------------------
    // Address map
    // ------------------------------------------------------------------------

    localparam logic [3:0] A_MODE    = 4'h0;
    localparam logic [3:0] A_TAPS    = 4'h1;
    localparam logic [3:0] A_SWING   = 4'h2;
    localparam logic [3:0] A_DCC     = 4'h3;
    localparam logic [3:0] A_BIAS_TO = 4'h4;
    localparam logic [3:0] A_CM_TO   = 4'h5;
    localparam logic [3:0] A_SETTLE  = 4'h6;
    localparam logic [3:0] A_STATUS  = 4'h7;
    localparam logic [3:0] A_FLIP0   = 4'h8;
    localparam logic [3:0] A_FLIP1   = 4'h9;
    localparam logic [3:0] A_CODE    = 4'ha;

    // ------------------------------------------------------------------------
    // Writable fields
    // ------------------------------------------------------------------------

    always_ff @(posedge clk187 or negedge rst_n) begin
        if (!rst_n) begin
            mode            <= 3'd0;
            post            <= 4'd0;
            pre             <= 2'd0;
            swing           <= 3'd4;
            dcc_code        <= 7'd64;
            dcc_override    <= 1'b0;
            bias_timeout_us <= 8'd20;
            cm_timeout_us   <= 8'd20;
            settle_us       <= 4'd2;
        end else if (we) begin
            case (addr)
                A_MODE:    mode <= wdata[2:0];
                A_TAPS:    {pre, post} <= wdata[5:0];
                A_SWING:   swing <= wdata[2:0];
                A_DCC:     {dcc_override, dcc_code} <= wdata;
                A_BIAS_TO: bias_timeout_us <= wdata;
                A_CM_TO:   cm_timeout_us <= wdata;
                A_SETTLE:  settle_us <= wdata[3:0];
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Read-back, one cycle after the address
    // ------------------------------------------------------------------------

    always_ff @(posedge clk187 or negedge rst_n) begin
        if (!rst_n)
            rdata <= '0;
        else
            case (addr)
                A_MODE:    rdata <= {5'd0, mode};
                A_TAPS:    rdata <= {2'd0, pre, post};
                A_SWING:   rdata <= {5'd0, swing};
                A_DCC:     rdata <= {dcc_override, dcc_code};
                A_BIAS_TO: rdata <= bias_timeout_us;
                A_CM_TO:   rdata <= cm_timeout_us;
                A_SETTLE:  rdata <= {4'd0, settle_us};
                A_STATUS:  rdata <= {3'd0, running, cal_done, bias_timeout, cm_timeout, range_flag};
                A_FLIP0:   rdata <= {1'b0, flip0};
                A_FLIP1:   rdata <= {1'b0, flip1};
                A_CODE:    rdata <= {1'b0, code};
                default:   rdata <= '0;
            endcase
    end

endmodule
