// ck_div edge counter, brought into the reference domain as a Gray code
//
// A 4-bit counter runs on ck_div and is registered as a Gray code, so a sample taken
// while it moves is off by at most one count. Two reference flops then synchronise it,
// and the difference from the previous sample gives the edges seen in each reference
// cycle (0 to 3 at the top band of ff with N = 12).
module divsync (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ck_div,
    output logic [2:0] step
);
    logic [3:0] count, gray, gray_sync, last;
    logic [3:0] sampled;

    // ck_div domain, timed at 1.3 ns
    always_ff @(posedge ck_div or negedge rst_n)
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count + 4'd1;
            gray  <= (count + 4'd1) ^ ((count + 4'd1) >> 1);
        end

    sync2 #(.WIDTH(4)) crossing (.clk(clk), .rst_n(rst_n), .d(gray), .q(gray_sync));

    assign sampled = gray_sync ^ (gray_sync >> 1) ^ (gray_sync >> 2) ^ (gray_sync >> 3);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last <= '0;
            step <= '0;
        end else begin
            last <= sampled;
            step <= 3'(sampled - last);
        end
endmodule
