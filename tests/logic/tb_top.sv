// Testbench top for the cocotb cases: ondaq_ctrl, the reference and a ck_div oscillator
`timescale 1ps / 1fs

module tb_top;
    logic clk = 1'b0;
    logic rst_n;                       // unknown until cocotb drives it low, so the reset has an edge
    logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [3:0] paddr = '0;
    logic [7:0] pwdata = '0;
    logic bgood = 1'b0, mode = 1'b0, cmpout = 1'b0, vctl_lo = 1'b0, vctl_hi = 1'b0;
    logic [13:0] half_count = '0;

    wire [7:0] prdata;
    wire pready, pslverr, en, rstn, hold, chop, cmpclk, count_run, count_rstn;
    wire [4:0] band, icp;
    wire [5:0] trk;
    wire [1:0] frc, msel, sel;
    wire [3:0] dtrimi, strimi, dtrimq, strimq;

    // reference, 250 MHz
    always #2000 clk = ~clk;

    // ck_div from the tile model: cocotb sets the half period once a reference cycle
    real half_ps = 2000.0;
    logic running = 1'b0;
    logic ck_div = 1'b0;

    always begin
        if (running && half_ps >= 50.0) begin
            #(half_ps) ck_div = ~ck_div;
        end else begin
            ck_div = 1'b0;
            @(posedge running or posedge clk);
        end
    end

    ondaq_ctrl dut (.*);

    // outputs in one vector, read once a cycle
    wire [45:0] tile_out = {en, rstn, band, trk, icp, frc, hold, count_run, count_rstn, msel, dtrimi, strimi,
                            dtrimq, strimq, sel, chop, cmpclk, pslverr};

    // lock and its loss, watched by the cases every cycle
    wire lock = dut.lock;
    wire lock_lost = dut.lol_event;

    // the band search's counts, each in the cycle before it is taken
    wire probe_taken = dut.search.window_end && !dut.search.window_long;
    wire [11:0] probe_count = dut.search.count_total;
    wire read_taken = dut.search.read_end;
    wire [13:0] read_count = dut.search.half_count;

`ifdef FORCE_SETTLE
    // comparison builds only (bench_logic --force-settle)
    defparam dut.search.FORCE_SETTLE = `FORCE_SETTLE;
`endif
endmodule
