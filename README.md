# Ondaq

Ondaq is a 3.0 to 4.5 GHz quadrature clock generator for the router tiles of a switch
ASIC's network on chip. It is an integer-N charge-pump PLL that multiplies a 250 MHz
reference by N = 12 to 18. The oscillator is an eight-stage differential
dual-delay-path ring, whose sixteen phases give the fabric clock (I, stage 1) and the
quarter-cycle clock (Q, stage 5). The design is pre-layout, on the ASAP7 predictive
PDK's low-threshold FinFETs at 0.7 V.

```
 ref 250M --> pfd --up/dn--> cp --vctl--> lpf
               ^                  |
               |                  v
  ck_div <-- div69 <-- div2 <-- ring8 (8 x dcell) --16 phases--> cml2cmos I, Q --> ck_i, ck_q
                                  ^      ^                               |
                        bias --> split   vctl                  modedet, dsense -> comp
                         (band[4:0], bgood)
```

Each ring stage has a main input pair, driven by the stage before, and an auxiliary
pair, driven by the stage three back. The band code splits a constant tail current
between the two pairs, and the triode loads give fine tuning on vctl. The auxiliary
path also allows a second, slower oscillation mode, so the ring starts with the
auxiliary pairs off and the split is stepped up to its code.

## Results

Figures come from the schematic (transistors with estimated wire loads, no layout).
Each names the run that made it; `signoff/pending` lists every row not met yet.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lock_typical (lock_ns) | <= 1000 ns | | | | loop bench |

## Use

The main job netlists every leaf block from its xschem schematic:

    make

The test command runs the test suite and the whole sign-off:

    make test

One bench at one corner: `make ring CORNER=ss`, `make loop`. Block benches outside
sign-off: `make pump`, `make bias`, `make div`, `make outbuf`.

## Tools

The project needs ngspice 45 with the BSIM-CMG OSDI model, xschem, the ASAP7 PDK under
`PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the
sign-off command of this machine. `signoff run signoff/ondaq.toml` judges every row of
the specification at the tt, ss and ff corners. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is on the
pending list.
