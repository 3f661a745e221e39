// Output calibration: duty of I, duty of Q, then the skew of Q against I
//
// Each trim is found by two 4-bit successive-approximation searches on comp's decisions,
// one with chop at 0 and one at 1, and takes the mean of the two codes. Inside the
// comparator's offset both chop states give the same bit, so each search stops on its own
// side of the offset and the mean cancels it. A search that ends on code 0 or 15 refuses
// the calibration, and every trim goes back to its middle code.
module outcal #(
    parameter int SETTLE = 16,         // reference cycles from a code change to a decision
    // cmpout, with chop at 0, that asks for a higher code, one bit a trim (duty I, duty Q,
    // skew). A higher dtrim shortens the high time and lowers vsp - vsn, so a 1 asks for
    // more; a higher strim delays Q and raises it, so a 0 does.
    parameter logic [2:0] RAISE = 3'b011
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       cmpout,         // synchronised
    output logic [1:0] sel,
    output logic       chop,
    output logic       cmpclk,
    output logic [3:0] dtrimi,
    output logic [3:0] dtrimq,
    output logic [3:0] strimq,
    output logic       done,           // one-cycle pulse, ok or refused
    output logic       cal_done,
    output logic       cal_refused
);
    localparam logic [3:0] MID = 4'd8;

    typedef enum logic [2:0] {IDLE, SETTLING, FIRE, DECIDE} state_t;

    state_t state;
    logic [1:0] trim;                  // 0 duty I, 1 duty Q, 2 skew
    logic [3:0] code, first;
    logic [1:0] bit_index;
    logic [4:0] timer;
    logic [3:0] trial;
    logic raise, last_bit;
    logic [4:0] sum;
    logic [3:0] mean;

    assign trial    = code | (4'd1 << bit_index);
    assign raise    = (cmpout ^ chop) == RAISE[trim];
    assign last_bit = (bit_index == 0);
    assign sum      = {1'b0, first} + {1'b0, raise ? trial : code};
    assign mean     = 4'((sum + 5'd1) >> 1);

    // the trim under search shows the trial code, the others their results so far
    logic [3:0] result_di, result_dq, result_sq;

    always_comb begin
        dtrimi = result_di;
        dtrimq = result_dq;
        strimq = result_sq;
        if (state != IDLE)
            case (trim)
                2'd0:    dtrimi = trial;
                2'd1:    dtrimq = trial;
                default: strimq = trial;
            endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            trim        <= '0;
            code        <= '0;
            first       <= '0;
            bit_index   <= '0;
            timer       <= '0;
            sel         <= '0;
            chop        <= 1'b0;
            cmpclk      <= 1'b0;
            result_di   <= MID;
            result_dq   <= MID;
            result_sq   <= MID;
            done        <= 1'b0;
            cal_done    <= 1'b0;
            cal_refused <= 1'b0;
        end else if (abort) begin
            state     <= IDLE;
            cmpclk    <= 1'b0;
            chop      <= 1'b0;
            result_di <= MID;
            result_dq <= MID;
            result_sq <= MID;
            done      <= 1'b0;
            cal_done  <= 1'b0;
        end else if (start) begin
            state       <= SETTLING;
            trim        <= '0;
            sel         <= 2'd0;
            chop        <= 1'b0;
            code        <= '0;
            bit_index   <= 2'd3;
            timer       <= 5'(SETTLE - 1);
            cmpclk      <= 1'b0;
            result_di   <= MID;
            result_dq   <= MID;
            result_sq   <= MID;
            done        <= 1'b0;
            cal_done    <= 1'b0;
            cal_refused <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: ;

                SETTLING:
                    if (timer == 0) begin
                        cmpclk <= 1'b1;
                        timer  <= 5'd3;
                        state  <= FIRE;
                    end else begin
                        timer <= timer - 5'd1;
                    end

                // cmpclk stays high for the latch, then the synchronised bit is read
                FIRE:
                    if (timer == 0) state <= DECIDE;
                    else            timer <= timer - 5'd1;

                DECIDE: begin
                    cmpclk <= 1'b0;
                    timer  <= 5'(SETTLE - 1);
                    state  <= SETTLING;
                    if (!last_bit) begin
                        if (raise) code <= trial;
                        bit_index <= bit_index - 2'd1;
                    end else if (((raise ? trial : code) == 4'd0) || ((raise ? trial : code) == 4'd15)) begin
                        // a rail code: the trim range does not reach the balance
                        state       <= IDLE;
                        result_di   <= MID;
                        result_dq   <= MID;
                        result_sq   <= MID;
                        cal_refused <= 1'b1;
                        done        <= 1'b1;
                        chop        <= 1'b0;
                    end else if (!chop) begin
                        first     <= raise ? trial : code;
                        chop      <= 1'b1;
                        code      <= '0;
                        bit_index <= 2'd3;
                    end else begin
                        case (trim)
                            2'd0:    result_di <= mean;
                            2'd1:    result_dq <= mean;
                            default: result_sq <= mean;
                        endcase
                        chop      <= 1'b0;
                        code      <= '0;
                        bit_index <= 2'd3;
                        if (trim == 2'd2) begin
                            state    <= IDLE;
                            cal_done <= 1'b1;
                            done     <= 1'b1;
                        end else begin
                            trim <= trim + 2'd1;
                            sel  <= sel + 2'd1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end

endmodule
