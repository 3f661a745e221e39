v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 40 0 0 {name=p1 lab=d}
C {ipin.sym} 0 80 0 0 {name=p2 lab=ck}
C {ipin.sym} 0 120 0 0 {name=p3 lab=rstn}
C {opin.sym} 0 160 0 0 {name=p4 lab=q}
C {opin.sym} 0 200 0 0 {name=p5 lab=qb}
C {iopin.sym} 0 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 280 0 0 {name=p7 lab=vss}
T {input stage, follows d with ck low} 160 0 0 0 0.3 0.3 {}
C {pfet.sym} 200 135 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 165 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 135 0 0 {name=l2 lab=d}
C {lab_pin.sym} 220 105 0 1 {name=l3 lab=n1a}
C {lab_pin.sym} 220 135 0 1 {name=l4 lab=vdd}
T {2 fins: the series pair charges n1 within ck's low half} 310 125 0 0 0.2 0.2 {}
C {pfet.sym} 200 255 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 285 0 1 {name=l5 lab=n1a}
C {lab_pin.sym} 180 255 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 220 225 0 1 {name=l7 lab=n1}
C {lab_pin.sym} 220 255 0 1 {name=l8 lab=vdd}
T {2 fins, as N1 in the same stack} 310 245 0 0 0.2 0.2 {}
C {pfet.sym} 200 375 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 405 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 375 0 0 {name=l10 lab=rstn}
C {lab_pin.sym} 220 345 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 220 375 0 1 {name=l12 lab=vdd}
T {1 fin: reset only} 310 365 0 0 0.2 0.2 {}
C {nfet.sym} 200 495 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 465 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 180 495 0 0 {name=l14 lab=d}
C {lab_pin.sym} 220 525 0 1 {name=l15 lab=n1b}
C {lab_pin.sym} 220 495 0 1 {name=l16 lab=vss}
T {2 fins: pulls n1 down through N5} 310 485 0 0 0.2 0.2 {}
C {nfet.sym} 200 615 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 585 0 1 {name=l17 lab=n1b}
C {lab_pin.sym} 180 615 0 0 {name=l18 lab=rstn}
C {lab_pin.sym} 220 645 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 615 0 1 {name=l20 lab=vss}
T {2 fins: keeps the d path's strength} 310 605 0 0 0.2 0.2 {}
T {precharge, evaluate on ck high} 560 0 0 0 0.3 0.3 {}
C {pfet.sym} 600 110 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 140 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 110 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 620 80 0 1 {name=l23 lab=n2}
C {lab_pin.sym} 620 110 0 1 {name=l24 lab=vdd}
T {2 fins: precharges n2 within ck's low half} 710 100 0 0 0.2 0.2 {}
C {nfet.sym} 600 230 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 200 0 1 {name=l25 lab=n2}
C {lab_pin.sym} 580 230 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 620 260 0 1 {name=l27 lab=n2a}
C {lab_pin.sym} 620 230 0 1 {name=l28 lab=vss}
T {2 fins: n2 falls before a late rise of d can pull n1 down} 710 220 0 0 0.2 0.2 {}
C {nfet.sym} 600 350 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 320 0 1 {name=l29 lab=n2a}
C {lab_pin.sym} 580 350 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 620 380 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 350 0 1 {name=l32 lab=vss}
T {2 fins, as N7 in the same stack} 710 340 0 0 0.2 0.2 {}
T {output latch} 960 0 0 0 0.3 0.3 {}
C {pfet.sym} 1000 110 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 140 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 980 110 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 1020 80 0 1 {name=l35 lab=x}
C {lab_pin.sym} 1020 110 0 1 {name=l36 lab=vdd}
T {2 fins: sets x as soon as n2 falls} 1110 100 0 0 0.2 0.2 {}
C {nfet.sym} 1000 230 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 200 0 1 {name=l37 lab=x}
C {lab_pin.sym} 980 230 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 1020 260 0 1 {name=l39 lab=n3a}
C {lab_pin.sym} 1020 230 0 1 {name=l40 lab=vss}
T {2 fins: clears x within ck's high half} 1110 220 0 0 0.2 0.2 {}
C {nfet.sym} 1000 350 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 320 0 1 {name=l41 lab=n3a}
C {lab_pin.sym} 980 350 0 0 {name=l42 lab=n2}
C {lab_pin.sym} 1020 380 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 350 0 1 {name=l44 lab=vss}
T {2 fins, as N10 in the same stack} 1110 340 0 0 0.2 0.2 {}
T {weak keeper on x} 1360 0 0 0 0.3 0.3 {}
T {The pfd holds its state for nanoseconds between reference edges, so x is kept
statically and never left floating.} 1360 30 0 0 0.2 0.2 {}
C {pfet.sym} 1400 110 0 0 {name=N16 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1420 140 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1380 110 0 0 {name=l46 lab=q}
C {lab_pin.sym} 1420 80 0 1 {name=l47 lab=x}
C {lab_pin.sym} 1420 110 0 1 {name=l48 lab=vdd}
T {40n: weak, holds x with ck low} 1510 100 0 0 0.2 0.2 {}
C {nfet.sym} 1400 230 0 0 {name=N17 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1420 200 0 1 {name=l49 lab=x}
C {lab_pin.sym} 1380 230 0 0 {name=l50 lab=q}
C {lab_pin.sym} 1420 260 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1420 230 0 1 {name=l52 lab=vss}
T {40n: reset overdrives it} 1510 220 0 0 0.2 0.2 {}
C {pfet.sym} 1400 350 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 380 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1380 350 0 0 {name=l54 lab=rstn}
C {lab_pin.sym} 1420 320 0 1 {name=l55 lab=x}
C {lab_pin.sym} 1420 350 0 1 {name=l56 lab=vdd}
T {sets x at once} 1510 340 0 0 0.2 0.2 {}
T {output buffers} 1760 0 0 0 0.3 0.3 {}
C {pfet.sym} 1800 110 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 140 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1780 110 0 0 {name=l58 lab=x}
C {lab_pin.sym} 1820 80 0 1 {name=l59 lab=q}
C {lab_pin.sym} 1820 110 0 1 {name=l60 lab=vdd}
T {2 fins: keeper, qb and a short wire} 1910 100 0 0 0.2 0.2 {}
C {nfet.sym} 1800 230 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 200 0 1 {name=l61 lab=q}
C {lab_pin.sym} 1780 230 0 0 {name=l62 lab=x}
C {lab_pin.sym} 1820 260 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1820 230 0 1 {name=l64 lab=vss}
T {2 fins, as N12} 1910 220 0 0 0.2 0.2 {}
C {pfet.sym} 1800 350 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 380 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1780 350 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1820 320 0 1 {name=l67 lab=qb}
C {lab_pin.sym} 1820 350 0 1 {name=l68 lab=vdd}
T {2 fins: drives a next dff and a kit gate} 1910 340 0 0 0.2 0.2 {}
C {nfet.sym} 1800 470 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 440 0 1 {name=l69 lab=qb}
C {lab_pin.sym} 1780 470 0 0 {name=l70 lab=q}
C {lab_pin.sym} 1820 500 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1820 470 0 1 {name=l72 lab=vss}
T {2 fins, as N14} 1910 460 0 0 0.2 0.2 {}
T {wire loads} 2160 0 0 0 0.3 0.3 {}
C {capa.sym} 2200 110 0 0 {name=C1 value=\{cw*wmul\}}
C {lab_pin.sym} 2200 80 0 1 {name=l73 lab=n1a}
C {lab_pin.sym} 2200 140 0 1 {name=l74 lab=vss}
C {capa.sym} 2320 110 0 0 {name=C2 value=\{cw*wmul\}}
C {lab_pin.sym} 2320 80 0 1 {name=l75 lab=n1}
C {lab_pin.sym} 2320 140 0 1 {name=l76 lab=vss}
C {capa.sym} 2440 110 0 0 {name=C3 value=\{cw*wmul\}}
C {lab_pin.sym} 2440 80 0 1 {name=l77 lab=n1b}
C {lab_pin.sym} 2440 140 0 1 {name=l78 lab=vss}
C {capa.sym} 2560 110 0 0 {name=C4 value=\{cw*wmul\}}
C {lab_pin.sym} 2560 80 0 1 {name=l79 lab=n2}
C {lab_pin.sym} 2560 140 0 1 {name=l80 lab=vss}
C {capa.sym} 2680 110 0 0 {name=C5 value=\{cw*wmul\}}
C {lab_pin.sym} 2680 80 0 1 {name=l81 lab=n2a}
C {lab_pin.sym} 2680 140 0 1 {name=l82 lab=vss}
C {capa.sym} 2800 110 0 0 {name=C6 value=\{cw*wmul\}}
C {lab_pin.sym} 2800 80 0 1 {name=l83 lab=x}
C {lab_pin.sym} 2800 140 0 1 {name=l84 lab=vss}
C {capa.sym} 2920 110 0 0 {name=C7 value=\{cw*wmul\}}
C {lab_pin.sym} 2920 80 0 1 {name=l85 lab=n3a}
C {lab_pin.sym} 2920 140 0 1 {name=l86 lab=vss}
C {capa.sym} 3040 110 0 0 {name=C8 value=\{cw*wmul\}}
C {lab_pin.sym} 3040 80 0 1 {name=l87 lab=q}
C {lab_pin.sym} 3040 140 0 1 {name=l88 lab=vss}
C {capa.sym} 2200 230 0 0 {name=C9 value=\{cw*wmul\}}
C {lab_pin.sym} 2200 200 0 1 {name=l89 lab=qb}
C {lab_pin.sym} 2200 260 0 1 {name=l90 lab=vss}
