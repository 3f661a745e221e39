* Ondaq analog core: the whole loop on transistors
* Include after the leaf netlists and spice/ring8.spice.

.subckt core ref en rstn
+ band4 band3 band2 band1 band0 trk5 trk4 trk3 trk2 trk1 trk0
+ icp4 icp3 icp2 icp1 icp0 frc1 frc0 hold msel1 msel0
+ dtrimi3 dtrimi2 dtrimi1 dtrimi0 strimi3 strimi2 strimi1 strimi0
+ dtrimq3 dtrimq2 dtrimq1 dtrimq0 strimq3 strimq2 strimq1 strimq0
+ sel1 sel0 chop cmpclk count_run count_rstn
+ ck_i ck_ib ck_q ck_qb ck_div
+ half_count13 half_count12 half_count11 half_count10 half_count9 half_count8 half_count7 half_count6 half_count5 half_count4 half_count3 half_count2 half_count1 half_count0
+ mode cmpout vctl_lo vctl_hi bgood vctl vdd vss

* bias and band split
xbias en ibr ibbi ibbq ibb3 vlo vtl vmid vth vhi bgood vdd vss bias
xsplit band4 band3 band2 band1 band0 trk5 trk4 trk3 trk2 trk1 trk0 bgood ibr vctl vbm vba vbl ibcp vdd vss split

* ring
xring ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n
+ vbm vba vbl vdd vss ring8

* I and Q buffers
xbufi ph1p ph1n dtrimi3 dtrimi2 dtrimi1 dtrimi0 strimi3 strimi2 strimi1 strimi0 ibbi ck_i ck_ib vdd vss cml2cmos
xbufq ph5p ph5n dtrimq3 dtrimq2 dtrimq1 dtrimq0 strimq3 strimq2 strimq1 strimq0 ibbq ck_q ck_qb vdd vss cml2cmos

* Q carries a copy of div2 held in reset, so that both buffers see the same load
xdivdummy ck_q vss dummyq dummyqb vdd vss div2

* feedback divider
xdiv2 ck_i rstn ck_half ck_halfb vdd vss div2
xdiv69 ck_half msel1 msel0 rstn ck_div vdd vss div69

* bandsearch's ripple counter. It hangs on ck_half beside div69 and loads it with two sdff
* clocks, an inverter and a NAND input, so div2 sees that load in every run, counting or not.
xcount ck_half count_run count_rstn
+ half_count13 half_count12 half_count11 half_count10 half_count9 half_count8 half_count7 half_count6 half_count5 half_count4 half_count3 half_count2 half_count1 half_count0
+ vdd vss hcount

* phase detector, pump and filter
xpfd ref ck_div hold up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 frc1 frc0 ibcp vctl vlo vmid vhi vdd vss cp
xlpf vctl vss lpf

* Stage 3 reaches modedet through a copy of the I buffer with its trims at the middle codes
* (8 and 8), because the sampler's margin is 45 degrees (28 ps at 4.5 GHz) and the buffer's
* own delay is several times that. ck_3 carries what ck_i drives: a div2 input and the 20 fF
* of the fabric's load.
xbuf3 ph3p ph3n vdd vss vss vss vdd vss vss vss ibb3 ck_3 ck_3b vdd vss cml2cmos
xdiv3dummy ck_3 vss dummy3 dummy3b vdd vss div2
cfabric3 ck_3 vss 20f

* mode detector and output calibration sensor
xmodedet ck_i ck_q ck_3 mode vdd vss modedet
xdsense ck_i ck_ib ck_q ck_qb sel1 sel0 chop vsp vsn vdd vss dsense
xcomp vsp vsn cmpclk cmpout vdd vss comp

* vctl against the tracking window, sampled on the reference. The comparators see vctl through
* 1 Mohm and 100 fF (100 ns), which keeps their kickback off vctl: fed straight from vctl they
* left 0.77 mV of ripple on it each reference cycle. track reads them every 1024 cycles.
rtrk vctl vctl_trk {1e6*rfac}
ctrk vctl_trk vss {100f*cfac}
cwtrk vctl_trk vss {cw*wmul}
xtrkclk vss vdd ref trkclk BUFx2_ASAP7_75t_R
xcomplo vtl vctl_trk trkclk vctl_lo vdd vss comp
xcomphi vctl_trk vth trkclk vctl_hi vdd vss comp
.ends core
