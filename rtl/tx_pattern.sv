// ============================================================================
// tx_pattern.sv  Gearbox and pattern select for the serializer
// ============================================================================

module tx_pattern (
    input  logic        clk187,
    input  logic        rst_n,
    input  logic [2:0]  pattern,
    input  logic [31:0] word,
    output logic        word_clk,
    output logic [15:0] d16
);

    localparam logic [2:0] MISSION = 3'd0;
    localparam logic [2:0] PRBS7   = 3'd1;
    localparam logic [2:0] PRBS15  = 3'd2;
    localparam logic [2:0] ALT1010 = 3'd3;

    logic        half;
    logic [15:0] upper;
    logic [15:0] prbs_bits;

    tx_prbs prbs (
        .clk187  (clk187),
        .rst_n   (rst_n),
        .run     (pattern == PRBS7 || pattern == PRBS15),
        .order15 (pattern == PRBS15),
        .bits    (prbs_bits)
    );

    // Word clock
    // The word source launches on the rising edge of word_clk, so the word
    // is taken one clk187 cycle later, when it has had a whole cycle to settle.
    always_ff @(posedge clk187 or negedge rst_n) begin
        if (!rst_n) begin
            half  <= 1'b0;
            upper <= '0;
        end else begin
            half <= ~half;
            if (half)
                upper <= word[31:16];
        end
    end

    assign word_clk = half;

    // Output word
    always_ff @(posedge clk187 or negedge rst_n) begin
        if (!rst_n)
            d16 <= '0;
        else
            case (pattern)
                MISSION: d16 <= half ? word[15:0] : upper;
                PRBS7,
                PRBS15:  d16 <= prbs_bits;
                ALT1010: d16 <= 16'h5555;
                default: d16 <= '0;
            endcase
    end

endmodule
