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

Each ring stage has a main input pair, driven by the stage before, and an auxiliary pair,
driven by the stage three back. The band code splits a constant tail current between the
two pairs. A MOS capacitor on each stage output places the range, so that band 0 at vhi
reaches 3.0 GHz at the fastest end of temperature and supply (ff, 125 C, 0.735 V) and
band 31 at vlo reaches 4.5 GHz at the slowest. Fine tuning is done in current: a V-to-I in split turns vctl into a current
that is added to the trk-scaled reference after its 1 us slew RC, ahead of both the tails
and the replica that sets the loads' gate, so a higher vctl lowers the frequency as a
lower trk does. The pump's reference ibcp is a copy of that summed current, so Icp
follows the ring's current through trk and vctl, and icp[4:0] only trims the ratio,
5 (48 + code)/64 of ibcp.

The auxiliary path also allows a second, slower oscillation mode. The ring therefore
starts with the auxiliary pairs off and the split is stepped up to its code, while vba
rises through an RC after bgood. modedet samples Q and stage 3 on I's rising edge, which
tells the fast mode from both slow modes. The ring bench checks the mode of every code
against the nonlinear amplitude analysis of the dual-mode ring study.

The pfd, div69 and modedet are built on the core's own true single-phase flip-flop `dff`,
with an asynchronous reset, so that no kit flip-flop and its parasitic network sits in
the core. The ripple counter that bandsearch reads (hcount, on div2's output) is built of
`sdff`, a static master-slave flip-flop of our own, because its stages hold their state
for up to a microsecond and a TSPC node leaks away in that time at 125 C.

The ring drifts more over temperature and supply than its fine range covers, so a slow
tracking path keeps vctl centred once the loop is locked. Two comparators clocked by the
reference compare vctl with the taps vtl and vth, and the logic steps trk, a 6-bit trim of
ibr, one code at a time, each step slewed through the RC of about 1 us so that the loop
follows it.

The control logic `ondaq_ctrl` runs the start-up sequence, the band search, lock
detection, tracking and the output calibration. While the band search counts, `frc` ties
vctl to a tap of the bias block's 2.5 kohm string and `hold` keeps the pfd in reset, so each
count reads the ring at its tap. The documents in `doc/` describe the
logic, the loop bench, the loop model, the ring and output path, the crossings of the
ranges, the design review and the design failures.

## Results

Each figure comes either from transistors (the schematic with estimated wire loads and no
layout, marked schematic) or from the sampled loop model with gains taken from transistor
runs at the corner (marked model). The table gives the figures of the `signoff run` in the
CI run named under it, on a clean clone with an empty HOME. `signoff/pending` lists every
row not met, with its figure and cause.

| row | limit | from | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| range_low (f_low_ghz) | <= 3.0 GHz | schematic | 1.809 | 1.784 | 1.793 | met |
| range_high (f_high_ghz) | >= 4.5 GHz | schematic | 6.274 | 5.132 | 7.414 | met |
| range_low_hot_high (hot_high_band0_vhi_ghz, band 0 at vhi and trk 32 at 125 C and 0.735 V, project row) | <= 3.0 GHz | schematic | 2.366 | 2.040 | 2.706 | met |
| band_overlap (overlap_min_pct, covering bands) | >= 20 % | schematic | 164.5 | 92.2 | 202.7 | met |
| stage_delay (stage_delay_ps) | <= 13.9 ps at ss | schematic |  | 12.18 |  | met |
| fast_mode_codes (fast_codes) | 32 of 32 | schematic | 32 | 32 | 32 | met |
| supply_ramp (ramp_fast_runs) | 4 of 4 | schematic | 4 | 4 | 4 | met |
| mode_prediction (mode_boundary_err_pct) | <= 20 % | schematic | 4.63 | 3.52 | 4.76 | met |
| drift_hold (drift_margin_pct, project row) | >= 0 % | schematic | 4.24 | 8.27 | 6.70 | met |
| kvco_linearity (project row) | <= 1.13 | schematic | 1.013 | 1.023 | 1.009 | met |
| modedet_agreement (modedet_misses, project row) | 0 | schematic | 0 | 0 | 0 | met |
| range_mismatch (failing seeds of 4, project row) | 0 | schematic, mismatch seeds 1 to 4 | 0 | 0 | 0 | met |
| lock_typical, lock (lock_ns) | <= 1000 ns | settling run: transistor pfd, cp, lpf, bias and split, behavioural ring and dividers | 188 | 212 | 200 | met |
| lock_count (count_err) | 0 cycles | schematic, ten-cycle runs | 0 | 0 | 0 | met |
| lock_correction (correction_sign) | +1 | schematic, ten-cycle runs | +1 | +1 | +1 | met |
| spur (spur_dbc) | <= -35 dBc | schematic, late ten-cycle run | -53.8 | -51.7 | -57.8 | met |
| power (power_mw) | <= 13 mW at tt | schematic, late ten-cycle run | 4.77 |  |  | met |
| step_agreement (step_err_pct) | <= 20 % | model against the schematic's ten-cycle runs | 16.9 | 18.1 | 16.8 | met |
| forced_tap_error (mean vctl off its tap over the 512-cycle bracket counts, project row) | <= 1.0 mV | schematic, bias block, split, idle pump and filter | 0.28 | 0.56 | 0.11 | met |
| forced_probe_error (mean vctl off vmid over the first 64-cycle probe, project row) | <= 5.0 mV | schematic, same deck | 1.18 | 2.39 | 0.34 | met |
| bandwidth (bw_mhz, worst over vtl to vth at N = 12, 14, 16, 18) | 8 to 12 MHz | model | 11.21 | 8.20 | 11.17 | met |
| peaking (peaking_db, same cases) | <= 1.5 dB | model | 0.78 | 0.66 | 1.07 | met |
| jitter (jitter_ps, estimate, every bias line as transistors) | <= 5 ps at ss | model, impulse sensitivity and .noise |  | 7.62 |  | open |
| lock_from_reset (lock_us, stretch) | <= 10 us | model | 8.61 | 8.82 | 8.24 | met (stretch) |
| bandwidth_drift (drift_bw_mhz, project row) | 8 to 12 MHz | model | 8.34 | 8.35 | 8.76 | met |
| quadrature (quad_err_deg) | <= 2 deg | schematic, mismatch seeds 1 to 4 | 16.45 | 36.76 | 47.04 of 3 seeds | open |
| quadrature_untrimmed (quad_err_untrimmed_deg, stretch) | printed | schematic, mismatch seeds 1 to 4 | 16.45 | 36.76 | 47.04 of 3 seeds | printed |
| duty (duty_err_pct) | <= 1.5 % | schematic, mismatch seeds 1 to 4 | 15.48 | 25.43 | 17.42 of 3 seeds | open |
| logic_failures (failures of 37 cases) | 0 cases | RTL around the model | 0 |  |  | met, with one listed miss (mode_jump_counts); the bring-up run is not built yet |
| logic_setup, logic_hold, logic_drc | | | | | | flow not built |

These are the figures of the CI run begun at 17:44 on 2026-12-25 on commit 032cc01 (3737 s
of wall time and 352.7 CPU-minutes on 8 cores, pending ci_budget). pytest passed 585 cases
with one listed miss, and `signoff run` ended SIGNOFF OPEN with 25 of 31 items passed. Every
failure is on the pending list. A seed whose search the rbuf bench refuses keeps its middle
codes (two seeds at tt, three at ss, four at ff). At ff seed 2's I buffer did not switch,
so the bench printed the worst of three seeds and exited non-zero, and `signoff run` left
quadrature and duty unmeasured. `make span` (crossings document) covers 3.0 to 4.5 GHz at
both ends of temperature and supply at tt, ss and ff.

## Use

A new machine needs only the tools listed under Tools. The first `make` makes the
project's Python in `.venv` from `requirements.txt` and netlists every leaf block from its
xschem schematic into `build/`. The main job, the loop bench at tt (about a quarter of an
hour on one core), is

    make loop CORNER=tt

and the test command, which runs the test suite and the whole sign-off at tt, ss and ff,
is

    make test

One sign-off bench at one corner is `make ring CORNER=ss`, and likewise `make loop`,
`make model`, `make rbuf`, `make modes` and `make logic`. The block benches outside
sign-off are `make pump`, `make bias`, `make div`, `make outbuf` and `make count`, and
`.venv/bin/python -m ondaq.bench_trk` runs the tracking trim's bench.

The longer runs stay outside CI, and their results are recorded in the documents:

| command | what it runs | cost |
|---|---|---|
| `make loop-whole CORNER=tt` | the loop bench with the whole transistor loop settling from the 200 ps step | about 1.5 to 2 CPU-hours a corner |
| `make mismatch CORNER=tt` | the rbuf bench on seeds 1 to 20 (not run yet) | one to three CPU-hours a corner |
| `make crossings` | the block benches at four crossings of the ranges, and `make span` | 20 block runs and the span, once |
| `make span` | bands 0 and 31 on the held-open core at both ends of temperature and supply, at tt, ss and ff | 12 runs, about 40 CPU-minutes |
| `make count-core CORNER=tt` | hcount in the whole core, with div2 on cml2cmos's edges | 360 to 530 CPU-s a corner |
| `make forced-counts CORNER=ss` | bandsearch's 64-cycle counts at vmid in the whole core at the loop bench's band and the two above it, against the held-open ring (`HOLD_LOW=1` keeps the pfd running) | 3.0 to 3.9 CPU-hours a corner, about an hour of wall time on three cores |
| `make crossing-map CORNER=ff` | the held-open band map at 125 C and 0.735 V, for the tile data | about 700 CPU-s |
| `make tile-data` | `tests/cases/tile_gains.json` from one ring run with `RING_TRK_SWEEP=1` and one model run a corner, and the crossing map (`TILE_RUNS` names the run folders) | the two benches at three corners |

| folder | contents |
|---|---|
| `xschem/` | leaf schematics (the source, edited in xschem or as text) and the device symbols |
| `spice/` | `ring8.spice` and `core.spice` above the leaves, the junction rule, the behavioural ring of the settling run |
| `ondaq/` | bench entry points, the loop model (`model.py`), the tile model for the logic bench (`tile.py`), the calibration replay (`search.py`), the mismatch writer (`mismatch.py`), the amplitude analysis (`modes.py`) and the waveform measurements (`measure.py`) |
| `rtl/` | `ondaq_ctrl` in SystemVerilog, one module a file |
| `tests/` | pytest cases; `tests/logic/` holds the cocotb cases and testbenches that the logic bench runs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, the logic, the loop bench, the loop model, the ring and output path, and the crossings |

## Tools

The project needs ngspice 45 with the BSIM-CMG OSDI model, xschem, the ASAP7 PDK under
`PDK_ROOT`, Icarus Verilog 13 and Yosys with read_slang, Python 3.11 with the packages in
`requirements.txt` (cocotb among them), and `signoff`, the sign-off command of this
machine. `signoff run signoff/ondaq.toml` judges every row of the specification at the
tt, ss and ff corners. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every check that failed is on the pending list, `signoff/pending`.
