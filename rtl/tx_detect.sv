// ============================================================================
// tx_detect.sv  Settling wait, strobe and sampling of tx_dcd
// ============================================================================

module tx_detect #(
    parameter int SETTLE_CYCLES = 188
) (
    input  logic       clk187,
    input  logic       rst_n,
    input  logic       request,
    input  logic [1:0] select_in,
    input  logic       swap_in,
    input  logic [3:0] settle_us,
    input  logic       dcd_out,
    output logic [1:0] dcd_sel,
    output logic       swap,
    output logic       strobe,
    output logic       valid,
    output logic       decision
);

    typedef enum logic [1:0] {IDLE, SETTLE, STROBE, SAMPLE} state_t;

    state_t     state;
    logic [7:0] cycles;
    logic [3:0] units;
    logic [3:0] units_last;
    logic [1:0] sync;

    // A setting of 0 still waits one unit.
    assign units_last = (settle_us == 4'd0) ? 4'd0 : settle_us - 4'd1;

    // dcd_out comes from the StrongARM latch, asynchronous to clk187
    always_ff @(posedge clk187 or negedge rst_n) begin
        if (!rst_n)
            sync <= '0;
        else
            sync <= {sync[0], dcd_out};
    end

    // Decision sequence
    // Select and swap change on the request, so every strobe has the whole
    // settling wait behind it, counted from that edge.
    always_ff @(posedge clk187 or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            cycles   <= '0;
            units    <= '0;
            dcd_sel  <= 2'b00;
            swap     <= 1'b0;
            strobe   <= 1'b0;
            valid    <= 1'b0;
            decision <= 1'b0;
        end else begin
            valid <= 1'b0;
            case (state)
                IDLE:
                    if (request) begin
                        dcd_sel <= select_in;
                        swap    <= swap_in;
                        cycles  <= '0;
                        units   <= '0;
                        state   <= SETTLE;
                    end

                SETTLE:
                    if (cycles == 8'(SETTLE_CYCLES - 1)) begin
                        cycles <= '0;
                        if (units >= units_last) begin
                            strobe <= 1'b1;
                            state  <= STROBE;
                        end else begin
                            units <= units + 4'd1;
                        end
                    end else begin
                        cycles <= cycles + 8'd1;
                    end

                // Strobe high for two cycles
                STROBE: begin
                    cycles <= cycles + 8'd1;
                    if (cycles == 8'd1) begin
                        strobe <= 1'b0;
                        cycles <= '0;
                        state  <= SAMPLE;
                    end
                end

                // Two cycles through the synchronizer, one spare
                SAMPLE: begin
                    cycles <= cycles + 8'd1;
                    if (cycles == 8'd2) begin
                        decision <= sync[1];
                        valid    <= 1'b1;
                        cycles   <= '0;
                        state    <= IDLE;
                    end
                end

                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule
