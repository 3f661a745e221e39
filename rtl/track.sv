// Slow tracking of the ring's drift through trk, with icp following it
//
// While enabled it reads the two vctl comparators once every 1024 reference cycles and
// steps trk one code towards the middle of the vtl..vth window when vctl is outside it.
// A trk at 0 or 63 with vctl still outside raises rail. The drift that trk takes up also
// moves Kvco, so icp moves with trk from the code the band search chose at trk 32.
module track #(
    parameter int PERIOD_LOG2 = 10,
    parameter bit RISES       = 1'b1,  // 1 when the ring's frequency rises with trk
    // icp codes per trk step, in sixteenths. Between -40 C and 0.735 V and 125 C and 0.665 V
    // N = 18's band asks for about 33 more codes at every corner, over 26 trk steps at ss, 20
    // at tt and 15 at ff, so 22 sits between the rates of 19, 27 and 36 that they want.
    parameter int ICP_RATE    = 22
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       center,         // trk back to 32
    input  logic       enable,
    input  logic       vctl_lo,        // vctl below vtl
    input  logic       vctl_hi,        // vctl above vth
    input  logic [5:0] icp_base,       // the search's code, 0 to 63, at trk 32
    output logic [5:0] trk,
    output logic [4:0] icp,            // icp_base moved with trk, within 1 to 31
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

    // icp follows trk: base + (trk - 32) x ICP_RATE / 16, rounded, within 1 to 31
    logic signed [7:0]  steps;
    logic signed [15:0] moved;
    logic signed [15:0] followed;

    assign steps    = $signed({2'b00, trk}) - 8'sd32;
    assign moved    = (16'(steps) * 16'(ICP_RATE) + 16'sd8) >>> 4;
    assign followed = $signed({10'd0, icp_base}) + moved;
    assign icp      = (followed < 16'sd1) ? 5'd1 : (followed > 16'sd31) ? 5'd31 : followed[4:0];
endmodule
