// ============================================================================
// tx_prbs.sv  PRBS7 and PRBS15 generator, 16 bits a cycle
// ============================================================================

module tx_prbs (
    input  logic        clk187,
    input  logic        rst_n,
    input  logic        run,
    input  logic        order15,
    output logic [15:0] bits
);

    localparam logic [14:0] SEED = 15'h7fff;

    logic [14:0] state;
    logic [14:0] state_next;
    logic        running;
    logic        order15_last;
    logic [14:0] base;

    // Restart from the seed on entry and on a change of order
    assign base = (running && order15 == order15_last) ? state : SEED;

    // Sixteen Fibonacci steps
    // The feedback bit is also the bit sent, and bit 0 goes first.
    function automatic logic [30:0] advance(input logic [14:0] from, input logic long_order);
        logic [14:0] s;
        logic [15:0] sent;
        logic        feedback;
        s = from;
        sent = '0;
        for (int n = 0; n < 16; n++) begin
            if (long_order) begin
                feedback = s[14] ^ s[13];
                s = {s[13:0], feedback};
            end else begin
                feedback = s[6] ^ s[5];
                s = {8'h00, s[5:0], feedback};
            end
            sent[n] = feedback;
        end
        return {s, sent};
    endfunction

    assign {state_next, bits} = advance(base, order15);

    always_ff @(posedge clk187 or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SEED;
            running      <= 1'b0;
            order15_last <= 1'b0;
        end else begin
            state        <= run ? state_next : SEED;
            running      <= run;
            order15_last <= order15;
        end
    end

endmodule
