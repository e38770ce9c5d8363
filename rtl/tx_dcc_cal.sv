// ============================================================================
// tx_dcc_cal.sv  Duty-cycle search in both detector input orders
// ============================================================================

module tx_dcc_cal #(
    parameter bit DECISION_LOWERS_CODE = 1'b1
) (
    input  logic       clk187,
    input  logic       rst_n,
    input  logic       start,
    input  logic       force_code,
    input  logic [6:0] start_code,
    output logic [6:0] code,
    output logic       request,
    output logic       swap,
    input  logic       valid,
    input  logic       decision,
    output logic [6:0] flip0,
    output logic [6:0] flip1,
    output logic       range_flag,
    output logic       done
);

    typedef enum logic [2:0] {IDLE, FIRST, STEP, WAIT, FINISH} state_t;

    state_t state;
    logic   first_decision;
    logic   step_down;
    logic   at_end;
    logic   down_now;
    logic   [6:0] flip_code;
    logic   [6:0] flip_mean;
    logic   [6:0] entry_code;

    // Direction from a decision
    // swap = 0 reads avg(main) > avg(mainb) as 1, swap = 1 reads the opposite.
    assign down_now  = decision ^ swap ^ ~DECISION_LOWERS_CODE;
    assign at_end    = step_down ? (code == 7'd0) : (code == 7'd127);

    // The flip code is the lower of the two codes either side of the change,
    // so it does not depend on the direction of approach.
    assign flip_code = step_down ? code : code - 7'd1;
    assign flip_mean = 7'((8'(flip0) + 8'(flip1) + 8'd1) >> 1);

    always_ff @(posedge clk187 or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            code           <= 7'd64;
            entry_code     <= 7'd64;
            request        <= 1'b0;
            swap           <= 1'b0;
            first_decision <= 1'b0;
            step_down      <= 1'b0;
            flip0          <= '0;
            flip1          <= '0;
            range_flag     <= 1'b0;
            done           <= 1'b0;
        end else begin
            request <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        code       <= start_code;
                        entry_code <= start_code;
                        swap       <= 1'b0;
                        range_flag <= 1'b0;
                        done       <= 1'b0;
                        request    <= 1'b1;
                        state      <= FIRST;
                    end else if (force_code) begin
                        code <= start_code;
                    end

                // Decision at the starting code sets the direction
                FIRST:
                    if (valid) begin
                        first_decision <= decision;
                        step_down      <= down_now;
                        state          <= STEP;
                    end

                // A range-out returns the code to the flip of order 0, or to the
                // entry code when order 0 ran out, and never leaves it at the
                // range end. Order 1 only runs after order 0 has flipped.
                STEP:
                    if (at_end) begin
                        if (swap) begin
                            flip1 <= code;
                            code  <= flip0;
                        end else begin
                            flip0 <= code;
                            code  <= entry_code;
                        end
                        range_flag <= 1'b1;
                        done       <= 1'b1;
                        state      <= IDLE;
                    end else begin
                        code    <= step_down ? code - 7'd1 : code + 7'd1;
                        request <= 1'b1;
                        state   <= WAIT;
                    end

                WAIT:
                    if (valid) begin
                        if (decision == first_decision) begin
                            state <= STEP;
                        end else if (!swap) begin
                            flip0   <= flip_code;
                            swap    <= 1'b1;
                            request <= 1'b1;
                            state   <= FIRST;
                        end else begin
                            flip1 <= flip_code;
                            state <= FINISH;
                        end
                    end

                // Mean of the flip codes, a half rounded up
                FINISH: begin
                    code  <= flip_mean;
                    done  <= 1'b1;
                    state <= IDLE;
                end

                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule
