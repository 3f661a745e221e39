v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 40 0 0 {name=p1 lab=vctl}
C {iopin.sym} 0 80 0 0 {name=p2 lab=vss}
T {loop filter} 160 0 0 0 0.3 0.3 {}
C {res.sym} 200 110 0 0 {name=R1 value=\{20k*rfac\}}
C {lab_pin.sym} 200 80 0 1 {name=l1 lab=vctl}
C {lab_pin.sym} 200 140 0 1 {name=l2 lab=zero}
C {capa.sym} 200 220 0 0 {name=C1 value=\{9.5p*cfac\}}
C {lab_pin.sym} 200 190 0 1 {name=l3 lab=zero}
C {lab_pin.sym} 200 250 0 1 {name=l4 lab=vss}
C {capa.sym} 200 330 0 0 {name=C2 value=\{190f*cfac\}}
C {lab_pin.sym} 200 300 0 1 {name=l5 lab=vctl}
C {lab_pin.sym} 200 360 0 1 {name=l6 lab=vss}
T {C2 = C1/50} 290 320 0 0 0.2 0.2 {}
T {wire loads} 560 0 0 0 0.3 0.3 {}
C {capa.sym} 600 110 0 0 {name=Cw1 value=\{cw*wmul\}}
C {lab_pin.sym} 600 80 0 1 {name=l7 lab=zero}
C {lab_pin.sym} 600 140 0 1 {name=l8 lab=vss}
