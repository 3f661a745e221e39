// Ondaq control logic on the 250 MHz reference
//
// The sequencer brings the tile up and hands the codes to the band search, lock
// detection, tracking and output calibration in turn. ck_div reaches the reference domain
// only through divsync, and every other analog input through a two-flop synchroniser.
// In manual mode the codes written to the registers drive the tile instead.
module ondaq_ctrl (
    input  logic       clk,            // reference, 250 MHz
    input  logic       rst_n,
    // APB3
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       pslverr,
    // analog tile
    input  logic       ck_div,
    input  logic [13:0] half_count,    // the core's ripple counter on ck_half
    input  logic       bgood,
    input  logic       mode,
    input  logic       cmpout,
    input  logic       vctl_lo,
    input  logic       vctl_hi,
    output logic       en,
    output logic       rstn,
    output logic [4:0] band,
    output logic [5:0] trk,
    output logic [4:0] icp,
    output logic [1:0] frc,
    output logic       hold,           // pfd in reset, high exactly while frc is not 00
    output logic       count_run,
    output logic       count_rstn,
    output logic [1:0] msel,
    output logic [3:0] dtrimi,
    output logic [3:0] strimi,
    output logic [3:0] dtrimq,
    output logic [3:0] strimq,
    output logic [1:0] sel,
    output logic       chop,
    output logic       cmpclk
);
    logic bgood_s, mode_s, cmpout_s, vctl_lo_s, vctl_hi_s;
    logic [2:0] div_step;

    // input crossings
    sync2 #(.WIDTH(5)) inputs (
        .clk(clk), .rst_n(rst_n),
        .d({bgood, mode, cmpout, vctl_lo, vctl_hi}),
        .q({bgood_s, mode_s, cmpout_s, vctl_lo_s, vctl_hi_s})
    );

    divsync counter (.clk(clk), .rst_n(rst_n), .ck_div(ck_div), .step(div_step));

    // the ripple counter is read only once it has stopped, so a plain synchroniser will do
    logic [13:0] half_count_s;

    sync2 #(.WIDTH(14)) half_crossing (.clk(clk), .rst_n(rst_n), .d(half_count), .q(half_count_s));

    // registers
    logic run, relock, calibrate, tracking, manual, ndiv_written;
    logic [4:0] bandmax, set_band, set_icp;
    logic [5:0] set_trk;
    logic [3:0] set_dtrimi, set_dtrimq, set_strimq;
    logic lock, lock_lost, lol_event;
    logic band_done, band_fail, search_done, jump;
    logic cal_done, cal_refused, cal_finished;
    logic rail;

    regs registers (
        .clk(clk), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .run(run), .relock(relock), .calibrate(calibrate), .tracking(tracking), .manual(manual),
        .msel(msel), .ndiv_written(ndiv_written), .bandmax(bandmax),
        .set_band(set_band), .set_icp(set_icp), .set_trk(set_trk),
        .set_dtrimi(set_dtrimi), .set_dtrimq(set_dtrimq), .set_strimq(set_strimq),
        .band(band), .icp(icp), .trk(trk), .dtrimi(dtrimi), .dtrimq(dtrimq), .strimq(strimq),
        .lock(lock), .lol_event(lol_event), .band_done(band_done), .band_fail(band_fail),
        .cal_done(cal_done), .cal_refused(cal_refused), .jump_event(jump), .rail_event(rail)
    );

    // sequencer
    logic clear, search_start, released, cal_start, cal_abort, track_enable, track_center;

    seq sequencer (
        .clk(clk), .rst_n(rst_n),
        .run(run), .relock(relock), .calibrate(calibrate), .tracking(tracking), .manual(manual),
        .ndiv_written(ndiv_written), .bgood(bgood_s),
        .search_done(search_done), .search_ok(band_done),
        .lock(lock), .lock_lost(lock_lost), .cal_finished(cal_finished),
        .en(en), .div_rstn(rstn), .clear(clear), .search_start(search_start),
        .released(released), .hold(hold), .cal_start(cal_start), .cal_abort(cal_abort),
        .track_enable(track_enable), .track_center(track_center), .lol(lol_event)
    );

    // band search
    logic [1:0] search_frc;

    bandsearch search (
        .clk(clk), .rst_n(rst_n), .clear(clear), .start(search_start),
        .bandmax(bandmax), .manual(manual), .manual_band(set_band),
        .div_step(div_step), .msel(msel), .half_count(half_count_s), .mode(mode_s),
        .band(band), .frc(search_frc),
        .count_run(count_run), .count_rstn(count_rstn),
        .done(search_done), .band_done(band_done), .band_fail(band_fail),
        .jump(jump)
    );

    // search_frc is never 00, so hold (released's complement on its own flop in seq) is high
    // exactly while frc forces vctl
    assign frc = released ? 2'b00 : search_frc;

    // lock
    lockdet lock_detector (
        .clk(clk), .rst_n(rst_n), .enable(released), .div_step(div_step),
        .lock(lock), .lost(lock_lost)
    );

    // tracking
    logic [5:0] track_trk;

    track tracker (
        .clk(clk), .rst_n(rst_n), .center(track_center), .enable(track_enable),
        .vctl_lo(vctl_lo_s), .vctl_hi(vctl_hi_s),
        .trk(track_trk), .rail(rail)
    );

    assign trk = manual ? set_trk : track_trk;
    // the pump already follows the ring's current, so icp is the register's ratio trim alone
    assign icp = set_icp;

    // output calibration
    logic [3:0] cal_dtrimi, cal_dtrimq, cal_strimq;

    outcal calibration (
        .clk(clk), .rst_n(rst_n), .start(cal_start), .abort(cal_abort), .cmpout(cmpout_s),
        .sel(sel), .chop(chop), .cmpclk(cmpclk),
        .dtrimi(cal_dtrimi), .dtrimq(cal_dtrimq), .strimq(cal_strimq),
        .done(cal_finished), .cal_done(cal_done), .cal_refused(cal_refused)
    );

    assign dtrimi = manual ? set_dtrimi : cal_dtrimi;
    assign dtrimq = manual ? set_dtrimq : cal_dtrimq;
    assign strimq = manual ? set_strimq : cal_strimq;
    assign strimi = 4'd8;
endmodule
