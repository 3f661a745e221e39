// Start-up sequencer
//
// After reset it turns the bias on, waits for bgood, releases the dividers and runs the
// band search, which brings the ring up from band 0 one code at a time. It then releases
// the loop, waits for lock and calibrates the outputs, and tracking runs while locked.
// Loss of lock, a lock that never comes, or a write of NDIV start the search again.
module seq #(
    parameter int BIAS_WAIT    = 8,    // reference cycles from bgood to the dividers' release
    parameter int LOCK_WINDOWS = 16    // 256-cycle windows allowed for lock after release
) (
    input  logic clk,
    input  logic rst_n,
    input  logic run,
    input  logic relock,
    input  logic calibrate,
    input  logic tracking,
    input  logic manual,
    input  logic ndiv_written,
    input  logic bgood,                // synchronised
    input  logic search_done,
    input  logic search_ok,
    input  logic lock,
    input  logic lock_lost,
    input  logic cal_finished,
    output logic en,
    output logic div_rstn,
    output logic clear,                // search and tracking back to their start
    output logic search_start,
    output logic released,             // frc at 00 and lockdet running
    output logic hold,                 // pfd held in reset while frc forces vctl
    output logic cal_start,
    output logic cal_abort,
    output logic track_enable,
    output logic track_center,
    output logic lol                   // one-cycle pulse: lock lost or never reached
);
    typedef enum logic [2:0] {OFF, BIAS, DIVIDERS, SEARCH, RELEASE, CALIBRATE, RUN, FAILED} state_t;

    state_t state;
    logic [3:0] timer;
    logic [11:0] lock_timer;
    logic restart;

    assign restart = ndiv_written && (state == SEARCH || state == RELEASE || state == CALIBRATE ||
                                      state == RUN || state == FAILED);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= OFF;
            timer        <= '0;
            lock_timer   <= '0;
            en           <= 1'b0;
            div_rstn     <= 1'b0;
            clear        <= 1'b1;
            search_start <= 1'b0;
            released     <= 1'b0;
            hold         <= 1'b1;
            cal_start    <= 1'b0;
            cal_abort    <= 1'b0;
            track_center <= 1'b1;
            lol          <= 1'b0;
        end else begin
            clear        <= 1'b0;
            search_start <= 1'b0;
            cal_start    <= 1'b0;
            cal_abort    <= 1'b0;
            track_center <= 1'b0;
            lol          <= 1'b0;

            if (!run) begin
                state    <= OFF;
                en       <= 1'b0;
                div_rstn <= 1'b0;
                released <= 1'b0;
                hold     <= 1'b1;
                clear    <= 1'b1;
                cal_abort    <= 1'b1;
                track_center <= 1'b1;

            end else if (restart) begin
                released     <= 1'b0;
                hold         <= 1'b1;
                cal_abort    <= 1'b1;
                track_center <= 1'b1;
                if (manual) begin
                    state      <= RELEASE;
                    released   <= 1'b1;
                    hold       <= 1'b0;
                    lock_timer <= '0;
                end else begin
                    state        <= SEARCH;
                    search_start <= 1'b1;
                end

            end else begin
                case (state)
                    OFF: begin
                        state <= BIAS;
                        en    <= 1'b1;
                    end

                    BIAS:
                        if (bgood) begin
                            state <= DIVIDERS;
                            timer <= 4'(BIAS_WAIT - 1);
                        end

                    DIVIDERS:
                        if (timer != 0) begin
                            timer <= timer - 4'd1;
                        end else if (manual) begin
                            div_rstn   <= 1'b1;
                            state      <= RELEASE;
                            released   <= 1'b1;
                            hold       <= 1'b0;
                            lock_timer <= '0;
                        end else begin
                            div_rstn     <= 1'b1;
                            state        <= SEARCH;
                            search_start <= 1'b1;
                        end

                    SEARCH:
                        if (search_done) begin
                            if (search_ok) begin
                                state      <= RELEASE;
                                released   <= 1'b1;
                                hold       <= 1'b0;
                                lock_timer <= '0;
                            end else begin
                                state <= FAILED;
                            end
                        end

                    RELEASE:
                        if (lock) begin
                            if (calibrate && !manual) begin
                                state     <= CALIBRATE;
                                cal_start <= 1'b1;
                            end else begin
                                state <= RUN;
                            end
                        end else if (lock_timer == 12'(LOCK_WINDOWS * 256 - 1)) begin
                            lol        <= 1'b1;
                            lock_timer <= '0;
                            if (relock && !manual) begin
                                state        <= SEARCH;
                                released     <= 1'b0;
                                hold         <= 1'b1;
                                search_start <= 1'b1;
                                track_center <= 1'b1;
                            end
                        end else begin
                            lock_timer <= lock_timer + 12'd1;
                        end

                    CALIBRATE, RUN:
                        if (lock_lost) begin
                            lol        <= 1'b1;
                            cal_abort  <= (state == CALIBRATE);
                            lock_timer <= '0;
                            if (relock && !manual) begin
                                state        <= SEARCH;
                                released     <= 1'b0;
                                hold         <= 1'b1;
                                search_start <= 1'b1;
                                track_center <= 1'b1;
                            end else begin
                                state <= RELEASE;
                            end
                        end else if (state == CALIBRATE && cal_finished) begin
                            state <= RUN;
                        end

                    FAILED: ;

                    default: state <= OFF;
                endcase
            end
        end

    assign track_enable = tracking && !manual && lock && (state == CALIBRATE || state == RUN);
endmodule
