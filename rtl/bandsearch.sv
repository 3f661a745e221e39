// Band search: picks the band code and checks that it brackets the target
//
// With vctl forced to vmid, a binary search on 64-cycle counts of ck_div finds the band
// that runs nearest N x 250 MHz. The core's ripple counter then counts div2's output over
// 512 cycles at vlo and at vhi, and a band whose counts do not bracket the target is left
// for its neighbour towards it. Every upward band move is stepped one code per 8 cycles,
// and a mode jump sends the band to 0, caps the top code below the jump and starts again.
// A count waits SETTLE cycles after a band move and FORCE_SETTLE cycles after frc moves or
// the search starts, because vctl reaches a new tap only through the string and the filter.
module bandsearch #(
    parameter int SETTLE       = 16,    // reference cycles after a band move
    parameter int FORCE_SETTLE = 64,    // reference cycles after frc moves or the search starts
    parameter int STEP_CYCLES  = 8,     // reference cycles per upward band code
    parameter int SEARCH_LOG2  = 6,     // 64-cycle counts for the binary search
    parameter int KVCO_LOG2    = 9,     // 512-cycle counts of ck_half at vlo and vhi
    parameter int COUNT_BITS   = 14,    // the core's ripple counter
    parameter int READ_WAIT    = 5      // cycles from the counter's stop to its read
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,          // back to idle, band 0, cap released
    input  logic       start,
    input  logic [4:0] bandmax,
    input  logic       manual,
    input  logic [4:0] manual_band,
    input  logic [2:0] div_step,
    input  logic [1:0] msel,
    input  logic [COUNT_BITS-1:0] half_count, // ck_half edges, synchronised
    input  logic       mode,
    output logic [4:0] band,
    output logic [1:0] frc,
    output logic       count_run,      // the ripple counter counts while high
    output logic       count_rstn,     // and is cleared while low
    output logic       done,           // one-cycle pulse at the end, ok or fail
    output logic       band_done,
    output logic       band_fail,
    output logic       jump
);
    localparam logic [1:0] FRC_VLO = 2'b01, FRC_VMID = 2'b10, FRC_VHI = 2'b11;
    localparam int COUNT_W = KVCO_LOG2 + 3;
    localparam int FORCE_W = $clog2(FORCE_SETTLE + 1);

    typedef enum logic [3:0] {
        IDLE, PROBE_MOVE, PROBE_COUNT, LOW_MOVE, LOW_COUNT, HIGH_MOVE, HIGH_COUNT,
        LOW_READ, HIGH_READ, JUMP_MOVE
    } state_t;

    state_t state;
    logic [4:0] target, cap, code, trial;
    logic [2:0] bit_index;
    logic [2:0] step_timer;
    logic [4:0] settle_timer;
    logic [KVCO_LOG2-1:0] window_timer;
    logic [COUNT_W-1:0] count;
    logic lo_valid, hi_valid;
    logic [COUNT_W-1:0] lo_count, hi_count;
    logic [4:0] lo_code, hi_code;
    logic reference;                   // the first count, at code 8, before the binary search
    logic [4:0] probe, reference_code;
    logic lower_jump, upper_jump;
    logic [4:0] final_code;
    logic [COUNT_W-1:0] count_under, count_over;
    logic pair, nearer_above;
    logic [1:0] direction;             // bracket moves: 01 up, 10 down
    logic [4:0] top;
    logic [2:0] read_timer;
    logic read_end;
    logic [3:0] half_n;
    logic [COUNT_BITS-1:0] half_low, half_target;

    // band stepper
    logic [4:0] band_goal;
    logic at_goal;

    assign band_goal = (state == IDLE && manual) ? manual_band : target;
    assign at_goal = (band == band_goal) && (settle_timer == 0);
    assign top = (cap < bandmax) ? cap : bandmax;
    assign half_n      = 4'd6 + {2'b00, msel};
    assign half_target = COUNT_BITS'(half_n) << KVCO_LOG2;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            band         <= '0;
            step_timer   <= '0;
            settle_timer <= '0;
        end else if (clear) begin
            band         <= '0;
            step_timer   <= '0;
            settle_timer <= 5'(SETTLE - 1);
        end else if (band_goal > band) begin
            settle_timer <= 5'(SETTLE - 1);
            if (step_timer == 0) begin
                band       <= band + 5'd1;
                step_timer <= 3'(STEP_CYCLES - 1);
            end else begin
                step_timer <= step_timer - 3'd1;
            end
        end else if (band_goal < band) begin
            // downward moves stay in the fast mode, so they are made at once
            band         <= band_goal;
            step_timer   <= 3'(STEP_CYCLES - 1);
            settle_timer <= 5'(SETTLE - 1);
        end else begin
            if (step_timer != 0)   step_timer   <= step_timer - 3'd1;
            if (settle_timer != 0) settle_timer <= settle_timer - 5'd1;
        end

    // window counter
    logic window_run, window_end;
    logic window_long;

    assign window_end = window_run && (window_long ? (window_timer == '1)
                                                   : (window_timer[SEARCH_LOG2-1:0] == '1));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            window_timer <= '0;
            count        <= '0;
        end else if (!window_run) begin
            window_timer <= '0;
            count        <= '0;
        end else begin
            window_timer <= window_timer + 1'b1;
            count        <= count + COUNT_W'(div_step);
        end

    assign window_run  = (state == PROBE_COUNT || state == LOW_COUNT || state == HIGH_COUNT);
    assign window_long = (state != PROBE_COUNT);

    // counts including the last cycle's edges
    logic [COUNT_W-1:0] count_total;
    assign count_total = count + COUNT_W'(div_step);

    // search and bracket check
    logic searching;
    logic below;
    state_t state_last;
    logic [4:0] move_timer;
    logic [1:0] frc_last;
    logic [FORCE_W-1:0] force_timer;
    logic ready;

    assign searching = (state != IDLE);
    assign trial     = code | (5'd1 << bit_index);
    assign below     = (count_total <= COUNT_W'(1 << SEARCH_LOG2));

    // A jump below the first probe leaves every later count rising with the code, so a
    // first count at code 8 gives the probes above it a fast-mode count to be checked against.
    assign reference_code = (top < 5'd8) ? top : 5'd8;
    assign probe          = reference ? reference_code : trial;
    assign lower_jump     = lo_valid && probe > lo_code && count_total <= lo_count;
    assign upper_jump     = hi_valid && probe < hi_code && count_total >= hi_count;

    // At the end of the binary search the code above the result is taken instead when
    // both were counted and its count is nearer 64, which saves most bracket repeats.
    always_comb begin
        if (below) begin
            final_code  = trial;
            count_under = count_total;
            count_over  = hi_count;
            pair        = hi_valid && hi_code == trial + 5'd1;
        end else begin
            final_code  = code;
            count_under = lo_count;
            count_over  = count_total;
            pair        = lo_valid && lo_code == code;
        end
    end

    assign nearer_above = pair && (count_over - COUNT_W'(1 << SEARCH_LOG2)) <
                                  (COUNT_W'(1 << SEARCH_LOG2) - count_under);

    // every move waits for the band stepper and for SETTLE cycles in its own state
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state_last <= IDLE;
            move_timer <= '0;
        end else begin
            state_last <= state;
            if (state != state_last)  move_timer <= 5'(SETTLE - 1);
            else if (move_timer != 0) move_timer <= move_timer - 5'd1;
        end

    // A start counts as a move of frc, because at a restart the core's frc comes to vmid
    // from 00, which this module does not see.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            frc_last    <= FRC_VMID;
            force_timer <= '0;
        end else begin
            frc_last <= frc;
            if (start || frc != frc_last) force_timer <= FORCE_W'(FORCE_SETTLE - 1);
            else if (force_timer != 0)    force_timer <= force_timer - 1'b1;
        end

    assign ready = at_goal && (band == target) && (state == state_last) && (move_timer == 0) &&
                   (frc == frc_last) && (force_timer == 0);

    // ripple counter in the core: cleared until its count state, counting for the long
    // window one cycle later, then read once it has stopped and passed the synchroniser
    assign read_end    = (state == LOW_READ || state == HIGH_READ) && read_timer == 3'(READ_WAIT - 1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            read_timer <= '0;
            count_run  <= 1'b0;
            count_rstn <= 1'b0;
        end else begin
            read_timer <= (state == LOW_READ || state == HIGH_READ) ? read_timer + 3'd1 : 3'd0;
            count_run  <= !clear && (state == LOW_COUNT || state == HIGH_COUNT);
            count_rstn <= !clear && (state == LOW_COUNT || state == HIGH_COUNT || state == LOW_READ ||
                                     state == HIGH_READ || ((state == LOW_MOVE || state == HIGH_MOVE) && ready));
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            target    <= '0;
            cap       <= 5'd31;
            code      <= '0;
            bit_index <= '0;
            lo_valid  <= 1'b0;
            hi_valid  <= 1'b0;
            lo_count  <= '0;
            hi_count  <= '0;
            lo_code   <= '0;
            hi_code   <= '0;
            reference <= 1'b0;
            half_low  <= '0;
            direction <= '0;
            frc       <= FRC_VMID;
            done      <= 1'b0;
            band_done <= 1'b0;
            band_fail <= 1'b0;
            jump      <= 1'b0;
        end else if (clear) begin
            state     <= IDLE;
            target    <= '0;
            cap       <= 5'd31;
            frc       <= FRC_VMID;
            done      <= 1'b0;
            band_done <= 1'b0;
            band_fail <= 1'b0;
            jump      <= 1'b0;
        end else begin
            done <= 1'b0;
            jump <= 1'b0;

            if (start) begin
                state     <= PROBE_MOVE;
                reference <= 1'b1;
                code      <= '0;
                bit_index <= 3'd4;
                lo_valid  <= 1'b0;
                hi_valid  <= 1'b0;
                direction <= '0;
                frc       <= FRC_VMID;
                band_done <= 1'b0;
                band_fail <= 1'b0;

            end else if (searching && state != JUMP_MOVE && mode) begin
                // modedet reads a slow mode: cap below this band and search again from 0
                jump   <= 1'b1;
                state  <= JUMP_MOVE;
                frc    <= FRC_VMID;
                target <= '0;
                if (band == 0) begin
                    state     <= IDLE;
                    band_fail <= 1'b1;
                    done      <= 1'b1;
                end else if (band - 5'd1 < cap) begin
                    cap <= band - 5'd1;
                end

            end else begin
                case (state)
                    IDLE: ;

                    PROBE_MOVE:
                        if (!reference && trial > top) begin
                            // above the top code: taken as too fast without a count
                            if (bit_index == 0) begin
                                state  <= LOW_MOVE;
                                frc    <= FRC_VLO;
                                target <= code;
                            end else begin
                                bit_index <= bit_index - 3'd1;
                            end
                        end else begin
                            target <= probe;
                            if (ready && band == probe) state <= PROBE_COUNT;
                        end

                    PROBE_COUNT:
                        if (window_end) begin
                            if (lower_jump || upper_jump) begin
                                // a higher code counting no more than a lower one
                                jump   <= 1'b1;
                                state  <= JUMP_MOVE;
                                target <= '0;
                                if (upper_jump) begin
                                    if (hi_code - 5'd1 < cap) cap <= hi_code - 5'd1;
                                end else begin
                                    if (probe - 5'd1 < cap) cap <= probe - 5'd1;
                                end
                            end else begin
                                if (below && (!lo_valid || probe > lo_code)) begin
                                    lo_valid <= 1'b1;
                                    lo_count <= count_total;
                                    lo_code  <= probe;
                                end
                                if (!below && (!hi_valid || probe < hi_code)) begin
                                    hi_valid <= 1'b1;
                                    hi_count <= count_total;
                                    hi_code  <= probe;
                                end
                                if (reference) begin
                                    reference <= 1'b0;
                                    state     <= PROBE_MOVE;
                                end else begin
                                    if (below) code <= trial;
                                    if (bit_index == 0) begin
                                        state  <= LOW_MOVE;
                                        frc    <= FRC_VLO;
                                        target <= nearer_above ? final_code + 5'd1 : final_code;
                                    end else begin
                                        bit_index <= bit_index - 3'd1;
                                        state     <= PROBE_MOVE;
                                    end
                                end
                            end
                        end

                    LOW_MOVE:
                        if (ready) state <= LOW_COUNT;

                    LOW_COUNT:
                        if (window_end) state <= LOW_READ;

                    LOW_READ:
                        if (read_end) begin
                            half_low <= half_count;
                            frc      <= FRC_VHI;
                            state    <= HIGH_MOVE;
                        end

                    HIGH_MOVE:
                        if (ready) state <= HIGH_COUNT;

                    HIGH_COUNT:
                        if (window_end) state <= HIGH_READ;

                    HIGH_READ:
                        if (read_end) begin
                            frc <= FRC_VLO;
                            if (half_low < half_target) begin
                                // the band's fast end is short of the target: one band up
                                if (direction == 2'b10 || band >= top) begin
                                    state     <= IDLE;
                                    frc       <= FRC_VMID;
                                    band_fail <= 1'b1;
                                    done      <= 1'b1;
                                end else begin
                                    direction <= 2'b01;
                                    target    <= band + 5'd1;
                                    state     <= LOW_MOVE;
                                end
                            end else if (half_count > half_target) begin
                                // its slow end is above the target: one band down
                                if (direction == 2'b01 || band == 0) begin
                                    state     <= IDLE;
                                    frc       <= FRC_VMID;
                                    band_fail <= 1'b1;
                                    done      <= 1'b1;
                                end else begin
                                    direction <= 2'b10;
                                    target    <= band - 5'd1;
                                    state     <= LOW_MOVE;
                                end
                            end else begin
                                frc       <= FRC_VMID;
                                state     <= IDLE;
                                band_done <= 1'b1;
                                done      <= 1'b1;
                            end
                        end

                    JUMP_MOVE:
                        if (ready && !mode) begin
                            state     <= PROBE_MOVE;
                            reference <= 1'b1;
                            code      <= '0;
                            bit_index <= 3'd4;
                            lo_valid  <= 1'b0;
                            hi_valid  <= 1'b0;
                            direction <= '0;
                        end

                    default: state <= IDLE;
                endcase
            end
        end
endmodule
