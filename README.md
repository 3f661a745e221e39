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
                                     ^   ^            --ph3------> cml2cmos copy --> ck_3
                     bias --ibr--> split  vctl                        |
                       |        (band[4:0], bgood)        modedet (ck_q, ck_3 on ck_i)
                       +--ibcp--> cp                      dsense --> comp
                       +--ibbi, ibbq, ibb3--> cml2cmos
```

Each ring stage has a main input pair, driven by the stage before, and an auxiliary
pair, driven by the stage three back. The band code splits a constant tail current
between the two pairs, and a small PMOS on vctl beside each fixed triode load gives fine
tuning. The auxiliary path also allows a second, slower oscillation mode, so the ring
starts with the auxiliary pairs off and the split is stepped up to its code, while vba
rises through an RC after bgood. modedet samples Q and stage 3 on I's rising edge, which
tells the fast mode from both slow modes. The ring bench checks the mode of every code
against the nonlinear amplitude analysis of the dual-mode ring study.

## Results

Every figure comes from the schematic (transistors with estimated wire loads, no layout).
The figures below are from the `signoff run` in the CI run of 2026-12-22 on a clean
clone, begun at 18:02 (2689 s of wall time and 141.7 CPU-minutes on 8 cores, which also
carried up to four lower-priority loop runs of our own). An own run of the loop bench
begun at 17:04 on the same circuits gave the same loop figures at tt and ss.
`signoff/pending` lists every row not met, with its figure.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| range_low (f_low_ghz) | <= 3.0 GHz | 2.716 | 2.335 | 2.913 | met |
| range_high (f_high_ghz) | >= 4.5 GHz | 7.243 | 5.769 | 8.698 | met |
| band_overlap (overlap_min_pct) | >= 20 % | 23.0 | -17.8 | 128.3 | open at ss |
| stage_delay (stage_delay_ps) | <= 13.9 ps at ss |  | 10.83 |  | met |
| fast_mode_codes (fast_codes) | 32 of 32 | 32 | 32 | 32 | met |
| supply_ramp (ramp_fast_runs) | 4 of 4 | 4 | 4 | 4 | met |
| mode_prediction (mode_boundary_err_pct) | <= 20 % | 2.24 | 1.95 | 2.80 | met |
| lock_typical, lock (lock_ns, settling run) | <= 1000 ns | 104 | 104 | 212 | met |
| lock_count (count_err, ten-cycle runs) | 0 cycles | 0 | 0 | 0 | met |
| lock_correction (correction_sign, ten-cycle runs) | +1 | +1 | +1 | +1 | met |
| spur (spur_dbc, late ten-cycle run) | <= -35 dBc | -51.9 | -56.6 | -59.2 | met |
| power (power_mw, late ten-cycle run) | <= 13 mW at tt | 1.36 |  |  | met |
| step_agreement (step_err_pct) | <= 20 % | | | | model not built |
| bandwidth, peaking, jitter, lock_from_reset | | | | | model not built |
| quadrature, duty | | | | | rbuf bench not built |
| logic_failures, logic_setup, logic_hold, logic_drc | | | | | logic not built |

The loop bench runs the two runs that the specification allows in place of the whole
transistor loop, which costs about 8.4 CPU-seconds a simulated nanosecond:

- The settling run puts a behavioural ring and dividers around the transistor pfd, cp,
  lpf and bias. The ring's frequency against vctl is fitted at the corner to the
  held-open core (the whole core with the dividers in reset and vctl from a source, at
  vlo, vmid and vhi), and ck_div lags the ring as the transistor dividers do. The
  reference is placed so that the first error is -200 ps (ck_div early), and lock_ns is
  the time to the first edge from which every error stays within 10 ps of the settled
  value, for 20 edges at least.
- The transistor runs start the whole core in lock at the chosen band and vctl, with the
  reference placed from a pilot run that stops at ck_div's first edge. Ten reference
  cycles run twice, once on time and once 30 ps late. The late run gives count_err (ring
  cycles in each ck_div cycle against 18), spur and power, and the difference of the two
  runs gives correction_sign: +1 when the ring's period rises and C1's charge moves vctl
  against Kvco, both of which cancel the late reference.

The band is chosen as bandsearch will choose it: a binary search at vmid (on the ring
alone, which is cheap), then a bracket check on the held-open core, moving one band
towards the target while the band does not bracket 4.5 GHz. icp is then set to hold
Icp*Kvco at 50 uA times 0.75 GHz/V, with Kvco from the band's vlo and vhi frequencies.

| loop figure | tt | ss | ff |
|---|---|---|---|
| band code | 13 | 20 | 9 |
| vctl preset (V) | 0.261 | 0.232 | 0.353 |
| Kvco over vlo to vhi (GHz/V) | -0.88 | -0.54 | -1.73 |
| icp code (2 uA steps) | 21 | 31 | 11 |
| preset frequency error (%) | -0.002 | -0.041 | -0.083 |
| settling run: first error (ps) | -201.4 | -200.7 | -202.1 |
| settling run: static phase offset (ps) | -4.8 | 3.8 | -7.6 |
| ten-cycle runs: difference at the first and last edge (ps) | -30.0, 1.5 | -30.0, 0.1 | -30.0, -1.0 |
| ten-cycle runs: ring period change (fs) | 36.5 | 65.2 | 77.0 |
| ten-cycle runs: C1 plate change (mV) | 0.54 | 0.63 | 0.57 |
| loop bench CPU (s) | 1745 | 1642 | 2577 |
| ring bench CPU (s) | 792 | 771 | 853 |

The mode boundary is the auxiliary share at which the fast mode is lost: 0.798 simulated
against 0.815 predicted by the amplitude analysis at tt. The band code tops out at a share
of 0.59, so every code keeps 1.35 times margin to the boundary.

## Use

The main job netlists every leaf block from its xschem schematic into `build/`:

    make

The test command runs the test suite and the whole sign-off at tt, ss and ff:

    make test

One sign-off bench at one corner: `make ring CORNER=ss`, `make loop`. The loop bench with
the whole transistor loop settling from the 200 ps step as well, outside CI:
`make loop-whole CORNER=tt`. Own runs of it on 2026-12-22 (begun at 17:49, on the
circuits of the CI run above) settled from a first error of -200.0 ps in 32 ns at tt and
40 ns at ss, with static phase offsets of -2.1 and 2.3 ps, in 5633 and 5391 CPU-s for 508
simulated ns. The settling run gives 104 ns at both corners, so the behavioural ring and
dividers settle more slowly than the transistors. The run at ff was started with an
earlier settling step and stopped in its settling run, so ff has no whole-loop figure yet.
Block benches outside sign-off: `make pump`, `make bias`, `make div`, `make outbuf`.

| folder | contents |
|---|---|
| `xschem/` | leaf schematics (the source, edited in xschem or as text) and the device symbols |
| `spice/` | `ring8.spice` and `core.spice` above the leaves, the junction rule, the behavioural ring of the settling run |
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
