v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 40 0 0 {name=p1 lab=band4}
C {ipin.sym} 0 80 0 0 {name=p2 lab=band3}
C {ipin.sym} 0 120 0 0 {name=p3 lab=band2}
C {ipin.sym} 0 160 0 0 {name=p4 lab=band1}
C {ipin.sym} 0 200 0 0 {name=p5 lab=band0}
C {ipin.sym} 0 240 0 0 {name=p6 lab=bgood}
C {ipin.sym} 0 280 0 0 {name=p7 lab=ibr}
C {opin.sym} 0 320 0 0 {name=p8 lab=vbm}
C {opin.sym} 0 360 0 0 {name=p9 lab=vba}
C {opin.sym} 0 400 0 0 {name=p10 lab=vbl}
C {iopin.sym} 0 440 0 0 {name=p11 lab=vdd}
C {iopin.sym} 0 480 0 0 {name=p12 lab=vss}
T {reference mirror} 160 0 0 0 0.3 0.3 {}
C {nfet.sym} 200 110 0 0 {name=N1 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 220 80 0 1 {name=l1 lab=ibr}
C {lab_pin.sym} 180 110 0 0 {name=l2 lab=ibr}
C {lab_pin.sym} 220 140 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 110 0 1 {name=l4 lab=vss}
T {20 uA in} 310 100 0 0 0.2 0.2 {}
C {nfet.sym} 200 230 0 0 {name=N2 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 220 200 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 180 230 0 0 {name=l6 lab=ibr}
C {lab_pin.sym} 220 260 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 230 0 1 {name=l8 lab=vss}
C {pfet.sym} 200 350 0 0 {name=N3 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 220 380 0 1 {name=l9 lab=pb}
C {lab_pin.sym} 180 350 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 220 320 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 350 0 1 {name=l12 lab=vdd}
T {24 fins: 0.83 uA a unit fin} 310 340 0 0 0.2 0.2 {}
T {code currents} 560 0 0 0 0.3 0.3 {}
C {pfet.sym} 600 110 0 0 {name=N4 model=pmos_lvt l=40n nfin=21}
C {lab_pin.sym} 620 140 0 1 {name=l13 lab=vbm}
C {lab_pin.sym} 580 110 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 620 80 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 110 0 1 {name=l16 lab=vdd}
T {21 units: s_max = 31/52} 710 100 0 0 0.2 0.2 {}
T {band4, steering 1 to aux} 960 0 0 0 0.3 0.3 {}
C {pfet.sym} 1000 110 0 0 {name=N5 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 1020 140 0 1 {name=l17 lab=x4}
C {lab_pin.sym} 980 110 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1020 80 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 110 0 1 {name=l20 lab=vdd}
C {pfet.sym} 1000 230 0 0 {name=N6 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 260 0 1 {name=l21 lab=vba}
C {lab_pin.sym} 980 230 0 0 {name=l22 lab=bandb4}
C {lab_pin.sym} 1020 200 0 1 {name=l23 lab=x4}
C {lab_pin.sym} 1020 230 0 1 {name=l24 lab=vdd}
C {pfet.sym} 1000 350 0 0 {name=N7 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 380 0 1 {name=l25 lab=vbm}
C {lab_pin.sym} 980 350 0 0 {name=l26 lab=band4}
C {lab_pin.sym} 1020 320 0 1 {name=l27 lab=x4}
C {lab_pin.sym} 1020 350 0 1 {name=l28 lab=vdd}
C {pfet.sym} 1000 470 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 500 0 1 {name=l29 lab=bandb4}
C {lab_pin.sym} 980 470 0 0 {name=l30 lab=band4}
C {lab_pin.sym} 1020 440 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 470 0 1 {name=l32 lab=vdd}
C {nfet.sym} 1000 590 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 560 0 1 {name=l33 lab=bandb4}
C {lab_pin.sym} 980 590 0 0 {name=l34 lab=band4}
C {lab_pin.sym} 1020 620 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1020 590 0 1 {name=l36 lab=vss}
T {band3, steering 1 to aux} 1360 0 0 0 0.3 0.3 {}
C {pfet.sym} 1400 110 0 0 {name=N10 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1420 140 0 1 {name=l37 lab=x3}
C {lab_pin.sym} 1380 110 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 1420 80 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1420 110 0 1 {name=l40 lab=vdd}
C {pfet.sym} 1400 230 0 0 {name=N11 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1420 260 0 1 {name=l41 lab=vba}
C {lab_pin.sym} 1380 230 0 0 {name=l42 lab=bandb3}
C {lab_pin.sym} 1420 200 0 1 {name=l43 lab=x3}
C {lab_pin.sym} 1420 230 0 1 {name=l44 lab=vdd}
C {pfet.sym} 1400 350 0 0 {name=N12 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1420 380 0 1 {name=l45 lab=vbm}
C {lab_pin.sym} 1380 350 0 0 {name=l46 lab=band3}
C {lab_pin.sym} 1420 320 0 1 {name=l47 lab=x3}
C {lab_pin.sym} 1420 350 0 1 {name=l48 lab=vdd}
C {pfet.sym} 1400 470 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 500 0 1 {name=l49 lab=bandb3}
C {lab_pin.sym} 1380 470 0 0 {name=l50 lab=band3}
C {lab_pin.sym} 1420 440 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1420 470 0 1 {name=l52 lab=vdd}
C {nfet.sym} 1400 590 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 560 0 1 {name=l53 lab=bandb3}
C {lab_pin.sym} 1380 590 0 0 {name=l54 lab=band3}
C {lab_pin.sym} 1420 620 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1420 590 0 1 {name=l56 lab=vss}
T {band2, steering 1 to aux} 1760 0 0 0 0.3 0.3 {}
C {pfet.sym} 1800 110 0 0 {name=N15 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1820 140 0 1 {name=l57 lab=x2}
C {lab_pin.sym} 1780 110 0 0 {name=l58 lab=pb}
C {lab_pin.sym} 1820 80 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 110 0 1 {name=l60 lab=vdd}
C {pfet.sym} 1800 230 0 0 {name=N16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 260 0 1 {name=l61 lab=vba}
C {lab_pin.sym} 1780 230 0 0 {name=l62 lab=bandb2}
C {lab_pin.sym} 1820 200 0 1 {name=l63 lab=x2}
C {lab_pin.sym} 1820 230 0 1 {name=l64 lab=vdd}
C {pfet.sym} 1800 350 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 380 0 1 {name=l65 lab=vbm}
C {lab_pin.sym} 1780 350 0 0 {name=l66 lab=band2}
C {lab_pin.sym} 1820 320 0 1 {name=l67 lab=x2}
C {lab_pin.sym} 1820 350 0 1 {name=l68 lab=vdd}
C {pfet.sym} 1800 470 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 500 0 1 {name=l69 lab=bandb2}
C {lab_pin.sym} 1780 470 0 0 {name=l70 lab=band2}
C {lab_pin.sym} 1820 440 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1820 470 0 1 {name=l72 lab=vdd}
C {nfet.sym} 1800 590 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 560 0 1 {name=l73 lab=bandb2}
C {lab_pin.sym} 1780 590 0 0 {name=l74 lab=band2}
C {lab_pin.sym} 1820 620 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1820 590 0 1 {name=l76 lab=vss}
T {band1, steering 1 to aux} 2160 0 0 0 0.3 0.3 {}
C {pfet.sym} 2200 110 0 0 {name=N20 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2220 140 0 1 {name=l77 lab=x1}
C {lab_pin.sym} 2180 110 0 0 {name=l78 lab=pb}
C {lab_pin.sym} 2220 80 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2220 110 0 1 {name=l80 lab=vdd}
C {pfet.sym} 2200 230 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 260 0 1 {name=l81 lab=vba}
C {lab_pin.sym} 2180 230 0 0 {name=l82 lab=bandb1}
C {lab_pin.sym} 2220 200 0 1 {name=l83 lab=x1}
C {lab_pin.sym} 2220 230 0 1 {name=l84 lab=vdd}
C {pfet.sym} 2200 350 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 380 0 1 {name=l85 lab=vbm}
C {lab_pin.sym} 2180 350 0 0 {name=l86 lab=band1}
C {lab_pin.sym} 2220 320 0 1 {name=l87 lab=x1}
C {lab_pin.sym} 2220 350 0 1 {name=l88 lab=vdd}
C {pfet.sym} 2200 470 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 500 0 1 {name=l89 lab=bandb1}
C {lab_pin.sym} 2180 470 0 0 {name=l90 lab=band1}
C {lab_pin.sym} 2220 440 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2220 470 0 1 {name=l92 lab=vdd}
C {nfet.sym} 2200 590 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 560 0 1 {name=l93 lab=bandb1}
C {lab_pin.sym} 2180 590 0 0 {name=l94 lab=band1}
C {lab_pin.sym} 2220 620 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2220 590 0 1 {name=l96 lab=vss}
T {band0, steering 1 to aux} 2560 0 0 0 0.3 0.3 {}
C {pfet.sym} 2600 110 0 0 {name=N25 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2620 140 0 1 {name=l97 lab=x0}
C {lab_pin.sym} 2580 110 0 0 {name=l98 lab=pb}
C {lab_pin.sym} 2620 80 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2620 110 0 1 {name=l100 lab=vdd}
C {pfet.sym} 2600 230 0 0 {name=N26 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 260 0 1 {name=l101 lab=vba}
C {lab_pin.sym} 2580 230 0 0 {name=l102 lab=bandb0}
C {lab_pin.sym} 2620 200 0 1 {name=l103 lab=x0}
C {lab_pin.sym} 2620 230 0 1 {name=l104 lab=vdd}
C {pfet.sym} 2600 350 0 0 {name=N27 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 380 0 1 {name=l105 lab=vbm}
C {lab_pin.sym} 2580 350 0 0 {name=l106 lab=band0}
C {lab_pin.sym} 2620 320 0 1 {name=l107 lab=x0}
C {lab_pin.sym} 2620 350 0 1 {name=l108 lab=vdd}
C {pfet.sym} 2600 470 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 500 0 1 {name=l109 lab=bandb0}
C {lab_pin.sym} 2580 470 0 0 {name=l110 lab=band0}
C {lab_pin.sym} 2620 440 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2620 470 0 1 {name=l112 lab=vdd}
C {nfet.sym} 2600 590 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 560 0 1 {name=l113 lab=bandb0}
C {lab_pin.sym} 2580 590 0 0 {name=l114 lab=band0}
C {lab_pin.sym} 2620 620 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2620 590 0 1 {name=l116 lab=vss}
T {tail references} 2960 0 0 0 0.3 0.3 {}
C {nfet.sym} 3000 110 0 0 {name=N30 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 3020 80 0 1 {name=l117 lab=vbm}
C {lab_pin.sym} 2980 110 0 0 {name=l118 lab=vbm}
C {lab_pin.sym} 3020 140 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3020 110 0 1 {name=l120 lab=vss}
T {6 fins: tails carry 4/3} 3110 100 0 0 0.2 0.2 {}
C {nfet.sym} 3000 230 0 0 {name=N31 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 3020 200 0 1 {name=l121 lab=vba}
C {lab_pin.sym} 2980 230 0 0 {name=l122 lab=vba}
C {lab_pin.sym} 3020 260 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3020 230 0 1 {name=l124 lab=vss}
T {aux hold and release} 3360 0 0 0 0.3 0.3 {}
C {pfet.sym} 3400 110 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3420 140 0 1 {name=l125 lab=bgoodb}
C {lab_pin.sym} 3380 110 0 0 {name=l126 lab=bgood}
C {lab_pin.sym} 3420 80 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 3420 110 0 1 {name=l128 lab=vdd}
C {nfet.sym} 3400 230 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3420 200 0 1 {name=l129 lab=bgoodb}
C {lab_pin.sym} 3380 230 0 0 {name=l130 lab=bgood}
C {lab_pin.sym} 3420 260 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 3420 230 0 1 {name=l132 lab=vss}
C {res.sym} 3400 350 0 0 {name=R1 value=\{100k*rfac\}}
C {lab_pin.sym} 3400 320 0 1 {name=l133 lab=bgoodb}
C {lab_pin.sym} 3400 380 0 1 {name=l134 lab=hold}
C {capa.sym} 3400 460 0 0 {name=C1 value=\{150f*cfac\}}
C {lab_pin.sym} 3400 430 0 1 {name=l135 lab=hold}
C {lab_pin.sym} 3400 490 0 1 {name=l136 lab=vss}
T {15 ns, 22 ns at ss} 3490 450 0 0 0.2 0.2 {}
C {nfet.sym} 3400 570 0 0 {name=N34 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3420 540 0 1 {name=l137 lab=vba}
C {lab_pin.sym} 3380 570 0 0 {name=l138 lab=hold}
C {lab_pin.sym} 3420 600 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 3420 570 0 1 {name=l140 lab=vss}
T {holds vba off until bgood, then lets go as hold decays} 3510 560 0 0 0.2 0.2 {}
T {swing reference} 3960 0 0 0 0.3 0.3 {}
C {pfet.sym} 4000 110 0 0 {name=N35 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4020 140 0 1 {name=l141 lab=ref}
C {lab_pin.sym} 3980 110 0 0 {name=l142 lab=ref}
C {lab_pin.sym} 4020 80 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 4020 110 0 1 {name=l144 lab=vdd}
T {2 fins at 5 uA: swing reference} 4110 100 0 0 0.2 0.2 {}
C {nfet.sym} 4000 230 0 0 {name=N36 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4020 200 0 1 {name=l145 lab=ref}
C {lab_pin.sym} 3980 230 0 0 {name=l146 lab=ibr}
C {lab_pin.sym} 4020 260 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 4020 230 0 1 {name=l148 lab=vss}
T {load replica} 4360 0 0 0 0.3 0.3 {}
C {pfet.sym} 4400 110 0 0 {name=N37 model=pmos_lvt l=150n nfin=8}
C {lab_pin.sym} 4420 140 0 1 {name=l149 lab=rep}
C {lab_pin.sym} 4380 110 0 0 {name=l150 lab=vbl}
C {lab_pin.sym} 4420 80 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 4420 110 0 1 {name=l152 lab=vdd}
T {half a fixed load at half the tail current} 4510 100 0 0 0.2 0.2 {}
C {nfet.sym} 4400 230 0 0 {name=N38 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 4420 200 0 1 {name=l153 lab=rep}
C {lab_pin.sym} 4380 230 0 0 {name=l154 lab=ibr}
C {lab_pin.sym} 4420 260 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 4420 230 0 1 {name=l156 lab=vss}
T {load amplifier} 4860 0 0 0 0.3 0.3 {}
C {pfet.sym} 4900 110 0 0 {name=N39 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4920 140 0 1 {name=l157 lab=mir}
C {lab_pin.sym} 4880 110 0 0 {name=l158 lab=mir}
C {lab_pin.sym} 4920 80 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 4920 110 0 1 {name=l160 lab=vdd}
C {pfet.sym} 4900 230 0 0 {name=N40 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4920 260 0 1 {name=l161 lab=vbl}
C {lab_pin.sym} 4880 230 0 0 {name=l162 lab=mir}
C {lab_pin.sym} 4920 200 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 4920 230 0 1 {name=l164 lab=vdd}
C {nfet.sym} 4900 350 0 0 {name=N41 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4920 320 0 1 {name=l165 lab=mir}
C {lab_pin.sym} 4880 350 0 0 {name=l166 lab=rep}
C {lab_pin.sym} 4920 380 0 1 {name=l167 lab=tail}
C {lab_pin.sym} 4920 350 0 1 {name=l168 lab=vss}
C {nfet.sym} 4900 470 0 0 {name=N42 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4920 440 0 1 {name=l169 lab=vbl}
C {lab_pin.sym} 4880 470 0 0 {name=l170 lab=ref}
C {lab_pin.sym} 4920 500 0 1 {name=l171 lab=tail}
C {lab_pin.sym} 4920 470 0 1 {name=l172 lab=vss}
C {nfet.sym} 4900 590 0 0 {name=N43 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 4920 560 0 1 {name=l173 lab=tail}
C {lab_pin.sym} 4880 590 0 0 {name=l174 lab=ibr}
C {lab_pin.sym} 4920 620 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 4920 590 0 1 {name=l176 lab=vss}
T {wire loads} 5260 0 0 0 0.3 0.3 {}
C {capa.sym} 5300 110 0 0 {name=C2 value=\{cw*wmul\}}
C {lab_pin.sym} 5300 80 0 1 {name=l177 lab=pb}
C {lab_pin.sym} 5300 140 0 1 {name=l178 lab=vss}
C {capa.sym} 5420 110 0 0 {name=C3 value=\{cw*wmul\}}
C {lab_pin.sym} 5420 80 0 1 {name=l179 lab=vbm}
C {lab_pin.sym} 5420 140 0 1 {name=l180 lab=vss}
C {capa.sym} 5540 110 0 0 {name=C4 value=\{cw*wmul\}}
C {lab_pin.sym} 5540 80 0 1 {name=l181 lab=vba}
C {lab_pin.sym} 5540 140 0 1 {name=l182 lab=vss}
C {capa.sym} 5660 110 0 0 {name=C5 value=\{cw*wmul\}}
C {lab_pin.sym} 5660 80 0 1 {name=l183 lab=vbl}
C {lab_pin.sym} 5660 140 0 1 {name=l184 lab=vss}
C {capa.sym} 5780 110 0 0 {name=C6 value=\{cw*wmul\}}
C {lab_pin.sym} 5780 80 0 1 {name=l185 lab=bgoodb}
C {lab_pin.sym} 5780 140 0 1 {name=l186 lab=vss}
C {capa.sym} 5900 110 0 0 {name=C7 value=\{cw*wmul\}}
C {lab_pin.sym} 5900 80 0 1 {name=l187 lab=hold}
C {lab_pin.sym} 5900 140 0 1 {name=l188 lab=vss}
C {capa.sym} 6020 110 0 0 {name=C8 value=\{cw*wmul\}}
C {lab_pin.sym} 6020 80 0 1 {name=l189 lab=x0}
C {lab_pin.sym} 6020 140 0 1 {name=l190 lab=vss}
C {capa.sym} 6140 110 0 0 {name=C9 value=\{cw*wmul\}}
C {lab_pin.sym} 6140 80 0 1 {name=l191 lab=x1}
C {lab_pin.sym} 6140 140 0 1 {name=l192 lab=vss}
C {capa.sym} 5300 230 0 0 {name=C10 value=\{cw*wmul\}}
C {lab_pin.sym} 5300 200 0 1 {name=l193 lab=x2}
C {lab_pin.sym} 5300 260 0 1 {name=l194 lab=vss}
C {capa.sym} 5420 230 0 0 {name=C11 value=\{cw*wmul\}}
C {lab_pin.sym} 5420 200 0 1 {name=l195 lab=x3}
C {lab_pin.sym} 5420 260 0 1 {name=l196 lab=vss}
C {capa.sym} 5540 230 0 0 {name=C12 value=\{cw*wmul\}}
C {lab_pin.sym} 5540 200 0 1 {name=l197 lab=x4}
C {lab_pin.sym} 5540 260 0 1 {name=l198 lab=vss}
C {capa.sym} 5660 230 0 0 {name=C13 value=\{cw*wmul\}}
C {lab_pin.sym} 5660 200 0 1 {name=l199 lab=bandb0}
C {lab_pin.sym} 5660 260 0 1 {name=l200 lab=vss}
C {capa.sym} 5780 230 0 0 {name=C14 value=\{cw*wmul\}}
C {lab_pin.sym} 5780 200 0 1 {name=l201 lab=bandb1}
C {lab_pin.sym} 5780 260 0 1 {name=l202 lab=vss}
C {capa.sym} 5900 230 0 0 {name=C15 value=\{cw*wmul\}}
C {lab_pin.sym} 5900 200 0 1 {name=l203 lab=bandb2}
C {lab_pin.sym} 5900 260 0 1 {name=l204 lab=vss}
C {capa.sym} 6020 230 0 0 {name=C16 value=\{cw*wmul\}}
C {lab_pin.sym} 6020 200 0 1 {name=l205 lab=bandb3}
C {lab_pin.sym} 6020 260 0 1 {name=l206 lab=vss}
C {capa.sym} 6140 230 0 0 {name=C17 value=\{cw*wmul\}}
C {lab_pin.sym} 6140 200 0 1 {name=l207 lab=bandb4}
C {lab_pin.sym} 6140 260 0 1 {name=l208 lab=vss}
C {capa.sym} 5300 350 0 0 {name=C18 value=\{cw*wmul\}}
C {lab_pin.sym} 5300 320 0 1 {name=l209 lab=ref}
C {lab_pin.sym} 5300 380 0 1 {name=l210 lab=vss}
C {capa.sym} 5420 350 0 0 {name=C19 value=\{cw*wmul\}}
C {lab_pin.sym} 5420 320 0 1 {name=l211 lab=rep}
C {lab_pin.sym} 5420 380 0 1 {name=l212 lab=vss}
C {capa.sym} 5540 350 0 0 {name=C20 value=\{cw*wmul\}}
C {lab_pin.sym} 5540 320 0 1 {name=l213 lab=mir}
C {lab_pin.sym} 5540 380 0 1 {name=l214 lab=vss}
C {capa.sym} 5660 350 0 0 {name=C21 value=\{cw*wmul\}}
C {lab_pin.sym} 5660 320 0 1 {name=l215 lab=tail}
C {lab_pin.sym} 5660 380 0 1 {name=l216 lab=vss}
