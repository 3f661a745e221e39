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

RESULTS_TABLE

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
| `xschem/` | leaf schematics, drawn by the scripts in `xschem/draw/`, and the device symbols |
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
