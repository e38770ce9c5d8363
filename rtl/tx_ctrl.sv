// ============================================================================
// tx_ctrl.sv  Transmitter slice logic, top level
// ============================================================================

module tx_ctrl #(
    parameter bit DECISION_LOWERS_CODE = 1'b1,
    parameter int SETTLE_CYCLES        = 188
) (
    input  logic        clk187,
    input  logic        rst_n,

    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,

    input  logic [31:0] word,
    output logic        word_clk,

    output logic [15:0] d16,
    output logic        bias_en,
    output logic        idle,
    output logic [6:0]  code,
    output logic [2:0]  swing,
    output logic [3:0]  post,
    output logic [1:0]  pre,
    output logic [1:0]  dcd_sel,
    output logic        swap,
    output logic        strobe,
    input  logic        dcd_out
);

    logic [2:0] mode;
    logic [2:0] pattern;
    logic [6:0] dcc_code;
    logic       dcc_override;
    logic [7:0] bias_timeout_us;
    logic [7:0] cm_timeout_us;
    logic [3:0] settle_us;

    logic       seq_request;
    logic [1:0] seq_select;
    logic       cal_request;
    logic       cal_swap;
    logic       cal_start;
    logic       calibrating;
    logic       valid;
    logic       decision;

    logic [6:0] flip0;
    logic [6:0] flip1;
    logic       range_flag;
    logic       cal_done;
    logic       bias_timeout;
    logic       cm_timeout;
    logic       running;

    tx_regs regs (
        .clk187          (clk187),
        .rst_n           (rst_n),
        .addr            (addr),
        .wdata           (wdata),
        .we              (we),
        .rdata           (rdata),
        .mode            (mode),
        .post            (post),
        .pre             (pre),
        .swing           (swing),
        .dcc_code        (dcc_code),
        .dcc_override    (dcc_override),
        .bias_timeout_us (bias_timeout_us),
        .cm_timeout_us   (cm_timeout_us),
        .settle_us       (settle_us),
        .range_flag      (range_flag),
        .cm_timeout      (cm_timeout),
        .bias_timeout    (bias_timeout),
        .cal_done        (cal_done),
        .running         (running),
        .flip0           (flip0),
        .flip1           (flip1),
        .code            (code)
    );

    tx_sequencer sequencer (
        .clk187          (clk187),
        .rst_n           (rst_n),
        .mode            (mode),
        .bias_timeout_us (bias_timeout_us),
        .cm_timeout_us   (cm_timeout_us),
        .override        (dcc_override),
        .bias_en         (bias_en),
        .idle            (idle),
        .pattern         (pattern),
        .request         (seq_request),
        .select          (seq_select),
        .valid           (valid),
        .decision        (decision),
        .cal_start       (cal_start),
        .calibrating     (calibrating),
        .cal_done        (cal_done),
        .cal_range       (range_flag),
        .bias_timeout    (bias_timeout),
        .cm_timeout      (cm_timeout),
        .running         (running)
    );

    tx_dcc_cal #(
        .DECISION_LOWERS_CODE (DECISION_LOWERS_CODE)
    ) dcc_cal (
        .clk187     (clk187),
        .rst_n      (rst_n),
        .start      (cal_start),
        .force_code (dcc_override),
        .start_code (dcc_code),
        .code       (code),
        .request    (cal_request),
        .swap       (cal_swap),
        .valid      (valid && calibrating),
        .decision   (decision),
        .flip0      (flip0),
        .flip1      (flip1),
        .range_flag (range_flag),
        .done       (cal_done)
    );

    // The search and the sequencer share one detector.
    tx_detect #(
        .SETTLE_CYCLES (SETTLE_CYCLES)
    ) detect (
        .clk187    (clk187),
        .rst_n     (rst_n),
        .request   (seq_request || cal_request),
        .select_in (calibrating ? 2'b00 : seq_select),
        .swap_in   (calibrating && cal_swap),
        .settle_us (settle_us),
        .dcd_out   (dcd_out),
        .dcd_sel   (dcd_sel),
        .swap      (swap),
        .strobe    (strobe),
        .valid     (valid),
        .decision  (decision)
    );

    tx_pattern pattern_gen (
        .clk187   (clk187),
        .rst_n    (rst_n),
        .pattern  (pattern),
        .word     (word),
        .word_clk (word_clk),
        .d16      (d16)
    );

endmodule
