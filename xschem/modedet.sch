v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 40 0 0 {name=p1 lab=ck_i}
C {ipin.sym} 0 80 0 0 {name=p2 lab=ck_q}
C {ipin.sym} 0 120 0 0 {name=p3 lab=ck_3}
C {opin.sym} 0 160 0 0 {name=p4 lab=mode}
C {iopin.sym} 0 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 240 0 0 {name=p6 lab=vss}
T {ck_q sampled on the rising edge of ck_i} 160 0 0 0 0.3 0.3 {}
C {dff.sym} 200 100 0 0 {name=X1}
C {lab_pin.sym} 160 100 0 0 {name=l1 lab=ck_q}
C {lab_pin.sym} 160 120 0 0 {name=l2 lab=ck_i}
C {lab_pin.sym} 160 140 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 240 100 0 1 {name=l4 lab=qq}
C {lab_pin.sym} 240 120 0 1 {name=l5 lab=qnq}
C {lab_pin.sym} 160 200 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 160 220 0 0 {name=l7 lab=vss}
T {rstn tied high, no reset needed} 310 90 0 0 0.2 0.2 {}
T {Reads 0 in the fast mode and the forward slow mode, where ck_q rises 90 degrees
after ck_i, and 1 in the backward slow mode, where it rose 90 degrees before.} 310 120 0 0 0.2 0.2 {}
T {stage 3 sampled on the rising edge of ck_i} 160 240 0 0 0.3 0.3 {}
C {dff.sym} 200 340 0 0 {name=X2}
C {lab_pin.sym} 160 340 0 0 {name=l30 lab=ck_3}
C {lab_pin.sym} 160 360 0 0 {name=l31 lab=ck_i}
C {lab_pin.sym} 160 380 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 240 340 0 1 {name=l33 lab=q3}
C {lab_pin.sym} 240 360 0 1 {name=l34 lab=qn3}
C {lab_pin.sym} 160 440 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 160 460 0 0 {name=l36 lab=vss}
T {same cell as X1, so both see one clock load} 310 330 0 0 0.2 0.2 {}
T {Reads 0 in the fast mode. There ck_3 fell 135 degrees before ck_i's edge and rises
45 degrees after it, so the flop sees the low half. In the forward slow mode ck_3 rose
135 degrees before and falls 45 degrees after, so it reads 1. The 45 degrees are a hold
margin in both modes (28 ps at 4.5 GHz), which holds only because ck_3 comes through a
copy of the I buffer with the same load, not straight from the ring. The dff's input
stage pulls down without the clock, so a rise of ck_3 soon after the edge is its hold case.} 310 360 0 0 0.2 0.2 {}
T {slow value from either sampler} 160 500 0 0 0.3 0.3 {}
C {NAND2xp5_ASAP7_75t_R.sym} 200 600 0 0 {name=X3}
C {lab_pin.sym} 160 600 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 160 620 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 160 640 0 0 {name=l13 lab=qnq}
C {lab_pin.sym} 160 660 0 0 {name=l14 lab=qn3}
C {lab_pin.sym} 240 600 0 1 {name=l15 lab=mode}
T {smallest NAND, static load} 310 590 0 0 0.2 0.2 {}
T {mode is 1 when either dff holds a 1, so low in the fast mode only} 310 620 0 0 0.2 0.2 {}
T {wire loads} 640 0 0 0 0.3 0.3 {}
C {capa.sym} 680 110 0 0 {name=C1 value=\{cw*wmul\}}
C {lab_pin.sym} 680 80 0 1 {name=l16 lab=qnq}
C {lab_pin.sym} 680 140 0 1 {name=l17 lab=vss}
C {capa.sym} 800 110 0 0 {name=C2 value=\{cw*wmul\}}
C {lab_pin.sym} 800 80 0 1 {name=l18 lab=qn3}
C {lab_pin.sym} 800 140 0 1 {name=l19 lab=vss}
C {capa.sym} 920 110 0 0 {name=C3 value=\{cw*wmul\}}
C {lab_pin.sym} 920 80 0 1 {name=l20 lab=mode}
C {lab_pin.sym} 920 140 0 1 {name=l21 lab=vss}
C {capa.sym} 1040 110 0 0 {name=C4 value=\{cw*wmul\}}
C {lab_pin.sym} 1040 80 0 1 {name=l40 lab=qq}
C {lab_pin.sym} 1040 140 0 1 {name=l41 lab=vss}
C {capa.sym} 1160 110 0 0 {name=C5 value=\{cw*wmul\}}
C {lab_pin.sym} 1160 80 0 1 {name=l42 lab=q3}
C {lab_pin.sym} 1160 140 0 1 {name=l43 lab=vss}
