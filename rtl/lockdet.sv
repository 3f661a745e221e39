// Lock and loss-of-lock detection on ck_div counts
//
// Before lock, ck_div edges less reference cycles are summed over 256-cycle windows, and
// a window within one count declares lock. From then on the sum keeps running without
// being cleared, and lock drops as soon as it has moved more than one count from its value
// at lock, so a loop that slips a cycle every few microseconds is caught as well.
module lockdet #(
    parameter int WINDOW_LOG2 = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [2:0] div_step,
    output logic       lock,
    output logic       lost           // one-cycle pulse when lock drops
);
    localparam int SUM_W = WINDOW_LOG2 + 4;

    logic [WINDOW_LOG2-1:0] timer;
    logic signed [SUM_W-1:0] sum, sum_next;

    assign sum_next = sum + SUM_W'(div_step) - SUM_W'(1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            timer <= '0;
            sum   <= '0;
            lock  <= 1'b0;
            lost  <= 1'b0;
        end else if (!enable) begin
            timer <= '0;
            sum   <= '0;
            lock  <= 1'b0;
            lost  <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (!lock) begin
                timer <= timer + 1'b1;
                if (timer == '1) begin
                    if (sum_next >= -1 && sum_next <= 1) begin
                        lock <= 1'b1;
                        sum  <= '0;
                    end else begin
                        sum <= '0;
                    end
                end else begin
                    sum <= sum_next;
                end
            end else if (sum_next > 1 || sum_next < -1) begin
                lock <= 1'b0;
                lost <= 1'b1;
                sum  <= '0;
                timer <= '0;
            end else begin
                sum <= sum_next;
            end
        end
endmodule
