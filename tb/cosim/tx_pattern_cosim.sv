// ============================================================================
// tx_pattern_cosim.sv  tx_pattern and mission word source under d_cosim
// ============================================================================

`timescale 1ps/1ps

// d_cosim maps the first node of each instance list to the top bit, so the
// deck lists controls as pattern[2:0], rst_n, clk187 and d16 from bit 15 down.
module tx_pattern_cosim (
    input  logic [4:0]  controls,
    output logic [15:0] d16
);

    logic        clk187;
    logic        rst_n;
    logic [2:0]  pattern;
    logic        word_clk;
    logic [31:0] word;
    logic [31:0] words [16];
    logic [3:0]  index;

    assign {pattern, rst_n, clk187} = controls;

    // Word source
    // mission_words.hex is copied into the run folder, where ngspice starts.
    // The bench reads the start message in the ngspice log, because d_cosim
    // gives no error when its library fails to load.
    initial begin
        $readmemh("mission_words.hex", words);
        $display("tx_pattern_cosim: running");
    end

    always_ff @(posedge word_clk or negedge rst_n) begin
        if (!rst_n)
            index <= '0;
        else
            index <= index + 4'd1;
    end

    assign word = words[index];

    tx_pattern gearbox (
        .clk187   (clk187),
        .rst_n    (rst_n),
        .pattern  (pattern),
        .word     (word),
        .word_clk (word_clk),
        .d16      (d16)
    );

endmodule
