v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 40 0 0 {name=p1 lab=ck_i}
C {ipin.sym} 0 80 0 0 {name=p2 lab=ck_q}
C {opin.sym} 0 120 0 0 {name=p3 lab=mode}
C {iopin.sym} 0 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p5 lab=vss}
T {ck_q sampled on the rising edge of ck_i} 160 0 0 0 0.3 0.3 {}
C {DFFHQNx1_ASAP7_75t_R.sym} 200 100 0 0 {name=X1}
C {lab_pin.sym} 160 100 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 160 120 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 160 140 0 0 {name=l3 lab=ck_i}
C {lab_pin.sym} 160 160 0 0 {name=l4 lab=ck_q}
C {lab_pin.sym} 240 100 0 1 {name=l5 lab=qn}
C {INVx1_ASAP7_75t_R.sym} 200 250 0 0 {name=X2}
C {lab_pin.sym} 160 250 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 160 270 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 160 290 0 0 {name=l8 lab=qn}
C {lab_pin.sym} 240 250 0 1 {name=l9 lab=mode}
T {low in the fast mode, where ck_q lags} 310 240 0 0 0.2 0.2 {}
T {wire loads} 640 0 0 0 0.3 0.3 {}
C {capa.sym} 680 110 0 0 {name=C1 value=\{cw*wmul\}}
C {lab_pin.sym} 680 80 0 1 {name=l10 lab=qn}
C {lab_pin.sym} 680 140 0 1 {name=l11 lab=vss}
C {capa.sym} 800 110 0 0 {name=C2 value=\{cw*wmul\}}
C {lab_pin.sym} 800 80 0 1 {name=l12 lab=mode}
C {lab_pin.sym} 800 140 0 1 {name=l13 lab=vss}
