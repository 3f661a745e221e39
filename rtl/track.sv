// Slow tracking of the ring's drift through trk
//
// While enabled it reads the two vctl comparators once every 1024 reference cycles and
// steps trk one code towards the middle of the vtl..vth window when vctl is outside it.
// A trk at 0 or 63 with vctl still outside raises rail. icp is left alone, because the
// pump mirrors the ring's current and so follows trk by itself.
module track #(
    parameter int PERIOD_LOG2 = 10,
    parameter bit RISES       = 1'b1   // 1 when the ring's frequency rises with trk
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       center,         // trk back to 32
    input  logic       enable,
    input  logic       vctl_lo,        // vctl below vtl
    input  logic       vctl_hi,        // vctl above vth
    output logic [5:0] trk,
    output logic       rail            // one-cycle pulse
);
    logic [PERIOD_LOG2-1:0] timer;
    logic up, down;

    // A high vctl slows the ring, so the ring runs fast for its trim: trk moves to slow it
    assign up   = RISES ? (vctl_lo && !vctl_hi) : (vctl_hi && !vctl_lo);
    assign down = RISES ? (vctl_hi && !vctl_lo) : (vctl_lo && !vctl_hi);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            timer <= '0;
            trk   <= 6'd32;
            rail  <= 1'b0;
        end else if (center) begin
            timer <= '0;
            trk   <= 6'd32;
            rail  <= 1'b0;
        end else if (!enable) begin
            timer <= '0;
            rail  <= 1'b0;
        end else begin
            timer <= timer + 1'b1;
            rail  <= 1'b0;
            if (timer == '1) begin
                if (up) begin
                    if (trk == 6'd63) rail <= 1'b1;
                    else              trk  <= trk + 6'd1;
                end else if (down) begin
                    if (trk == 6'd0) rail <= 1'b1;
                    else             trk  <= trk - 6'd1;
                end
            end
        end
endmodule
