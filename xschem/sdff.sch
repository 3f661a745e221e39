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
T {local clock} 160 0 0 0 0.3 0.3 {}
T {Both phases are made here, so the gates see the same skew whatever edge
the stage below gives us on ck.} 160 30 0 0 0.2 0.2 {}
C {pfet.sym} 200 110 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 140 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 110 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 220 80 0 1 {name=l3 lab=cn}
C {lab_pin.sym} 220 110 0 1 {name=l4 lab=vdd}
T {2 fins: cn drives six gates} 310 100 0 0 0.2 0.2 {}
C {nfet.sym} 200 230 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 200 0 1 {name=l5 lab=cn}
C {lab_pin.sym} 180 230 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 220 260 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 230 0 1 {name=l8 lab=vss}
T {2 fins, as N1} 310 220 0 0 0.2 0.2 {}
C {pfet.sym} 200 350 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 380 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 350 0 0 {name=l10 lab=cn}
C {lab_pin.sym} 220 320 0 1 {name=l11 lab=cp}
C {lab_pin.sym} 220 350 0 1 {name=l12 lab=vdd}
T {2 fins: cp drives four gates, close behind cn} 310 340 0 0 0.2 0.2 {}
C {nfet.sym} 200 470 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 440 0 1 {name=l13 lab=cp}
C {lab_pin.sym} 180 470 0 0 {name=l14 lab=cn}
C {lab_pin.sym} 220 500 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 470 0 1 {name=l16 lab=vss}
T {2 fins, as N3} 310 460 0 0 0.2 0.2 {}
T {master, follows d with ck low} 560 0 0 0 0.3 0.3 {}
C {pfet.sym} 600 110 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 140 0 1 {name=l17 lab=d}
C {lab_pin.sym} 580 110 0 0 {name=l18 lab=cp}
C {lab_pin.sym} 620 80 0 1 {name=l19 lab=a}
C {lab_pin.sym} 620 110 0 1 {name=l20 lab=vdd}
T {1 fin: a drives two gates only} 710 100 0 0 0.2 0.2 {}
C {nfet.sym} 600 230 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 200 0 1 {name=l21 lab=a}
C {lab_pin.sym} 580 230 0 0 {name=l22 lab=cn}
C {lab_pin.sym} 620 260 0 1 {name=l23 lab=d}
C {lab_pin.sym} 620 230 0 1 {name=l24 lab=vss}
T {1 fin, the other half of the gate} 710 220 0 0 0.2 0.2 {}
C {pfet.sym} 600 350 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 380 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 350 0 0 {name=l26 lab=a}
C {lab_pin.sym} 620 320 0 1 {name=l27 lab=b}
C {lab_pin.sym} 620 350 0 1 {name=l28 lab=vdd}
T {1 fin: b is not a, and rstn low holds it high} 710 340 0 0 0.2 0.2 {}
C {pfet.sym} 600 470 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 500 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 580 470 0 0 {name=l30 lab=rstn}
C {lab_pin.sym} 620 440 0 1 {name=l31 lab=b}
C {lab_pin.sym} 620 470 0 1 {name=l32 lab=vdd}
T {1 fin: reset only} 710 460 0 0 0.2 0.2 {}
C {nfet.sym} 600 590 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 560 0 1 {name=l33 lab=b}
C {lab_pin.sym} 580 590 0 0 {name=l34 lab=a}
C {lab_pin.sym} 620 620 0 1 {name=l35 lab=ma}
C {lab_pin.sym} 620 590 0 1 {name=l36 lab=vss}
T {2 fins: the series pair pulls b down about as fast as N7 pulls it up} 710 580 0 0 0.2 0.2 {}
C {nfet.sym} 600 710 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 680 0 1 {name=l37 lab=ma}
C {lab_pin.sym} 580 710 0 0 {name=l38 lab=rstn}
C {lab_pin.sym} 620 740 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 710 0 1 {name=l40 lab=vss}
T {2 fins, as N9 in the same stack} 710 700 0 0 0.2 0.2 {}
T {master feedback, holds a with ck high} 960 0 0 0 0.3 0.3 {}
C {pfet.sym} 1000 110 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 140 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 980 110 0 0 {name=l42 lab=b}
C {lab_pin.sym} 1020 80 0 1 {name=l43 lab=mf1}
C {lab_pin.sym} 1020 110 0 1 {name=l44 lab=vdd}
T {1 fin: holds a only} 1110 100 0 0 0.2 0.2 {}
C {pfet.sym} 1000 230 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 260 0 1 {name=l45 lab=mf1}
C {lab_pin.sym} 980 230 0 0 {name=l46 lab=cn}
C {lab_pin.sym} 1020 200 0 1 {name=l47 lab=a}
C {lab_pin.sym} 1020 230 0 1 {name=l48 lab=vdd}
T {1 fin, as N11} 1110 220 0 0 0.2 0.2 {}
C {nfet.sym} 1000 350 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 320 0 1 {name=l49 lab=a}
C {lab_pin.sym} 980 350 0 0 {name=l50 lab=cp}
C {lab_pin.sym} 1020 380 0 1 {name=l51 lab=mf2}
C {lab_pin.sym} 1020 350 0 1 {name=l52 lab=vss}
T {1 fin, as N11} 1110 340 0 0 0.2 0.2 {}
C {nfet.sym} 1000 470 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 440 0 1 {name=l53 lab=mf2}
C {lab_pin.sym} 980 470 0 0 {name=l54 lab=b}
C {lab_pin.sym} 1020 500 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1020 470 0 1 {name=l56 lab=vss}
T {1 fin, as N11} 1110 460 0 0 0.2 0.2 {}
T {slave, follows b with ck high} 1360 0 0 0 0.3 0.3 {}
C {nfet.sym} 1400 110 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 80 0 1 {name=l57 lab=b}
C {lab_pin.sym} 1380 110 0 0 {name=l58 lab=cp}
C {lab_pin.sym} 1420 140 0 1 {name=l59 lab=c}
C {lab_pin.sym} 1420 110 0 1 {name=l60 lab=vss}
T {1 fin: c drives two gates only} 1510 100 0 0 0.2 0.2 {}
C {pfet.sym} 1400 230 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 260 0 1 {name=l61 lab=b}
C {lab_pin.sym} 1380 230 0 0 {name=l62 lab=cn}
C {lab_pin.sym} 1420 200 0 1 {name=l63 lab=c}
C {lab_pin.sym} 1420 230 0 1 {name=l64 lab=vdd}
T {1 fin, the other half of the gate} 1510 220 0 0 0.2 0.2 {}
C {pfet.sym} 1400 350 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 380 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1380 350 0 0 {name=l66 lab=c}
C {lab_pin.sym} 1420 320 0 1 {name=l67 lab=q}
C {lab_pin.sym} 1420 350 0 1 {name=l68 lab=vdd}
T {2 fins: q also drives the wire to the logic} 1510 340 0 0 0.2 0.2 {}
C {nfet.sym} 1400 470 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 440 0 1 {name=l69 lab=q}
C {lab_pin.sym} 1380 470 0 0 {name=l70 lab=c}
C {lab_pin.sym} 1420 500 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1420 470 0 1 {name=l72 lab=vss}
T {2 fins, as N17} 1510 460 0 0 0.2 0.2 {}
T {slave feedback, clocked NAND of q and rstn onto c with ck low} 1760 0 0 0 0.3 0.3 {}
T {rstn low sets c and so clears q at either level of ck: through N21 with ck low,
and through b and the slave's gate with ck high.} 1760 30 0 0 0.2 0.2 {}
C {pfet.sym} 1800 110 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 140 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1780 110 0 0 {name=l74 lab=cp}
C {lab_pin.sym} 1820 80 0 1 {name=l75 lab=sf1}
C {lab_pin.sym} 1820 110 0 1 {name=l76 lab=vdd}
T {1 fin: hold and reset only} 1910 100 0 0 0.2 0.2 {}
C {pfet.sym} 1800 230 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 260 0 1 {name=l77 lab=sf1}
C {lab_pin.sym} 1780 230 0 0 {name=l78 lab=q}
C {lab_pin.sym} 1820 200 0 1 {name=l79 lab=c}
C {lab_pin.sym} 1820 230 0 1 {name=l80 lab=vdd}
T {1 fin, as N19} 1910 220 0 0 0.2 0.2 {}
C {pfet.sym} 1800 350 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 380 0 1 {name=l81 lab=sf1}
C {lab_pin.sym} 1780 350 0 0 {name=l82 lab=rstn}
C {lab_pin.sym} 1820 320 0 1 {name=l83 lab=c}
C {lab_pin.sym} 1820 350 0 1 {name=l84 lab=vdd}
T {1 fin: sets c in reset} 1910 340 0 0 0.2 0.2 {}
C {nfet.sym} 1800 470 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 440 0 1 {name=l85 lab=c}
C {lab_pin.sym} 1780 470 0 0 {name=l86 lab=cn}
C {lab_pin.sym} 1820 500 0 1 {name=l87 lab=sf2}
C {lab_pin.sym} 1820 470 0 1 {name=l88 lab=vss}
T {1 fin: a three-high stack is enough to hold c low} 1910 460 0 0 0.2 0.2 {}
C {nfet.sym} 1800 590 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 560 0 1 {name=l89 lab=sf2}
C {lab_pin.sym} 1780 590 0 0 {name=l90 lab=q}
C {lab_pin.sym} 1820 620 0 1 {name=l91 lab=sf3}
C {lab_pin.sym} 1820 590 0 1 {name=l92 lab=vss}
T {1 fin, as N22} 1910 580 0 0 0.2 0.2 {}
C {nfet.sym} 1800 710 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 680 0 1 {name=l93 lab=sf3}
C {lab_pin.sym} 1780 710 0 0 {name=l94 lab=rstn}
C {lab_pin.sym} 1820 740 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1820 710 0 1 {name=l96 lab=vss}
T {1 fin, as N22} 1910 700 0 0 0.2 0.2 {}
T {output} 2160 0 0 0 0.3 0.3 {}
C {pfet.sym} 2200 110 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2220 140 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2180 110 0 0 {name=l98 lab=q}
C {lab_pin.sym} 2220 80 0 1 {name=l99 lab=qb}
C {lab_pin.sym} 2220 110 0 1 {name=l100 lab=vdd}
T {2 fins: qb clocks the next stage and feeds d} 2310 100 0 0 0.2 0.2 {}
C {nfet.sym} 2200 230 0 0 {name=N26 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2220 200 0 1 {name=l101 lab=qb}
C {lab_pin.sym} 2180 230 0 0 {name=l102 lab=q}
C {lab_pin.sym} 2220 260 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2220 230 0 1 {name=l104 lab=vss}
T {2 fins, as N25} 2310 220 0 0 0.2 0.2 {}
T {wire loads} 2560 0 0 0 0.3 0.3 {}
C {capa.sym} 2600 110 0 0 {name=C1 value=\{cw*wmul\}}
C {lab_pin.sym} 2600 80 0 1 {name=l105 lab=cn}
C {lab_pin.sym} 2600 140 0 1 {name=l106 lab=vss}
C {capa.sym} 2720 110 0 0 {name=C2 value=\{cw*wmul\}}
C {lab_pin.sym} 2720 80 0 1 {name=l107 lab=cp}
C {lab_pin.sym} 2720 140 0 1 {name=l108 lab=vss}
C {capa.sym} 2840 110 0 0 {name=C3 value=\{cw*wmul\}}
C {lab_pin.sym} 2840 80 0 1 {name=l109 lab=a}
C {lab_pin.sym} 2840 140 0 1 {name=l110 lab=vss}
C {capa.sym} 2960 110 0 0 {name=C4 value=\{cw*wmul\}}
C {lab_pin.sym} 2960 80 0 1 {name=l111 lab=b}
C {lab_pin.sym} 2960 140 0 1 {name=l112 lab=vss}
C {capa.sym} 3080 110 0 0 {name=C5 value=\{cw*wmul\}}
C {lab_pin.sym} 3080 80 0 1 {name=l113 lab=ma}
C {lab_pin.sym} 3080 140 0 1 {name=l114 lab=vss}
C {capa.sym} 3200 110 0 0 {name=C6 value=\{cw*wmul\}}
C {lab_pin.sym} 3200 80 0 1 {name=l115 lab=mf1}
C {lab_pin.sym} 3200 140 0 1 {name=l116 lab=vss}
C {capa.sym} 3320 110 0 0 {name=C7 value=\{cw*wmul\}}
C {lab_pin.sym} 3320 80 0 1 {name=l117 lab=mf2}
C {lab_pin.sym} 3320 140 0 1 {name=l118 lab=vss}
C {capa.sym} 2600 230 0 0 {name=C8 value=\{cw*wmul\}}
C {lab_pin.sym} 2600 200 0 1 {name=l119 lab=c}
C {lab_pin.sym} 2600 260 0 1 {name=l120 lab=vss}
C {capa.sym} 2720 230 0 0 {name=C9 value=\{cw*wmul\}}
C {lab_pin.sym} 2720 200 0 1 {name=l121 lab=sf1}
C {lab_pin.sym} 2720 260 0 1 {name=l122 lab=vss}
C {capa.sym} 2840 230 0 0 {name=C10 value=\{cw*wmul\}}
C {lab_pin.sym} 2840 200 0 1 {name=l123 lab=sf2}
C {lab_pin.sym} 2840 260 0 1 {name=l124 lab=vss}
C {capa.sym} 2960 230 0 0 {name=C11 value=\{cw*wmul\}}
C {lab_pin.sym} 2960 200 0 1 {name=l125 lab=sf3}
C {lab_pin.sym} 2960 260 0 1 {name=l126 lab=vss}
C {capa.sym} 3080 230 0 0 {name=C12 value=\{cw*wmul\}}
C {lab_pin.sym} 3080 200 0 1 {name=l127 lab=q}
C {lab_pin.sym} 3080 260 0 1 {name=l128 lab=vss}
C {capa.sym} 3200 230 0 0 {name=C13 value=\{cw*wmul\}}
C {lab_pin.sym} 3200 200 0 1 {name=l129 lab=qb}
C {lab_pin.sym} 3200 260 0 1 {name=l130 lab=vss}
