v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 40 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 80 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 120 0 0 {name=p3 lab=auxp}
C {ipin.sym} 0 160 0 0 {name=p4 lab=auxn}
C {opin.sym} 0 200 0 0 {name=p5 lab=outp}
C {opin.sym} 0 240 0 0 {name=p6 lab=outn}
C {ipin.sym} 0 320 0 0 {name=p8 lab=vbm}
C {ipin.sym} 0 360 0 0 {name=p9 lab=vba}
C {ipin.sym} 0 400 0 0 {name=p10 lab=vbl}
C {iopin.sym} 0 440 0 0 {name=p11 lab=vdd}
C {iopin.sym} 0 480 0 0 {name=p12 lab=vss}
T {fixed loads} 160 0 0 0 0.3 0.3 {}
C {pfet.sym} 200 110 0 0 {name=N7 model=pmos_lvt l=150n nfin=42}
C {lab_pin.sym} 220 140 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 180 110 0 0 {name=l2 lab=vbl}
C {lab_pin.sym} 220 80 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 110 0 1 {name=l4 lab=vdd}
T {42 fins 150n, 7/8 of the fins that would match the replica's density, which widens the swing and slows the ring} 310 100 0 0 0.2 0.2 {}
C {pfet.sym} 200 230 0 0 {name=N8 model=pmos_lvt l=150n nfin=42}
C {lab_pin.sym} 220 260 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 180 230 0 0 {name=l6 lab=vbl}
C {lab_pin.sym} 220 200 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 230 0 1 {name=l8 lab=vdd}
T {main pair} 1100 0 0 0 0.3 0.3 {}
C {nfet.sym} 1140 110 0 0 {name=N1 model=nmos_lvt l=20n nfin=92}
C {lab_pin.sym} 1160 80 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 1120 110 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 1160 140 0 1 {name=l19 lab=tm}
C {lab_pin.sym} 1160 110 0 1 {name=l20 lab=vss}
T {92 fins: node C and current doubled to halve the phase noise power} 1250 100 0 0 0.2 0.2 {}
C {nfet.sym} 1140 230 0 0 {name=N2 model=nmos_lvt l=20n nfin=92}
C {lab_pin.sym} 1160 200 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 1120 230 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 1160 260 0 1 {name=l23 lab=tm}
C {lab_pin.sym} 1160 230 0 1 {name=l24 lab=vss}
T {auxiliary pair} 1580 0 0 0 0.3 0.3 {}
C {nfet.sym} 1620 110 0 0 {name=N3 model=nmos_lvt l=20n nfin=92}
C {lab_pin.sym} 1640 80 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 1600 110 0 0 {name=l26 lab=auxp}
C {lab_pin.sym} 1640 140 0 1 {name=l27 lab=ta}
C {lab_pin.sym} 1640 110 0 1 {name=l28 lab=vss}
T {as main, so one replica serves both} 1730 100 0 0 0.2 0.2 {}
C {nfet.sym} 1620 230 0 0 {name=N4 model=nmos_lvt l=20n nfin=92}
C {lab_pin.sym} 1640 200 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 1600 230 0 0 {name=l30 lab=auxn}
C {lab_pin.sym} 1640 260 0 1 {name=l31 lab=ta}
C {lab_pin.sym} 1640 230 0 1 {name=l32 lab=vss}
T {tails} 2020 0 0 0 0.3 0.3 {}
C {nfet.sym} 2060 110 0 0 {name=N5 model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 2080 80 0 1 {name=l33 lab=tm}
C {lab_pin.sym} 2040 110 0 0 {name=l34 lab=vbm}
C {lab_pin.sym} 2080 140 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2080 110 0 1 {name=l36 lab=vss}
T {40n for flicker, 16 fins: 8/3 of the split diode} 2170 100 0 0 0.2 0.2 {}
C {nfet.sym} 2060 230 0 0 {name=N6 model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 2080 200 0 1 {name=l37 lab=ta}
C {lab_pin.sym} 2040 230 0 0 {name=l38 lab=vba}
C {lab_pin.sym} 2080 260 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2080 230 0 1 {name=l40 lab=vss}
T {range capacitors} 2020 340 0 0 0.3 0.3 {}
C {nfet.sym} 2060 450 0 0 {name=N9 model=nmos_lvt l=80n nfin=18}
C {lab_pin.sym} 2080 420 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2040 450 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 2080 480 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2080 450 0 1 {name=l52 lab=vss}
T {18 fins at 80 nm, gate on each output: the load makes the ring run 14 to 27 % slower (make span), so band 0 at vhi stays under 3.0 GHz hot at 0.735 V on ff, while band 31 at vlo keeps 4.5 GHz with 14 % to spare at ss} 2170 440 0 0 0.2 0.2 {}
C {nfet.sym} 2060 570 0 0 {name=N10 model=nmos_lvt l=80n nfin=18}
C {lab_pin.sym} 2080 540 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 2040 570 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 2080 600 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2080 570 0 1 {name=l56 lab=vss}
T {wire loads} 2560 0 0 0 0.3 0.3 {}
C {capa.sym} 2600 110 0 0 {name=C1 value=\{cw*wmul\}}
C {lab_pin.sym} 2600 80 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 2600 140 0 1 {name=l42 lab=vss}
C {capa.sym} 2720 110 0 0 {name=C2 value=\{cw*wmul\}}
C {lab_pin.sym} 2720 80 0 1 {name=l43 lab=outn}
C {lab_pin.sym} 2720 140 0 1 {name=l44 lab=vss}
C {capa.sym} 2840 110 0 0 {name=C3 value=\{cw*wmul\}}
C {lab_pin.sym} 2840 80 0 1 {name=l45 lab=tm}
C {lab_pin.sym} 2840 140 0 1 {name=l46 lab=vss}
C {capa.sym} 2960 110 0 0 {name=C4 value=\{cw*wmul\}}
C {lab_pin.sym} 2960 80 0 1 {name=l47 lab=ta}
C {lab_pin.sym} 2960 140 0 1 {name=l48 lab=vss}
