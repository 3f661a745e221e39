# Ondaq

Ondaq is a 3.0 to 4.5 GHz quadrature clock generator for the router tiles of a switch
ASIC's network on chip. It is an integer-N charge-pump PLL that multiplies a 250 MHz
reference by N = 12 to 18. The oscillator is an eight-stage differential
dual-delay-path ring, whose sixteen phases give the fabric clock (I, stage 1) and the
quarter-cycle clock (Q, stage 5). The design is pre-layout, on the ASAP7 PDK's
low-threshold FinFETs at 0.7 V.

```
 ref 250 MHz --> pfd --up/dn--> cp --vctl--+--> lpf
                  ^                        |
                  |                        v
   ck_div <--- div69 <--- div2 <--- ring8 (8 x dcell) --ph1, ph5--> cml2cmos I, Q --> ck_i, ck_q
              hcount <-+             ^                --ph3------> cml2cmos copy --> ck_3
                     bias --ibr--> split <-- vctl                     |
                       |   (band[4:0], trk[5:0], bgood)   modedet (ck_q, ck_3 on ck_i)
                       |          +--ibcp--> cp           dsense --> comp
                       +--ibbi, ibbq, ibb3--> cml2cmos    vctl --> comp x2 (vtl, vth) --> vctl_lo, vctl_hi
                       +--vlo, vtl, vmid, vth, vhi
   ondaq_ctrl (rtl/): seq, bandsearch, lockdet, track, outcal, regs (APB3)
```

Each ring stage has a main input pair, driven by the stage before, and an auxiliary
pair, driven by the stage three back. The band code splits a constant tail current
between the two pairs. Fine tuning is done in current: a V-to-I in split turns vctl into
a current that is added to the trk-scaled reference after its 1 us slew RC, ahead of both
the tails and the replica that sets the loads' gate, so a higher vctl lowers the
frequency exactly as a lower trk does. The pump's reference ibcp is a copy of that summed
current, so Icp follows the ring's current through trk and vctl, and icp[4:0] only trims
the ratio, 5 (48 + code)/64 of ibcp. The auxiliary path also allows a second, slower oscillation mode, so the ring
starts with the auxiliary pairs off and the split is stepped up to its code, while vba
rises through an RC after bgood. modedet samples Q and stage 3 on I's rising edge, which
tells the fast mode from both slow modes. The ring bench checks the mode of every code
against the nonlinear amplitude analysis of the dual-mode ring study.
The pfd, div69 and modedet are built on the core's own true single-phase flip-flop,
`dff`, with an asynchronous reset, so that no kit flip-flop and its parasitic network
sits in the core. The ripple counter that bandsearch reads (hcount, on div2's output) is
built of `sdff` instead, a static master-slave flip-flop of our own with transmission
gates, clocked feedback and an asynchronous reset, because its stages hold their state
for up to a microsecond and a TSPC node leaks away in that time at 125 C. hcount hangs on
ck_half beside div69, and its controls and count are ports of the core.

The ring drifts more over temperature and supply than its fine range covers, so a slow
tracking path keeps vctl centred once the loop is locked. Two comparators clocked by the
reference compare vctl with the taps vtl and vth, and the logic steps trk, a 6-bit trim
that scales ibr ahead of the tails and the replica, one code at a time. Each step is
slewed through an RC of about 1 us so that the loop follows it.

The control logic `ondaq_ctrl` runs the start-up sequence, the band search, lock
detection, tracking and the output calibration, and is described in the logic document.
The sampled loop model and its bench are described in the loop model document.

## Results

Each figure comes either from transistors (the schematic with estimated wire loads and
no layout, marked schematic) or from the sampled loop model with gains taken from
transistor runs at the corner (marked model). The table gives the figures of the
`signoff run` in the CI run named under it, on a clean clone with an empty HOME.
`signoff/pending` lists every row not met, with its figure and cause.

| row | limit | from | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| range_low (f_low_ghz) | <= 3.0 GHz | schematic | 2.265 | 2.093 | 2.454 | met |
| range_high (f_high_ghz) | >= 4.5 GHz | schematic | 7.596 | 5.966 | 9.515 | met |
| band_overlap (overlap_min_pct, covering bands) | >= 20 % | schematic | 150.7 | 84.5 | 175.3 | met |
| stage_delay (stage_delay_ps) | <= 13.9 ps at ss | schematic |  | 10.48 |  | met |
| fast_mode_codes (fast_codes) | 32 of 32 | schematic | 32 | 32 | 32 | met |
| supply_ramp (ramp_fast_runs) | 4 of 4 | schematic | 4 | 4 | 4 | met |
| mode_prediction (mode_boundary_err_pct) | <= 20 % | schematic | 4.71 | 3.51 | 4.77 | met |
| drift_hold (drift_margin_pct, project row) | >= 0 % | schematic | 2.54 | 6.50 | 2.07 | met |
| kvco_linearity (project row) | <= 1.13 | schematic | 1.017 | 1.140 | 1.008 | open |
| modedet_agreement (modedet_misses, project row) | 0 | schematic | 0 | 0 | 0 | met |
| range_mismatch (failing seeds of 4, project row) | 0 | schematic, mismatch seeds 1 to 4 | 0 | 0 | 0 | met |
| lock_typical, lock (lock_ns) | <= 1000 ns | settling run: transistor pfd, cp, lpf, bias and split, behavioural ring and dividers | 196 | 228 | 204 | met |
| lock_count (count_err) | 0 cycles | schematic, ten-cycle runs | 0 | 0 | 0 | met |
| lock_correction (correction_sign) | +1 | schematic, ten-cycle runs | +1 | +1 | +1 | met |
| spur (spur_dbc) | <= -35 dBc | schematic, late ten-cycle run | -53.0 | -52.6 | -48.1 | met |
| power (power_mw) | <= 13 mW at tt | schematic, late ten-cycle run | 4.57 |  |  | met |
| step_agreement (step_err_pct) | <= 20 % | model against the schematic's ten-cycle runs | 16.6 | 17.2 | 19.7 | met |
| bandwidth (bw_mhz, worst over vtl to vth at N = 12, 14, 16, 18) | 8 to 12 MHz | model | 9.34 | 8.49 | 11.18 | met |
| peaking (peaking_db, same cases) | <= 1.5 dB | model | 0.78 | 0.64 | 1.07 | met |
| jitter (jitter_ps, estimate, every bias line as transistors) | <= 5 ps at ss | model, impulse sensitivity and .noise |  | 8.22 |  | open |
| lock_from_reset (lock_us, stretch) | <= 10 us | model | 8.02 | 8.43 | 7.59 | met (stretch) |
| bandwidth_drift (drift_bw_mhz, project row) | 8 to 12 MHz | model | 8.24 | 11.57 | 8.32 | met |
| quadrature (quad_err_deg) | <= 2 deg | schematic, mismatch seeds 1 to 4 | 30.42 | 129.16 | 23.05 | open |
| quadrature_untrimmed (quad_err_untrimmed_deg, stretch) | printed | schematic, mismatch seeds 1 to 4 | 30.42 | 129.16 | 23.05 | printed |
| duty (duty_err_pct) | <= 1.5 % | schematic, mismatch seeds 1 to 4 | 12.47 | 39.51 | 10.95 | open |
| logic_failures (failures of 32 cases) | 0 cases | RTL around the model | 0 |  |  | met; the bring-up run is not built yet |
| logic_setup, logic_hold, logic_drc | | | | | | flow not built |

These are the figures of the CI run begun at 06:18 on 2026-12-24 on commit 3142ac3
(3405 s of wall time and 311.2 CPU-minutes on 8 cores; pytest passed 527 cases with one
listed miss). `signoff run` ended SIGNOFF FAIL with 21 of 29 items passed, for one reason
alone: the step_agreement row passed at every corner while the pending list still held
it, and the row has since left that list. Every other failure is on it. The jitter
estimate keeps bias and split as drawn. At ss it is 8.22 ps, of which the bias lines give
7.19 ps (the bias block 5.01, the mirrors 3.43, the replica 3.21, the slew RC 1.99) and
the ring's own devices 3.84. The former 4.21 ps came from held-open reads that made the
loop at N = 18 three times wider than it is.

The rbuf bench fails when a seed is refused by the search, which then keeps the seed's
middle codes, so the trimmed and untrimmed figures are equal where the worst seed was
refused. Every seed was refused at every corner. Every seed was measured, at its band
from its own map, and the ring's own ph1-to-ph5 error was 3.36, 2.25 and 4.90 degrees
rms at tt, ss and ff. The buffers' input offset on the ring's swing gives more duty and
skew error than the trims reach, which the next issue's AC-coupled buffer addresses.

| figure | tt | ss | ff |
|---|---|---|---|
| band code at N = 18 (loop bench) | 15 | 21 | 11 |
| vctl preset (V) | 0.215 | 0.205 | 0.294 |
| Kvco over the tracking window at N = 18 (GHz/V) | -2.11 | -1.43 | -2.55 |
| ibcp (uA) and Icp at icp 16 (uA) | 4.59, 21.1 | 4.65, 21.4 | 4.70, 21.6 |
| loop gain Icp R1 Kvco / (2 pi N) (MHz) | 7.87 | 6.48 | 7.77 |
| settling run: first error (ps) | -200.5 | -200.4 | -201.2 |
| settling run: static phase offset (ps) | -3.6 | 15.0 | -12.0 |
| ring bench: N = 18 band and vctl (V) | 16, 0.299 | 22, 0.311 | 11, 0.298 |
| ring bench: Kvco over the covering bands (GHz/V) | 1.58 to 2.06 | 1.01 to 1.42 | 1.97 to 2.48 |
| ring bench: tuning path's pole (MHz) | 1531 | 128 | 2188 |
| ring bench: stage-3 sampler margin, top band (ps) | 16.1 | 20.6 | 12.8 |
| ring bench: largest trk step (%) | 0.54 |  |  |
| modes bench: spread at band 0 slow end, band 31 fast end (%) | 13.07, 18.48 | 8.18, 9.37 | 19.67, 26.75 |
| bench CPU (s): ring, loop | 2444, 1318 | 1744, 1173 | 2557, 1638 |
| bench CPU (s): model, rbuf, modes | 897, 1129, 321 | 1207, 1273, 315 | 860, 1059, 332 |

The logic bench took 95 CPU-s. The CI run took 311.2 CPU-minutes in all, against the
plan's 160 (pending ci_budget). The ring's map reads every code at one tap before it
moves vctl to the next, because the tuning path rings for several nanoseconds after a
vctl step or a heavy code step. The settling run needs a 6 ps step at tt and ss (4 ps at ff),
and the model bench runs its impulse sensitivity and .noise at ss alone.

The loop bench runs the two runs that the specification allows in place of the whole
transistor loop, which costs about 8.4 CPU-seconds a simulated nanosecond:

- The settling run puts a behavioural ring and dividers around the transistor pfd, cp,
  lpf, bias and split, whose ibcp feeds the pump. The ring's frequency against vctl is fitted at the corner to the
  held-open core (the whole core with the dividers in reset and vctl from a source, at
  vlo, vmid and vhi), and ck_div lags the ring as the transistor dividers do. The
  reference is placed so that the first error is -200 ps (ck_div early), and lock_ns is
  the time to the first edge from which every error stays within 10 ps of the settled
  value, for 20 edges at least.
- The transistor runs start the whole core in lock at the chosen band and vctl, with the
  reference placed from a pilot run that stops at ck_div's first edge. Ten reference
  cycles run twice, once on time and once 30 ps late. The late run gives count_err (ring
  cycles in each ck_div cycle against 18), spur and power. The difference of the two
  runs gives correction_sign (+1 when the ring's period rises and C1's charge moves vctl
  against Kvco, both of which cancel the late reference), and step_err_pct compares it
  with the model's response to the same 30 ps step, with the run's own band, Kvco at the
  preset, pump code and filter.

The band is chosen as bandsearch chooses it: a binary search at vmid (on the ring alone,
which is cheap), then a bracket check on the held-open core, moving one band towards the
target while the band does not bracket 4.5 GHz. icp stays at the ICP register's code 16,
as bandsearch leaves it, and the split's ibcp is read from a short run of the bias block
and split at the band and the preset vctl. The ten-cycle runs and the pilot restart from
the state of one warm-up run, the held-open probes carry div2's clock inputs in place of
the dividers, and the settling and ibcp runs hold their fixed codes on two tie nets (Loop bench,
Tie nets in the settling run).

The ring bench runs the core held open as the loop carries it: the bias block, the split
at trk 32, the ring, the I, Q and stage-3 buffers with div2 and 20 fF on every output,
and modedet, with vctl from a source. A short probe at code 31 steps vctl by 20 mV and
fits the period's settling twice, as a single pole (vi_pole_mhz) and as a damped ringing
(vi_ring_mhz, vi_ring_decay_ps), and reads codes 0 and 31 to predict the covering bands.
The map then reads every code at vlo, vmid and vhi in one run, with extra reads at vtl
and vth on the covering bands. It reads every code at one tap before vctl moves, and
waits after each vctl step until both fits leave less than 0.3 % of the step
(map_level_settle_ps). The vtl, vmid and vth passes all step the code down, so that each
inner read follows the same code step, and a step that flips band bit 2 or above sets
the path ringing too, so the inner reads on the dwell codes wait for the ringing after
it (map_code_wait_ps). For each covering band the bench prints Kvco and
the ratio of its steeper to its shallower half-window Kvco over vtl to vth
(kvco_linearity). It checks modedet at every read, past the mode boundary and after the
four supply ramps, and sweeps the frequency against trk at tt, where the trk rows are
read, and at ss and ff too when `RING_TRK_SWEEP=1` is set. modedet_misses counts the reads where modedet disagrees with the mode told by
the ring's I-to-Q and adjacent-stage lags, and a read with no mode counts as a miss. For the drift row it chooses the bands for 3.0 and 4.5 GHz at vmid and trk 32
from its own map at one end of the temperature and supply ranges, and checks their reach
at the other end with two short runs of those bands, at trk 63 and vlo and at trk 0 and
vhi.

The model bench takes Kvco per band for N = 12, 14, 16 and 18 from the held-open core
(div2 and div69 give even N only), the pump's current at vtl and vth and its transfer from
the bias-fed pump, and the dividers' delay, all at the corner. It gives bandwidth and
peaking, the worst over vctl from vtl to vth (where tracking holds vctl while locked) at
the ICP register's code 16 with Icp read at vtl, vmid and vth, with the tuning path's pole
from a vctl step on the held-open core in the ring's transfer, and lock from reset. At ss, where the jitter row is read, it also runs the
ring's impulse sensitivity from charge kicks, the ring's sensitivity to vbm, vba and vbl
from 2 mV steps, and .noise of the ring's devices, the pump and the bias and split blocks
as drawn, with the ring's gates as their loads. Jitter is an estimate from the impulse
sensitivity and .noise, labelled so, printed with each source's share.

The rbuf bench runs the ring, both buffers, dsense and comp with a fixed-seed threshold
mismatch on every device (seeds 1 to 4). Each seed's band comes from a map of its own
ring at the corner, made in one run, and the bench prints each seed's frequency at code
16 and the ring's own ph1-to-ph5 error before the buffers. It replays the logic's calibration on the
comparator's decisions and reads quadrature and duty after trim. A seed that can't be
measured is reported with its reason, the other seeds still run, and the bench then
fails.

A seed of the rbuf bench costs a map run from ramped supplies, a start run at the seed's
band with dwells at vtl, vth and vmid, and the untrimmed run of 20 cycles at the middle
codes, whose last point is where every later run of the seed starts. The search then
reads only the codes that it tries. Each of them gets a 0.6 ns run that averages the
sensor's mux outputs and a 0.95 ns comparator run with the averages preset to those
means, and each trim's slope is fitted over the codes read. The trimmed run follows
unless every trim kept its middle code, as a refused search leaves them, in which case
the untrimmed run's figures stand. The dummy dividers on ck_q and ck_3 stay in reset, so
they are reduced to their clocked devices as in the loop bench. The code reads and the
comparator runs preset the sensor's reference (xsense.half) to half the supply, because
it had not settled in the start's snapshot (see the failure notes). Before, each
searched trim was stepped through all 16 codes in one 10 ns run from the start's
snapshot, and each comparator run lasted 1 ns.

The table gives each seed before and after at tt, and after at ss and ff. The runs were
begun on 2026-12-23: tt before at 22:23:31 (commit 2f2476f, 2110.8 CPU-s), tt after at
22:53:15 (commit 0f00957, 1166.9 CPU-s), ss after at 23:04:50 (1395.5 CPU-s) and ff
after at 23:18:28 (1387.6 CPU-s), on 2 cores with --jobs 2. Other benches shared the
machine (load average about 11 on 8 cores), and the same map deck took 57 to 80 CPU-s
at tt from run to run, so the CPU figures carry that spread. The bench still takes more
than twice its 9 CPU-minutes a corner. The map, start and untrimmed runs alone cost 140
to 220 CPU-s a seed, and a seed that calibrates needs 12 to 18 comparator runs of 7 to
10 CPU-s each, beside as many code reads of 4 to 7 CPU-s.

| seed | run | band | quadrature untrimmed (deg) | quadrature (deg) | duty I, Q (%) | dtrim_i, dtrim_q, strim_q | CPU-s |
|---|---|---|---|---|---|---|---|
| 1 | tt before | 19 | -7.16 | -0.74 | -2.57, -0.82 | 4, 9, 8 | 644 |
| 2 | tt before | 14 | -25.85 | -25.85 | -12.56, 0.23 | 8, 8, 8 (refused) | 390 |
| 3 | tt before | 17 | 1.69 | -4.54 | -1.39, 0.07 | 9, 8, 5 | 644 |
| 4 | tt before | 17 | 1.27 | 1.27 | 2.61, 1.26 | 8, 8, 8 (refused) | 433 |
| 1 | tt after | 19 | -7.14 | -7.14 | -5.68, -0.07 | 8, 8, 8 (refused) | 201 |
| 2 | tt after | 14 | -25.83 | -25.83 | -12.56, 0.25 | 8, 8, 8 (refused) | 202 |
| 3 | tt after | 17 | 1.70 | -2.66 | 0.16, 0.54 | 7, 7, 5 | 467 |
| 4 | tt after | 17 | 1.29 | 1.29 | 2.61, 1.28 | 8, 8, 8 (refused) | 296 |
| 1 | ss after | 23 | -17.59 | 0.54 | 1.63, 1.83 | 3, 10, 1 | 340 |
| 2 | ss after | 20 | -27.71 | -27.71 | -22.11, -0.58 | 8, 8, 8 (refused) | 193 |
| 3 | ss after | 21 | -1.96 | -3.46 | 0.23, 2.14 | 5, 6, 2 | 402 |
| 4 | ss after | 22 | 9.13 | -0.74 | 1.24, 0.49 | 11, 7, 5 | 461 |
| 1 | ff after | 16 | -11.70 | -11.70 | -7.56, -3.86 | 8, 8, 8 (refused) | 289 |
| 2 | ff after | 10 | -39.00 | -39.00 | -12.77, 1.00 | 8, 8, 8 (refused) | 269 |
| 3 | ff after | 12 | 7.29 | -4.32 | 0.54, 0.90 | 9, 7, 3 | 531 |
| 4 | ff after | 12 | -0.43 | -0.43 | 2.17, 2.83 | 8, 8, 8 (refused) | 298 |

The untrimmed figures moved by at most 0.02 degrees and 0.02 % with the dummy dividers
reduced. To tell the cuts from the reference, the former bench was run once more at tt
with only the reference preset added (begun at 23:31:55 on 2026-12-23, 1955.4 CPU-s).

| seed | run | band | quadrature untrimmed (deg) | quadrature (deg) | duty I, Q (%) | dtrim_i, dtrim_q, strim_q | CPU-s |
|---|---|---|---|---|---|---|---|
| 1 | tt former, reference preset | 19 | -7.16 | 1.40 | 0.43, 0.96 | 1, 6, 8 | 570 |
| 2 | tt former, reference preset | 14 | -25.85 | -25.85 | -12.56, 0.23 | 8, 8, 8 (refused) | 367 |
| 3 | tt former, reference preset | 17 | 1.69 | -2.84 | 0.08, 0.53 | 7, 7, 5 | 621 |
| 4 | tt former, reference preset | 17 | 1.27 | 1.27 | 2.61, 1.26 | 8, 8, 8 (refused) | 397 |

Seeds 2, 3 and 4 made the same searches, trial for trial, as the bench after the cuts,
and seed 3's trimmed figures differ by 0.18 degrees and 0.08 % because its trimmed run
now starts from the untrimmed run's last point. The code reads agree with the stepped
reads within 5.2 mV, and within 0.8 mV on seed 1's dtrim_i. Seed 1 parts at dtrim_i's
code 1, where the sensor reads 0.45 mV after the cuts and 0.52 mV before, so close to
the comparator's own threshold that it decided the other way, and the search ends on
code 0 and is refused instead of ending on code 1.

The modes bench runs the pairs' DC sweeps for the amplitude analysis, the mode
boundary with the tails driven through transistor mirrors, the sequenced start to codes 0
and 31, and the held-open ring with bias and split under seeds 1 to 4 at band 0's slow end
and band 31's fast end, where range_mismatch counts the seeds that miss 3.0 or 4.5 GHz.
The logic bench runs 29 cocotb cases on Icarus around a cycle model of the tile
built on the loop model, the reset test, Yosys synthesis and the measurement tests, and
fails when a run holds no case. The tile's band map, levels, trk sweep, pump current and
icp codes come from `tests/cases/tile_gains.json`, which `make tile-data` writes from one
ring run with `RING_TRK_SWEEP=1` and one model run at each corner and which names those
runs.

## Use

A new machine needs only the tools listed under Tools. The first `make` makes the
project's Python in `.venv` from `requirements.txt` and netlists every leaf block from its
xschem schematic into `build/`. The main job, the loop bench at tt (about a quarter of an
hour on one core), is

    make loop CORNER=tt

and the test command, which runs the test suite and the whole sign-off at tt, ss and ff,
is

    make test

One sign-off bench at one corner: `make ring CORNER=ss`, `make loop`, `make model`,
`make rbuf`, `make modes`.
`make logic` runs the logic bench. Block benches outside sign-off: `make pump`,
`make bias`, `make div`, `make outbuf`, `make count`, and `.venv/bin/python -m ondaq.bench_trk` for the tracking
trim (frequency against trk, the slew of one step and the comparators' kickback on vctl).
`make count` runs hcount behind div2 at the corner's top and bottom ck_half rates from the
tile data's band map and checks every count against the ck_half edges that the gate let
through. A third deck drives ck_half from a source, counts two windows and stops the clock
for 1 us after each, high after the first and low after the second, and every bit must
keep its count through the whole stop. `make count-core` checks hcount in the whole
core with div2 on cml2cmos's edges (logic document, The core's ripple counter). It takes
360 to 530 CPU-s a corner, so it is not part of CI.

Runs outside CI, whose results are recorded here or in the documents:

- `make loop-whole CORNER=tt` runs the loop bench with the whole transistor loop settling
  from the 200 ps step as well. Own runs on 2026-12-22, on the circuits before the tracking trim (commit aa39b64), settled
  from a first error of -200.0 ps in 32 ns at tt, 40 ns at ss and 232 ns at ff, with
  static phase offsets of -2.1, 2.3 and -3.3 ps, in 5633, 5391 and 7214 CPU-s for 508
  simulated ns (tt and ss begun at 17:49 at a 3 ps step, ff begun at 21:08 at 2 ps). The
  settling runs of the same benches gave 104, 104 and 212 ns. The ring, split and loop
  bench have changed since, and the whole loop has not run on the present design.
- `make mismatch CORNER=tt` runs the rbuf bench on seeds 1 to 20. It has not been run; at
  190 to 530 CPU-s a seed, as in the rbuf runs of 2026-12-23 above, it needs one to three
  CPU-hours a corner.
- `make crossings` runs the block benches and a short ring check at four crossings of the
  ranges. Its runs on the circuits of 2026-12-22 and on the tree with the core's own
  flip-flop (begun at 14:18 on 2026-12-23) are recorded in the crossings document.
- `make count CORNER=tt`, `ss` and `ff` ran on branch s7-sdff on 2026-12-23. Every count
  equalled the ck_half edges that the gate let through, and no bit left its rail by more
  than the figure below during either 1 us stop.

  | corner | ck_half top / bottom | counts at the top rate | counts at the bottom rate | held, clock high / low | off the rail | runs begun |
  |---|---|---|---|---|---|---|
  | tt | 3.468 / 1.157 GHz | 100, 31 | 24, 15 | 100 / 45 | 0.5 mV | 23:32, 23:36, whole bench 04:09 on 2026-12-24 |
  | ss (125 C) | 2.882 / 1.132 GHz | 100, 31 | 24, 15 | 100 / 45 | 0.8 mV | 23:05 |
  | ff | 4.268 / 1.149 GHz | 100, 31 | 24, 15 | 100 / 45 | 0.4 mV | 23:05, hold 23:14 |

  ss ran the whole bench on commit 61e8678, whose hold deck drives count_rstn and
  count_run through kit buffers at a 10 ps step limit (1607 CPU-s, of which the hold took
  1270). ff's rate decks ran in the same bench, where its hold deck lost the step, and
  ff's bottom-rate deck ran under gear after trap lost it. ff's hold then ran alone on the
  present deck (commit 7389069, 5 ps limit, 2332 CPU-s). tt's rate decks ran alone on
  d141d33. tt's hold lost the step at 10 ps on both decks (see the design failures), and
  the whole bench then ran at tt on commit ac3f5f1 (branch s9-count, begun at 04:09 on
  2026-12-24) at the 5 ps limit under trap: the same counts as before at both rates, and
  both stops held, in 3219 CPU-s, of which the hold took 2765.
- `make count-core CORNER=tt`, `ss` and `ff` ran on the code of commit 938e46d (branch
  s9-count), begun at 03:09, 03:16 and 03:23 on 2026-12-24. Each deck counts one 10 ns
  window of count_run, held open at band 31 with vctl at vlo (top) and at band 0 with
  vctl at vhi (bottom), at a 5 ps step limit (4 ps at ff). Every read count equalled the
  ck_half rising edges that the gate let through and the edges of the counter's gated
  clock, and the gate had closed 1.2 to 2.1 ns before the read.

  | corner | top: ck_i / ck_half (GHz) | top count | bottom: ck_i / ck_half (GHz) | bottom count | CPU-s (top + bottom) |
  |---|---|---|---|---|---|
  | tt | 7.577 / 3.788 | 38 | 2.254 / 1.127 | 12 | 190.5 + 167.9 |
  | ss | 5.953 / 2.976 | 30 | 2.084 / 1.042 | 11 | 188.8 + 202.4 |
  | ff | 9.497 / 4.748 | 47 | 2.446 / 1.223 | 13 | 279.7 + 253.8 |

- The loop bench at tt ran on commit 938e46d with hcount idle in the core (begun at 03:36
  on 2026-12-24, beside the model bench at ss). Against the loop bench of branch s8-drift,
  the same circuits without hcount (begun at 01:03), ck_div lags ck_i by 18 ps more with
  the counter's load on ck_half, and the step error read 18.27 % against 18.86 %.
  Lock, spur and the static phase offset came out as before, and the power rose by
  0.01 mW. The ten-cycle runs took the same number of time points but more CPU time
  (pending hcount_core_cost).

  | figure | without hcount (01:03) | hcount idle (03:36) |
  |---|---|---|
  | band, vctl preset (V), Kvco at the preset (GHz/V) | 16, 0.282, -2.047 | 16, 0.282, -2.047 |
  | preset error (%) | +0.96 | +0.96 |
  | ck_div's lag behind ck_i (ps) | 105.0 | 123.0 |
  | count_err, correction_sign | 0, +1 | 0, +1 |
  | step_err_pct (edge) | 18.86 (6) | 18.27 (5) |
  | spur (dBc) | -37.6 | -37.6 |
  | power (mW) | 4.45 | 4.46 |
  | lock (ns), static phase offset (ps) | 204, -6.54 | 204, -6.54 |
  | bench CPU-s | 1222 | 1676 |

- `make tile-data` writes `tests/cases/tile_gains.json` from one ring and one model run a
  corner (`TILE_RUNS` names the run folders). The committed file names its runs. The ring
  runs must carry the trk sweep at every corner, which CI runs at tt only, so run the ring
  bench with `RING_TRK_SWEEP=1` for the tile data.

| folder | contents |
|---|---|
| `xschem/` | leaf schematics (the source, edited in xschem or as text) and the device symbols |
| `spice/` | `ring8.spice` and `core.spice` above the leaves, the junction rule, the behavioural ring of the settling run |
| `ondaq/` | bench entry points, the loop model (`model.py`), the tile model for the logic bench (`tile.py`), the calibration replay (`search.py`), the mismatch writer (`mismatch.py`), the amplitude analysis (`modes.py`) and the waveform measurements (`measure.py`) |
| `rtl/` | `ondaq_ctrl` in SystemVerilog, one module a file |
| `tests/` | pytest cases; `tests/logic/` holds the cocotb cases and testbenches that the logic bench runs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, the logic, the loop model and the crossings |

## Tools

The project needs ngspice 45 with the BSIM-CMG OSDI model, xschem, the ASAP7 PDK under
`PDK_ROOT`, Icarus Verilog 13 and Yosys with read_slang, Python 3.11 with the packages in
`requirements.txt` (cocotb among them), and `signoff`, the
sign-off command of this machine. `signoff run signoff/ondaq.toml` judges every row of
the specification at the tt, ss and ff corners. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is on the
pending list, `signoff/pending`.
