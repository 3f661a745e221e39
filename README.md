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
                                     ^   ^                                  |
                     bias --ibr--> split  vctl                 modedet, dsense --> comp
                       |        (band[4:0], bgood)
                       +--ibcp--> cp, ibb --> cml2cmos
```

Each ring stage has a main input pair, driven by the stage before, and an auxiliary
pair, driven by the stage three back. The band code splits a constant tail current
between the two pairs, and a small PMOS on vctl beside each fixed triode load gives fine
tuning. The auxiliary path also allows a second, slower oscillation mode, so the ring
starts with the auxiliary pairs off and the split is stepped up to its code, while vba
rises through an RC after bgood. The ring bench checks the mode of every code against the
nonlinear amplitude analysis of the dual-mode ring study.

## Results

Every figure comes from the schematic (transistors with estimated wire loads, no layout).
The ring rows are from the ring bench (`python -m ondaq.bench_ring`, run of 2026-12-22 on
the committed netlists at each corner), and the loop rows from the loop bench in the
`signoff run` of 2026-12-22. `signoff/pending` lists every row not met, with its figure.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| range_low (f_low_ghz) | <= 3.0 GHz | 2.716 | 2.335 | 2.914 | met |
| range_high (f_high_ghz) | >= 4.5 GHz | 7.246 | 5.771 | 8.703 | met |
| band_overlap (overlap_min_pct) | >= 20 % | 23.0 | -17.8 | 128.4 | open at ss |
| stage_delay (stage_delay_ps) | <= 13.9 ps at ss | | 10.83 | | met |
| fast_mode_codes (fast_codes) | 32 of 32 | 32 | 32 | 32 | met |
| supply_ramp (ramp_fast_runs) | 4 of 4 | 4 | 4 | 4 | met |
| mode_prediction (mode_boundary_err_pct) | <= 20 % | 2.24 | 1.95 | 2.80 | met |
| lock_typical, lock (lock_ns) | <= 1000 ns | not measured | not measured | not measured | open |
| spur (spur_dbc) | <= -35 dBc | not measured | not measured | not measured | open |
| power (power_mw) | <= 13 mW at tt | not measured | | | open |
| step_agreement | <= 20 % | | | | model not built |
| bandwidth, peaking, jitter, lock_from_reset | | | | | model not built |
| quadrature, duty | | | | | rbuf bench not built |
| logic rows | | | | | logic not built |

The loop rows have no figure yet. The loop bench chose bands 15, 22 and 11 at tt, ss and
ff and measured the pump at 50.3, 49.6 and 51.0 uA (signoff run of 2026-12-22, whose own
60-minute ngspice limit stopped the whole loop before the end). A shorter own run of the
whole loop at tt (60 ns after release) showed why it does not lock. With band 15 and the
probes' vctl preset of 0.307 V the ring ran 4.77 GHz, not 4.5, and the pump drove vctl to
0.67 V while the divider kept slipping cycles. The preset must come from the loop's own
oscillator, not from the band map's probe.
With a behavioural oscillator and divider fitted at tt around the transistor pfd, cp, lpf
and bias (`make loop-stand-ins`, run of 2026-12-22), the loop locks 120 ns after the
reference starts 200 ps late.

The mode boundary is the auxiliary share at which the fast mode is lost: 0.798 simulated
against 0.815 predicted by the amplitude analysis at tt. The band code tops out at a share
of 0.59, so every code keeps 1.35 times margin to the boundary.

## Use

The main job netlists every leaf block from its xschem schematic into `build/`:

    make

The test command runs the test suite and the whole sign-off at tt, ss and ff:

    make test

One sign-off bench at one corner: `make ring CORNER=ss`, `make loop`. The loop's settling
with a behavioural oscillator and divider fitted at the corner: `make loop-stand-ins`.
Block benches outside sign-off: `make pump`, `make bias`, `make div`, `make outbuf`.

| folder | contents |
|---|---|
| `xschem/` | leaf schematics (the source, edited in xschem or as text) and the device symbols |
| `spice/` | `ring8.spice` and `core.spice` above the leaves, the junction rule, behavioural stand-ins |
| `ondaq/` | bench entry points, the amplitude analysis (`modes.py`) and the waveform measurements (`measure.py`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design failures |

## Tools

The project needs ngspice 45 with the BSIM-CMG OSDI model, xschem, the ASAP7 PDK under
`PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the
sign-off command of this machine. `signoff run signoff/ondaq.toml` judges every row of
the specification at the tt, ss and ff corners. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is on the
pending list, `signoff/pending`.
