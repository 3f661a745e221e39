v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 40 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 80 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 120 0 0 {name=p3 lab=clk}
C {opin.sym} 0 160 0 0 {name=p4 lab=out}
C {iopin.sym} 0 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 240 0 0 {name=p6 lab=vss}
T {StrongARM} 160 0 0 0 0.3 0.3 {}
C {nfet.sym} 200 110 0 0 {name=N1 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 220 80 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 180 110 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 140 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 110 0 1 {name=l4 lab=vss}
T {tail} 310 100 0 0 0.2 0.2 {}
C {nfet.sym} 200 230 0 0 {name=N2 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 220 200 0 1 {name=l5 lab=drain_p}
C {lab_pin.sym} 180 230 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 220 260 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 230 0 1 {name=l8 lab=vss}
T {input pair} 310 220 0 0 0.2 0.2 {}
C {nfet.sym} 200 350 0 0 {name=N3 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 220 320 0 1 {name=l9 lab=drain_n}
C {lab_pin.sym} 180 350 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 380 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 350 0 1 {name=l12 lab=vss}
C {nfet.sym} 200 470 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 440 0 1 {name=l13 lab=fall_p}
C {lab_pin.sym} 180 470 0 0 {name=l14 lab=fall_n}
C {lab_pin.sym} 220 500 0 1 {name=l15 lab=drain_p}
C {lab_pin.sym} 220 470 0 1 {name=l16 lab=vss}
C {nfet.sym} 200 590 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 560 0 1 {name=l17 lab=fall_n}
C {lab_pin.sym} 180 590 0 0 {name=l18 lab=fall_p}
C {lab_pin.sym} 220 620 0 1 {name=l19 lab=drain_n}
C {lab_pin.sym} 220 590 0 1 {name=l20 lab=vss}
C {pfet.sym} 200 710 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 740 0 1 {name=l21 lab=fall_p}
C {lab_pin.sym} 180 710 0 0 {name=l22 lab=fall_n}
C {lab_pin.sym} 220 680 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 220 710 0 1 {name=l24 lab=vdd}
C {pfet.sym} 200 830 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 860 0 1 {name=l25 lab=fall_n}
C {lab_pin.sym} 180 830 0 0 {name=l26 lab=fall_p}
C {lab_pin.sym} 220 800 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 830 0 1 {name=l28 lab=vdd}
T {precharge while clk is low} 560 0 0 0 0.3 0.3 {}
C {pfet.sym} 600 110 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 140 0 1 {name=l29 lab=fall_p}
C {lab_pin.sym} 580 110 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 620 80 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 620 110 0 1 {name=l32 lab=vdd}
C {pfet.sym} 600 230 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 260 0 1 {name=l33 lab=fall_n}
C {lab_pin.sym} 580 230 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 620 200 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 620 230 0 1 {name=l36 lab=vdd}
C {pfet.sym} 600 350 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 380 0 1 {name=l37 lab=drain_p}
C {lab_pin.sym} 580 350 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 620 320 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 350 0 1 {name=l40 lab=vdd}
C {pfet.sym} 600 470 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 500 0 1 {name=l41 lab=drain_n}
C {lab_pin.sym} 580 470 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 620 440 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 470 0 1 {name=l44 lab=vdd}
T {SR latch} 960 0 0 0 0.3 0.3 {}
C {NAND2xp5_ASAP7_75t_R.sym} 1000 100 0 0 {name=X1}
C {lab_pin.sym} 960 100 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 960 120 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 960 140 0 0 {name=l47 lab=fall_p}
C {lab_pin.sym} 960 160 0 0 {name=l48 lab=out_n}
C {lab_pin.sym} 1040 100 0 1 {name=l49 lab=out}
T {fall_p low sets out} 1110 90 0 0 0.2 0.2 {}
C {NAND2xp5_ASAP7_75t_R.sym} 1000 250 0 0 {name=X2}
C {lab_pin.sym} 960 250 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 960 270 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 960 290 0 0 {name=l52 lab=fall_n}
C {lab_pin.sym} 960 310 0 0 {name=l53 lab=out}
C {lab_pin.sym} 1040 250 0 1 {name=l54 lab=out_n}
T {wire loads} 1360 0 0 0 0.3 0.3 {}
C {capa.sym} 1400 110 0 0 {name=CW1 value=\{cw*wmul\}}
C {lab_pin.sym} 1400 80 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 1400 140 0 1 {name=l56 lab=vss}
C {capa.sym} 1520 110 0 0 {name=CW2 value=\{cw*wmul\}}
C {lab_pin.sym} 1520 80 0 1 {name=l57 lab=drain_p}
C {lab_pin.sym} 1520 140 0 1 {name=l58 lab=vss}
C {capa.sym} 1640 110 0 0 {name=CW3 value=\{cw*wmul\}}
C {lab_pin.sym} 1640 80 0 1 {name=l59 lab=drain_n}
C {lab_pin.sym} 1640 140 0 1 {name=l60 lab=vss}
C {capa.sym} 1760 110 0 0 {name=CW4 value=\{cw*wmul\}}
C {lab_pin.sym} 1760 80 0 1 {name=l61 lab=fall_p}
C {lab_pin.sym} 1760 140 0 1 {name=l62 lab=vss}
C {capa.sym} 1880 110 0 0 {name=CW5 value=\{cw*wmul\}}
C {lab_pin.sym} 1880 80 0 1 {name=l63 lab=fall_n}
C {lab_pin.sym} 1880 140 0 1 {name=l64 lab=vss}
C {capa.sym} 2000 110 0 0 {name=CW6 value=\{cw*wmul\}}
C {lab_pin.sym} 2000 80 0 1 {name=l65 lab=out}
C {lab_pin.sym} 2000 140 0 1 {name=l66 lab=vss}
C {capa.sym} 2120 110 0 0 {name=CW7 value=\{cw*wmul\}}
C {lab_pin.sym} 2120 80 0 1 {name=l67 lab=out_n}
C {lab_pin.sym} 2120 140 0 1 {name=l68 lab=vss}
