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
C {ipin.sym} 0 520 0 0 {name=p13 lab=trk5}
C {ipin.sym} 0 560 0 0 {name=p14 lab=trk4}
C {ipin.sym} 0 600 0 0 {name=p15 lab=trk3}
C {ipin.sym} 0 640 0 0 {name=p16 lab=trk2}
C {ipin.sym} 0 680 0 0 {name=p17 lab=trk1}
C {ipin.sym} 0 720 0 0 {name=p18 lab=trk0}
C {ipin.sym} 0 240 0 0 {name=p6 lab=bgood}
C {ipin.sym} 0 280 0 0 {name=p7 lab=ibr}
C {ipin.sym} 0 760 0 0 {name=p19 lab=vctl}
C {opin.sym} 0 320 0 0 {name=p8 lab=vbm}
C {opin.sym} 0 360 0 0 {name=p9 lab=vba}
C {opin.sym} 0 400 0 0 {name=p10 lab=vbl}
C {opin.sym} 0 800 0 0 {name=p20 lab=ibcp}
C {iopin.sym} 0 440 0 0 {name=p11 lab=vdd}
C {iopin.sym} 0 480 0 0 {name=p12 lab=vss}
T {reference mirror} 160 0 0 0 0.3 0.3 {}
C {nfet.sym} 200 110 0 0 {name=N1 model=nmos_lvt l=160n nfin=16}
C {lab_pin.sym} 220 80 0 1 {name=l1 lab=ibr}
C {lab_pin.sym} 180 110 0 0 {name=l2 lab=ibr}
C {lab_pin.sym} 220 140 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 110 0 1 {name=l4 lab=vss}
T {20 uA in; 16 fins at 160 nm, since this diode and its copies set the absolute current (3 mV of threshold sigma)} 310 100 0 0 0.2 0.2 {}
C {nfet.sym} 200 230 0 0 {name=N2 model=nmos_lvt l=160n nfin=352}
C {lab_pin.sym} 220 200 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 180 230 0 0 {name=l6 lab=ibs}
C {lab_pin.sym} 220 260 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 230 0 1 {name=l8 lab=vss}
C {pfet.sym} 200 350 0 0 {name=N3 model=pmos_lvt l=40n nfin=208}
C {lab_pin.sym} 220 380 0 1 {name=l9 lab=pb}
C {lab_pin.sym} 180 350 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 220 320 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 350 0 1 {name=l12 lab=vdd}
T {22 times the slewed reference, 440 uA at trk 32 at tt} 310 220 0 0 0.2 0.2 {}
T {summing diode of 52 units of 4 fins: it takes this current and the fine one, about 0.5 mA, so that its noise stays small against the tails'} 310 340 0 0 0.2 0.2 {}
T {code currents} 560 0 0 0 0.3 0.3 {}
C {pfet.sym} 600 110 0 0 {name=N4 model=pmos_lvt l=40n nfin=84}
C {lab_pin.sym} 620 140 0 1 {name=l13 lab=vbm}
C {lab_pin.sym} 580 110 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 620 80 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 110 0 1 {name=l16 lab=vdd}
T {21 units: s_max = 31/52} 710 100 0 0 0.2 0.2 {}
T {band4, steering 1 to aux} 960 0 0 0 0.3 0.3 {}
C {pfet.sym} 1000 110 0 0 {name=N5 model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 1020 140 0 1 {name=l17 lab=x4}
C {lab_pin.sym} 980 110 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1020 80 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 110 0 1 {name=l20 lab=vdd}
C {pfet.sym} 1000 230 0 0 {name=N6 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1020 260 0 1 {name=l21 lab=vba}
C {lab_pin.sym} 980 230 0 0 {name=l22 lab=bandb4}
C {lab_pin.sym} 1020 200 0 1 {name=l23 lab=x4}
C {lab_pin.sym} 1020 230 0 1 {name=l24 lab=vdd}
C {pfet.sym} 1000 350 0 0 {name=N7 model=pmos_lvt l=20n nfin=32}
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
C {pfet.sym} 1400 110 0 0 {name=N10 model=pmos_lvt l=40n nfin=32}
C {lab_pin.sym} 1420 140 0 1 {name=l37 lab=x3}
C {lab_pin.sym} 1380 110 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 1420 80 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1420 110 0 1 {name=l40 lab=vdd}
C {pfet.sym} 1400 230 0 0 {name=N11 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1420 260 0 1 {name=l41 lab=vba}
C {lab_pin.sym} 1380 230 0 0 {name=l42 lab=bandb3}
C {lab_pin.sym} 1420 200 0 1 {name=l43 lab=x3}
C {lab_pin.sym} 1420 230 0 1 {name=l44 lab=vdd}
C {pfet.sym} 1400 350 0 0 {name=N12 model=pmos_lvt l=20n nfin=16}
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
C {pfet.sym} 1800 110 0 0 {name=N15 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 1820 140 0 1 {name=l57 lab=x2}
C {lab_pin.sym} 1780 110 0 0 {name=l58 lab=pb}
C {lab_pin.sym} 1820 80 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 110 0 1 {name=l60 lab=vdd}
C {pfet.sym} 1800 230 0 0 {name=N16 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1820 260 0 1 {name=l61 lab=vba}
C {lab_pin.sym} 1780 230 0 0 {name=l62 lab=bandb2}
C {lab_pin.sym} 1820 200 0 1 {name=l63 lab=x2}
C {lab_pin.sym} 1820 230 0 1 {name=l64 lab=vdd}
C {pfet.sym} 1800 350 0 0 {name=N17 model=pmos_lvt l=20n nfin=8}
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
C {pfet.sym} 2200 110 0 0 {name=N20 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2220 140 0 1 {name=l77 lab=x1}
C {lab_pin.sym} 2180 110 0 0 {name=l78 lab=pb}
C {lab_pin.sym} 2220 80 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2220 110 0 1 {name=l80 lab=vdd}
C {pfet.sym} 2200 230 0 0 {name=N21 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2220 260 0 1 {name=l81 lab=vba}
C {lab_pin.sym} 2180 230 0 0 {name=l82 lab=bandb1}
C {lab_pin.sym} 2220 200 0 1 {name=l83 lab=x1}
C {lab_pin.sym} 2220 230 0 1 {name=l84 lab=vdd}
C {pfet.sym} 2200 350 0 0 {name=N22 model=pmos_lvt l=20n nfin=4}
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
C {pfet.sym} 2600 110 0 0 {name=N25 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2620 140 0 1 {name=l97 lab=x0}
C {lab_pin.sym} 2580 110 0 0 {name=l98 lab=pb}
C {lab_pin.sym} 2620 80 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2620 110 0 1 {name=l100 lab=vdd}
C {pfet.sym} 2600 230 0 0 {name=N26 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 260 0 1 {name=l101 lab=vba}
C {lab_pin.sym} 2580 230 0 0 {name=l102 lab=bandb0}
C {lab_pin.sym} 2620 200 0 1 {name=l103 lab=x0}
C {lab_pin.sym} 2620 230 0 1 {name=l104 lab=vdd}
C {pfet.sym} 2600 350 0 0 {name=N27 model=pmos_lvt l=20n nfin=2}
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
C {nfet.sym} 3000 110 0 0 {name=N30 model=nmos_lvt l=40n nfin=56}
C {lab_pin.sym} 3020 80 0 1 {name=l117 lab=vbm}
C {lab_pin.sym} 2980 110 0 0 {name=l118 lab=vbm}
C {lab_pin.sym} 3020 140 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3020 110 0 1 {name=l120 lab=vss}
T {56 fins: the diodes carry about 0.5 mA between them and each tail of 16 fins 2/7 of its line, so that code 0 at ss still runs above 2.2 GHz} 3110 100 0 0 0.2 0.2 {}
C {nfet.sym} 3000 230 0 0 {name=N31 model=nmos_lvt l=40n nfin=56}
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
C {capa.sym} 3400 460 0 0 {name=C1 value=\{320f*cfac\}}
C {lab_pin.sym} 3400 430 0 1 {name=l135 lab=hold}
C {lab_pin.sym} 3400 490 0 1 {name=l136 lab=vss}
T {32 ns, 20 ns at ff} 3490 450 0 0 0.2 0.2 {}
C {nfet.sym} 3400 570 0 0 {name=N34 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3420 540 0 1 {name=l137 lab=vba}
C {lab_pin.sym} 3380 570 0 0 {name=l138 lab=hold}
C {lab_pin.sym} 3420 600 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 3420 570 0 1 {name=l140 lab=vss}
T {holds vba off until bgood, then lets go as hold decays} 3510 560 0 0 0.2 0.2 {}
T {strong copy ahead of the slew RC} 3960 0 0 0 0.3 0.3 {}
C {nfet.sym} 4000 110 0 0 {name=N35 model=nmos_lvt l=160n nfin=352}
C {lab_pin.sym} 4020 80 0 1 {name=l141 lab=pt}
C {lab_pin.sym} 3980 110 0 0 {name=l142 lab=ibt}
C {lab_pin.sym} 4020 140 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 4020 110 0 1 {name=l144 lab=vss}
T {22 times the trimmed reference, so that the RC below is precharged through a low impedance} 4110 100 0 0 0.2 0.2 {}
C {pfet.sym} 4000 230 0 0 {name=N36 model=pmos_lvt l=20n nfin=176}
C {lab_pin.sym} 4020 260 0 1 {name=l145 lab=pt}
C {lab_pin.sym} 3980 230 0 0 {name=l146 lab=pt}
C {lab_pin.sym} 4020 200 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 4020 230 0 1 {name=l148 lab=vdd}
T {diode of the strong copy, 176 fins at 20 nm, as the swing reference below} 4110 220 0 0 0.2 0.2 {}
C {pfet.sym} 4000 350 0 0 {name=N100 model=pmos_lvt l=20n nfin=176}
C {lab_pin.sym} 4020 380 0 1 {name=l519 lab=nt}
C {lab_pin.sym} 3980 350 0 0 {name=l520 lab=pt}
C {lab_pin.sym} 4020 320 0 1 {name=l521 lab=vdd}
C {lab_pin.sym} 4020 350 0 1 {name=l522 lab=vdd}
C {nfet.sym} 4000 470 0 0 {name=N101 model=nmos_lvt l=160n nfin=352}
C {lab_pin.sym} 4020 440 0 1 {name=l523 lab=nt}
C {lab_pin.sym} 3980 470 0 0 {name=l524 lab=nt}
C {lab_pin.sym} 4020 500 0 1 {name=l525 lab=vss}
C {lab_pin.sym} 4020 470 0 1 {name=l526 lab=vss}
T {the density of the ibr diode, 440 uA: about 200 ohm drives the slew capacitor while the bypass is on} 4110 460 0 0 0.2 0.2 {}
T {load replica: one ring stage, four times over} 4360 0 0 0 0.3 0.3 {}
C {pfet.sym} 4400 110 0 0 {name=N37 model=pmos_lvt l=150n nfin=192}
C {lab_pin.sym} 4420 140 0 1 {name=l149 lab=rep}
C {lab_pin.sym} 4380 110 0 0 {name=l150 lab=vbl}
C {lab_pin.sym} 4420 80 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 4420 110 0 1 {name=l152 lab=vdd}
T {4 x 48 fins: the ring's loads run 8/7 of this density, so code 0 at vhi stays under 3.0 GHz at ff} 4510 100 0 0 0.2 0.2 {}
C {nfet.sym} 4400 230 0 0 {name=N38 model=nmos_lvt l=20n nfin=368}
C {lab_pin.sym} 4420 200 0 1 {name=l153 lab=rep}
C {lab_pin.sym} 4380 230 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 4420 260 0 1 {name=l155 lab=repm}
C {lab_pin.sym} 4420 230 0 1 {name=l156 lab=vss}
T {main pair device held on, 4 x 92 fins} 4510 220 0 0 0.2 0.2 {}
C {nfet.sym} 4400 350 0 0 {name=N92 model=nmos_lvt l=40n nfin=64}
C {lab_pin.sym} 4420 320 0 1 {name=l471 lab=repm}
C {lab_pin.sym} 4380 350 0 0 {name=l472 lab=vbm}
C {lab_pin.sym} 4420 380 0 1 {name=l473 lab=vss}
C {lab_pin.sym} 4420 350 0 1 {name=l474 lab=vss}
T {main tail on vbm, 4 x 16 fins, so that the replica's current follows the ring's through the same mirror (DR28)} 4510 340 0 0 0.2 0.2 {}
C {nfet.sym} 4400 470 0 0 {name=N93 model=nmos_lvt l=20n nfin=368}
C {lab_pin.sym} 4420 440 0 1 {name=l475 lab=rep}
C {lab_pin.sym} 4380 470 0 0 {name=l476 lab=vdd}
C {lab_pin.sym} 4420 500 0 1 {name=l477 lab=repa}
C {lab_pin.sym} 4420 470 0 1 {name=l478 lab=vss}
C {nfet.sym} 4400 590 0 0 {name=N94 model=nmos_lvt l=40n nfin=64}
C {lab_pin.sym} 4420 560 0 1 {name=l479 lab=repa}
C {lab_pin.sym} 4380 590 0 0 {name=l480 lab=vba}
C {lab_pin.sym} 4420 620 0 1 {name=l481 lab=vss}
C {lab_pin.sym} 4420 590 0 1 {name=l482 lab=vss}
T {auxiliary pair and tail on vba, as above} 4510 580 0 0 0.2 0.2 {}
T {load amplifier, both halves mirrored to vbl} 4860 0 0 0 0.3 0.3 {}
C {pfet.sym} 4900 110 0 0 {name=N39 model=pmos_lvt l=40n nfin=48}
C {lab_pin.sym} 4920 140 0 1 {name=l157 lab=mir}
C {lab_pin.sym} 4880 110 0 0 {name=l158 lab=mir}
C {lab_pin.sym} 4920 80 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 4920 110 0 1 {name=l160 lab=vdd}
T {48 fins at 40 nm: each half's 125 uA, copied 1:1 (N40, N107)} 5010 100 0 0 0.2 0.2 {}
C {pfet.sym} 4900 230 0 0 {name=N40 model=pmos_lvt l=40n nfin=48}
C {lab_pin.sym} 4920 260 0 1 {name=l161 lab=nm}
C {lab_pin.sym} 4880 230 0 0 {name=l162 lab=mir}
C {lab_pin.sym} 4920 200 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 4920 230 0 1 {name=l164 lab=vdd}
C {nfet.sym} 4900 350 0 0 {name=N41 model=nmos_lvt l=40n nfin=96}
C {lab_pin.sym} 4920 320 0 1 {name=l165 lab=mir}
C {lab_pin.sym} 4880 350 0 0 {name=l166 lab=ps}
C {lab_pin.sym} 4920 380 0 1 {name=l167 lab=tail}
C {lab_pin.sym} 4920 350 0 1 {name=l168 lab=vss}
C {nfet.sym} 4900 470 0 0 {name=N42 model=nmos_lvt l=40n nfin=96}
C {lab_pin.sym} 4920 440 0 1 {name=l169 lab=mir2}
C {lab_pin.sym} 4880 470 0 0 {name=l170 lab=rep}
C {lab_pin.sym} 4920 500 0 1 {name=l171 lab=tail}
C {lab_pin.sym} 4920 470 0 1 {name=l172 lab=vss}
T {96 fins at 40 nm each: area against the offset, which moves the swing (DR28), and a Vgs low enough that the tail keeps 0.1 V at 125 C} 5010 340 0 0 0.2 0.2 {}
C {nfet.sym} 4900 590 0 0 {name=N43 model=nmos_lvt l=40n nfin=50}
C {lab_pin.sym} 4920 560 0 1 {name=l173 lab=tail}
C {lab_pin.sym} 4880 590 0 0 {name=l174 lab=ibs}
C {lab_pin.sym} 4920 620 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 4920 590 0 1 {name=l176 lab=vss}
T {250 uA in the tail: vbl follows the fine current well inside 10 ns, and the pair's noise stays small} 5010 580 0 0 0.2 0.2 {}
C {capa.sym} 4900 710 0 0 {name=C50 value=\{100f*cfac\}}
C {lab_pin.sym} 4900 680 0 1 {name=l469 lab=vbl}
C {lab_pin.sym} 4900 740 0 1 {name=l470 lab=vss}
C {pfet.sym} 4900 830 0 0 {name=N106 model=pmos_lvt l=40n nfin=48}
C {lab_pin.sym} 4920 860 0 1 {name=l547 lab=mir2}
C {lab_pin.sym} 4880 830 0 0 {name=l548 lab=mir2}
C {lab_pin.sym} 4920 800 0 1 {name=l549 lab=vdd}
C {lab_pin.sym} 4920 830 0 1 {name=l550 lab=vdd}
C {pfet.sym} 4900 950 0 0 {name=N107 model=pmos_lvt l=40n nfin=48}
C {lab_pin.sym} 4920 980 0 1 {name=l551 lab=vbl}
C {lab_pin.sym} 4880 950 0 0 {name=l552 lab=mir2}
C {lab_pin.sym} 4920 920 0 1 {name=l553 lab=vdd}
C {lab_pin.sym} 4920 950 0 1 {name=l554 lab=vdd}
T {pull-up: the rep half, 1:1} 5010 940 0 0 0.2 0.2 {}
C {nfet.sym} 4900 1070 0 0 {name=N108 model=nmos_lvt l=40n nfin=96}
C {lab_pin.sym} 4920 1040 0 1 {name=l555 lab=nm}
C {lab_pin.sym} 4880 1070 0 0 {name=l556 lab=nm}
C {lab_pin.sym} 4920 1100 0 1 {name=l557 lab=vss}
C {lab_pin.sym} 4920 1070 0 1 {name=l558 lab=vss}
T {diode of the second mirror, as N109} 5010 1060 0 0 0.2 0.2 {}
C {nfet.sym} 4900 1190 0 0 {name=N109 model=nmos_lvt l=40n nfin=96}
C {lab_pin.sym} 4920 1160 0 1 {name=l559 lab=vbl}
C {lab_pin.sym} 4880 1190 0 0 {name=l560 lab=nm}
C {lab_pin.sym} 4920 1220 0 1 {name=l561 lab=vss}
C {lab_pin.sym} 4920 1190 0 1 {name=l562 lab=vss}
T {pull-down: the ps half through a second mirror, 96 fins so vbl can fall to about 0.1 V at 125 C. With the pair's drain on vbl, vbl stopped near ps less a threshold, about 0.15 V hot, where the ring's loads need less} 5010 1180 0 0 0.2 0.2 {}
T {100 fF: keeps the replica loop stable with no loads on vbl, as in the level runs; the loads add several hundred fF} 4990 700 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 5300 320 0 1 {name=l209 lab=nt}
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
T {tracking trim: ibr scaled by trk ahead of the tails and the replica} 6400 -80 0 0 0.3 0.3 {}
T {copy} 6400 0 0 0 0.3 0.3 {}
C {nfet.sym} 6400 110 0 0 {name=N44 model=nmos_lvt l=160n nfin=16}
C {lab_pin.sym} 6420 80 0 1 {name=l217 lab=pd}
C {lab_pin.sym} 6380 110 0 0 {name=l218 lab=ibr}
C {lab_pin.sym} 6420 140 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 6420 110 0 1 {name=l220 lab=vss}
T {16 fins at 160 nm: 20 uA, a copy of ibr with the area of its diode} 6510 100 0 0 0.2 0.2 {}
T {trim diode, a unit on for each trk bit at 0} 6800 0 0 0 0.3 0.3 {}
C {pfet.sym} 6800 110 0 0 {name=N45 model=pmos_lvt l=320n nfin=252}
C {lab_pin.sym} 6820 80 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 6780 110 0 0 {name=l222 lab=pd}
C {lab_pin.sym} 6820 140 0 1 {name=l223 lab=pd}
C {lab_pin.sym} 6820 110 0 1 {name=l224 lab=vdd}
T {252 units, 320 nm: a unit is 1/252 of the base on each side, so every step is near 0.7 % of I and trk reaches 12 % either way at ss; long for low DIBL between the two sides} 6910 100 0 0 0.2 0.2 {}
C {pfet.sym} 7200 110 0 0 {name=N47 model=pmos_lvt l=320n nfin=32}
C {lab_pin.sym} 7220 80 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 7180 110 0 0 {name=l230 lab=pd}
C {lab_pin.sym} 7220 140 0 1 {name=l231 lab=d5}
C {lab_pin.sym} 7220 110 0 1 {name=l232 lab=vdd}
C {pfet.sym} 7200 230 0 0 {name=N48 model=pmos_lvt l=80n nfin=32}
C {lab_pin.sym} 7220 200 0 1 {name=l233 lab=d5}
C {lab_pin.sym} 7180 230 0 0 {name=l234 lab=trk5}
C {lab_pin.sym} 7220 260 0 1 {name=l235 lab=pd}
C {lab_pin.sym} 7220 230 0 1 {name=l236 lab=vdd}
T {32 units} 7310 100 0 0 0.2 0.2 {}
C {pfet.sym} 7600 110 0 0 {name=N49 model=pmos_lvt l=320n nfin=16}
C {lab_pin.sym} 7620 80 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 7580 110 0 0 {name=l238 lab=pd}
C {lab_pin.sym} 7620 140 0 1 {name=l239 lab=d4}
C {lab_pin.sym} 7620 110 0 1 {name=l240 lab=vdd}
C {pfet.sym} 7600 230 0 0 {name=N50 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 7620 200 0 1 {name=l241 lab=d4}
C {lab_pin.sym} 7580 230 0 0 {name=l242 lab=trk4}
C {lab_pin.sym} 7620 260 0 1 {name=l243 lab=pd}
C {lab_pin.sym} 7620 230 0 1 {name=l244 lab=vdd}
T {16 units} 7710 100 0 0 0.2 0.2 {}
C {pfet.sym} 8000 110 0 0 {name=N51 model=pmos_lvt l=320n nfin=8}
C {lab_pin.sym} 8020 80 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 7980 110 0 0 {name=l246 lab=pd}
C {lab_pin.sym} 8020 140 0 1 {name=l247 lab=d3}
C {lab_pin.sym} 8020 110 0 1 {name=l248 lab=vdd}
C {pfet.sym} 8000 230 0 0 {name=N52 model=pmos_lvt l=80n nfin=8}
C {lab_pin.sym} 8020 200 0 1 {name=l249 lab=d3}
C {lab_pin.sym} 7980 230 0 0 {name=l250 lab=trk3}
C {lab_pin.sym} 8020 260 0 1 {name=l251 lab=pd}
C {lab_pin.sym} 8020 230 0 1 {name=l252 lab=vdd}
T {8 units} 8110 100 0 0 0.2 0.2 {}
C {pfet.sym} 8400 110 0 0 {name=N53 model=pmos_lvt l=320n nfin=4}
C {lab_pin.sym} 8420 80 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 8380 110 0 0 {name=l254 lab=pd}
C {lab_pin.sym} 8420 140 0 1 {name=l255 lab=d2}
C {lab_pin.sym} 8420 110 0 1 {name=l256 lab=vdd}
C {pfet.sym} 8400 230 0 0 {name=N54 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 8420 200 0 1 {name=l257 lab=d2}
C {lab_pin.sym} 8380 230 0 0 {name=l258 lab=trk2}
C {lab_pin.sym} 8420 260 0 1 {name=l259 lab=pd}
C {lab_pin.sym} 8420 230 0 1 {name=l260 lab=vdd}
T {4 units} 8510 100 0 0 0.2 0.2 {}
C {pfet.sym} 8800 110 0 0 {name=N55 model=pmos_lvt l=320n nfin=2}
C {lab_pin.sym} 8820 80 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 8780 110 0 0 {name=l262 lab=pd}
C {lab_pin.sym} 8820 140 0 1 {name=l263 lab=d1}
C {lab_pin.sym} 8820 110 0 1 {name=l264 lab=vdd}
C {pfet.sym} 8800 230 0 0 {name=N56 model=pmos_lvt l=80n nfin=2}
C {lab_pin.sym} 8820 200 0 1 {name=l265 lab=d1}
C {lab_pin.sym} 8780 230 0 0 {name=l266 lab=trk1}
C {lab_pin.sym} 8820 260 0 1 {name=l267 lab=pd}
C {lab_pin.sym} 8820 230 0 1 {name=l268 lab=vdd}
T {2 units} 8910 100 0 0 0.2 0.2 {}
C {pfet.sym} 9200 110 0 0 {name=N57 model=pmos_lvt l=320n nfin=1}
C {lab_pin.sym} 9220 80 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 9180 110 0 0 {name=l270 lab=pd}
C {lab_pin.sym} 9220 140 0 1 {name=l271 lab=d0}
C {lab_pin.sym} 9220 110 0 1 {name=l272 lab=vdd}
C {pfet.sym} 9200 230 0 0 {name=N58 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 9220 200 0 1 {name=l273 lab=d0}
C {lab_pin.sym} 9180 230 0 0 {name=l274 lab=trk0}
C {lab_pin.sym} 9220 260 0 1 {name=l275 lab=pd}
C {lab_pin.sym} 9220 230 0 1 {name=l276 lab=vdd}
T {1 unit; each switch has as many fins as its unit, 80 nm, so drop and leakage scale with the weight} 9310 100 0 0 0.2 0.2 {}
T {trim output, a unit on for each trk bit at 1} 6800 400 0 0 0.3 0.3 {}
C {pfet.sym} 6800 510 0 0 {name=N59 model=pmos_lvt l=320n nfin=241}
C {lab_pin.sym} 6820 480 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 6780 510 0 0 {name=l278 lab=pd}
C {lab_pin.sym} 6820 540 0 1 {name=l279 lab=ibt}
C {lab_pin.sym} 6820 510 0 1 {name=l280 lab=vdd}
T {241 units: ibt is 20 uA at trk 32 at tt, where the output side sits at a higher drain voltage than the diode} 6910 500 0 0 0.2 0.2 {}
C {pfet.sym} 7200 510 0 0 {name=N61 model=pmos_lvt l=320n nfin=32}
C {lab_pin.sym} 7220 480 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 7180 510 0 0 {name=l286 lab=pd}
C {lab_pin.sym} 7220 540 0 1 {name=l287 lab=e5}
C {lab_pin.sym} 7220 510 0 1 {name=l288 lab=vdd}
C {pfet.sym} 7200 630 0 0 {name=N62 model=pmos_lvt l=80n nfin=32}
C {lab_pin.sym} 7220 600 0 1 {name=l289 lab=e5}
C {lab_pin.sym} 7180 630 0 0 {name=l290 lab=trkb5}
C {lab_pin.sym} 7220 660 0 1 {name=l291 lab=ibt}
C {lab_pin.sym} 7220 630 0 1 {name=l292 lab=vdd}
T {32 units} 7310 500 0 0 0.2 0.2 {}
C {pfet.sym} 7600 510 0 0 {name=N63 model=pmos_lvt l=320n nfin=16}
C {lab_pin.sym} 7620 480 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 7580 510 0 0 {name=l294 lab=pd}
C {lab_pin.sym} 7620 540 0 1 {name=l295 lab=e4}
C {lab_pin.sym} 7620 510 0 1 {name=l296 lab=vdd}
C {pfet.sym} 7600 630 0 0 {name=N64 model=pmos_lvt l=80n nfin=16}
C {lab_pin.sym} 7620 600 0 1 {name=l297 lab=e4}
C {lab_pin.sym} 7580 630 0 0 {name=l298 lab=trkb4}
C {lab_pin.sym} 7620 660 0 1 {name=l299 lab=ibt}
C {lab_pin.sym} 7620 630 0 1 {name=l300 lab=vdd}
T {16 units} 7710 500 0 0 0.2 0.2 {}
C {pfet.sym} 8000 510 0 0 {name=N65 model=pmos_lvt l=320n nfin=8}
C {lab_pin.sym} 8020 480 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 7980 510 0 0 {name=l302 lab=pd}
C {lab_pin.sym} 8020 540 0 1 {name=l303 lab=e3}
C {lab_pin.sym} 8020 510 0 1 {name=l304 lab=vdd}
C {pfet.sym} 8000 630 0 0 {name=N66 model=pmos_lvt l=80n nfin=8}
C {lab_pin.sym} 8020 600 0 1 {name=l305 lab=e3}
C {lab_pin.sym} 7980 630 0 0 {name=l306 lab=trkb3}
C {lab_pin.sym} 8020 660 0 1 {name=l307 lab=ibt}
C {lab_pin.sym} 8020 630 0 1 {name=l308 lab=vdd}
T {8 units} 8110 500 0 0 0.2 0.2 {}
C {pfet.sym} 8400 510 0 0 {name=N67 model=pmos_lvt l=320n nfin=4}
C {lab_pin.sym} 8420 480 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 8380 510 0 0 {name=l310 lab=pd}
C {lab_pin.sym} 8420 540 0 1 {name=l311 lab=e2}
C {lab_pin.sym} 8420 510 0 1 {name=l312 lab=vdd}
C {pfet.sym} 8400 630 0 0 {name=N68 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 8420 600 0 1 {name=l313 lab=e2}
C {lab_pin.sym} 8380 630 0 0 {name=l314 lab=trkb2}
C {lab_pin.sym} 8420 660 0 1 {name=l315 lab=ibt}
C {lab_pin.sym} 8420 630 0 1 {name=l316 lab=vdd}
T {4 units} 8510 500 0 0 0.2 0.2 {}
C {pfet.sym} 8800 510 0 0 {name=N69 model=pmos_lvt l=320n nfin=2}
C {lab_pin.sym} 8820 480 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 8780 510 0 0 {name=l318 lab=pd}
C {lab_pin.sym} 8820 540 0 1 {name=l319 lab=e1}
C {lab_pin.sym} 8820 510 0 1 {name=l320 lab=vdd}
C {pfet.sym} 8800 630 0 0 {name=N70 model=pmos_lvt l=80n nfin=2}
C {lab_pin.sym} 8820 600 0 1 {name=l321 lab=e1}
C {lab_pin.sym} 8780 630 0 0 {name=l322 lab=trkb1}
C {lab_pin.sym} 8820 660 0 1 {name=l323 lab=ibt}
C {lab_pin.sym} 8820 630 0 1 {name=l324 lab=vdd}
T {2 units} 8910 500 0 0 0.2 0.2 {}
C {pfet.sym} 9200 510 0 0 {name=N71 model=pmos_lvt l=320n nfin=1}
C {lab_pin.sym} 9220 480 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 9180 510 0 0 {name=l326 lab=pd}
C {lab_pin.sym} 9220 540 0 1 {name=l327 lab=e0}
C {lab_pin.sym} 9220 510 0 1 {name=l328 lab=vdd}
C {pfet.sym} 9200 630 0 0 {name=N72 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 9220 600 0 1 {name=l329 lab=e0}
C {lab_pin.sym} 9180 630 0 0 {name=l330 lab=trkb0}
C {lab_pin.sym} 9220 660 0 1 {name=l331 lab=ibt}
C {lab_pin.sym} 9220 630 0 1 {name=l332 lab=vdd}
T {1 unit} 9310 500 0 0 0.2 0.2 {}
T {trk inverters, 1 fin each} 6800 800 0 0 0.3 0.3 {}
C {pfet.sym} 6800 910 0 0 {name=N73 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6820 880 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 6780 910 0 0 {name=l334 lab=trk5}
C {lab_pin.sym} 6820 940 0 1 {name=l335 lab=trkb5}
C {lab_pin.sym} 6820 910 0 1 {name=l336 lab=vdd}
C {nfet.sym} 6800 1030 0 0 {name=N74 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6820 1000 0 1 {name=l337 lab=trkb5}
C {lab_pin.sym} 6780 1030 0 0 {name=l338 lab=trk5}
C {lab_pin.sym} 6820 1060 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 6820 1030 0 1 {name=l340 lab=vss}
C {pfet.sym} 7200 910 0 0 {name=N75 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7220 880 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 7180 910 0 0 {name=l342 lab=trk4}
C {lab_pin.sym} 7220 940 0 1 {name=l343 lab=trkb4}
C {lab_pin.sym} 7220 910 0 1 {name=l344 lab=vdd}
C {nfet.sym} 7200 1030 0 0 {name=N76 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7220 1000 0 1 {name=l345 lab=trkb4}
C {lab_pin.sym} 7180 1030 0 0 {name=l346 lab=trk4}
C {lab_pin.sym} 7220 1060 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 7220 1030 0 1 {name=l348 lab=vss}
C {pfet.sym} 7600 910 0 0 {name=N77 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7620 880 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 7580 910 0 0 {name=l350 lab=trk3}
C {lab_pin.sym} 7620 940 0 1 {name=l351 lab=trkb3}
C {lab_pin.sym} 7620 910 0 1 {name=l352 lab=vdd}
C {nfet.sym} 7600 1030 0 0 {name=N78 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7620 1000 0 1 {name=l353 lab=trkb3}
C {lab_pin.sym} 7580 1030 0 0 {name=l354 lab=trk3}
C {lab_pin.sym} 7620 1060 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 7620 1030 0 1 {name=l356 lab=vss}
C {pfet.sym} 8000 910 0 0 {name=N79 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8020 880 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} 7980 910 0 0 {name=l358 lab=trk2}
C {lab_pin.sym} 8020 940 0 1 {name=l359 lab=trkb2}
C {lab_pin.sym} 8020 910 0 1 {name=l360 lab=vdd}
C {nfet.sym} 8000 1030 0 0 {name=N80 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8020 1000 0 1 {name=l361 lab=trkb2}
C {lab_pin.sym} 7980 1030 0 0 {name=l362 lab=trk2}
C {lab_pin.sym} 8020 1060 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 8020 1030 0 1 {name=l364 lab=vss}
C {pfet.sym} 8400 910 0 0 {name=N81 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8420 880 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} 8380 910 0 0 {name=l366 lab=trk1}
C {lab_pin.sym} 8420 940 0 1 {name=l367 lab=trkb1}
C {lab_pin.sym} 8420 910 0 1 {name=l368 lab=vdd}
C {nfet.sym} 8400 1030 0 0 {name=N82 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8420 1000 0 1 {name=l369 lab=trkb1}
C {lab_pin.sym} 8380 1030 0 0 {name=l370 lab=trk1}
C {lab_pin.sym} 8420 1060 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 8420 1030 0 1 {name=l372 lab=vss}
C {pfet.sym} 8800 910 0 0 {name=N83 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8820 880 0 1 {name=l373 lab=vdd}
C {lab_pin.sym} 8780 910 0 0 {name=l374 lab=trk0}
C {lab_pin.sym} 8820 940 0 1 {name=l375 lab=trkb0}
C {lab_pin.sym} 8820 910 0 1 {name=l376 lab=vdd}
C {nfet.sym} 8800 1030 0 0 {name=N84 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8820 1000 0 1 {name=l377 lab=trkb0}
C {lab_pin.sym} 8780 1030 0 0 {name=l378 lab=trk0}
C {lab_pin.sym} 8820 1060 0 1 {name=l379 lab=vss}
C {lab_pin.sym} 8820 1030 0 1 {name=l380 lab=vss}
T {trimmed reference and its slew} 9600 0 0 0 0.3 0.3 {}
C {nfet.sym} 9600 110 0 0 {name=N85 model=nmos_lvt l=160n nfin=16}
C {lab_pin.sym} 9620 80 0 1 {name=l381 lab=ibt}
C {lab_pin.sym} 9580 110 0 0 {name=l382 lab=ibt}
C {lab_pin.sym} 9620 140 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 9620 110 0 1 {name=l384 lab=vss}
T {16 fins at 160 nm at 20 uA: the density and area of the ibr diode} 9710 100 0 0 0.2 0.2 {}
C {res.sym} 9600 230 0 0 {name=R2 value=\{100k*rfac\}}
C {lab_pin.sym} 9600 200 0 1 {name=l385 lab=nt}
C {lab_pin.sym} 9600 260 0 1 {name=l386 lab=ibc}
C {capa.sym} 9600 340 0 0 {name=C22 value=\{10p*cfac\}}
C {lab_pin.sym} 9600 310 0 1 {name=l387 lab=ibc}
C {lab_pin.sym} 9600 370 0 1 {name=l388 lab=vss}
T {100 kohm and 10 pF, 1 us: each trk step reaches the tails and the replica slowly enough for the loop to follow, and kT/C is 20 uV. The capacitor sits on ibc and charges through R2 while the bypass drives ibs, since the 10 pF would take 10 to 20 ns to charge on ibs and the start-up would be slewed} 9690 330 0 0 0.2 0.2 {}
C {nfet.sym} 9600 450 0 0 {name=N86 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 9620 420 0 1 {name=l389 lab=nt}
C {lab_pin.sym} 9580 450 0 0 {name=l390 lab=lateb}
C {lab_pin.sym} 9620 480 0 1 {name=l391 lab=ibs}
C {lab_pin.sym} 9620 450 0 1 {name=l392 lab=vss}
C {pfet.sym} 9600 570 0 0 {name=N87 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 9620 540 0 1 {name=l393 lab=nt}
C {lab_pin.sym} 9580 570 0 0 {name=l394 lab=latebuf}
C {lab_pin.sym} 9620 600 0 1 {name=l395 lab=ibs}
C {lab_pin.sym} 9620 570 0 1 {name=l396 lab=vdd}
T {64 fins each: shorts the slew RC until late, so the start-up settles in nanoseconds and is not slewed} 9710 560 0 0 0.2 0.2 {}
T {trim wire loads} 10400 0 0 0 0.3 0.3 {}
C {capa.sym} 10400 110 0 0 {name=C23 value=\{cw*wmul\}}
C {lab_pin.sym} 10400 80 0 1 {name=l397 lab=pd}
C {lab_pin.sym} 10400 140 0 1 {name=l398 lab=vss}
C {capa.sym} 10760 110 0 0 {name=C26 value=\{cw*wmul\}}
C {lab_pin.sym} 10760 80 0 1 {name=l403 lab=ibt}
C {lab_pin.sym} 10760 140 0 1 {name=l404 lab=vss}
C {capa.sym} 10880 110 0 0 {name=C27 value=\{cw*wmul\}}
C {lab_pin.sym} 10880 80 0 1 {name=l405 lab=ibs}
C {lab_pin.sym} 10880 140 0 1 {name=l406 lab=vss}
C {capa.sym} 10400 230 0 0 {name=C28 value=\{cw*wmul\}}
C {lab_pin.sym} 10400 200 0 1 {name=l407 lab=d5}
C {lab_pin.sym} 10400 260 0 1 {name=l408 lab=vss}
C {capa.sym} 10520 230 0 0 {name=C29 value=\{cw*wmul\}}
C {lab_pin.sym} 10520 200 0 1 {name=l409 lab=d4}
C {lab_pin.sym} 10520 260 0 1 {name=l410 lab=vss}
C {capa.sym} 10640 230 0 0 {name=C30 value=\{cw*wmul\}}
C {lab_pin.sym} 10640 200 0 1 {name=l411 lab=d3}
C {lab_pin.sym} 10640 260 0 1 {name=l412 lab=vss}
C {capa.sym} 10760 230 0 0 {name=C31 value=\{cw*wmul\}}
C {lab_pin.sym} 10760 200 0 1 {name=l413 lab=d2}
C {lab_pin.sym} 10760 260 0 1 {name=l414 lab=vss}
C {capa.sym} 10880 230 0 0 {name=C32 value=\{cw*wmul\}}
C {lab_pin.sym} 10880 200 0 1 {name=l415 lab=d1}
C {lab_pin.sym} 10880 260 0 1 {name=l416 lab=vss}
C {capa.sym} 11000 230 0 0 {name=C33 value=\{cw*wmul\}}
C {lab_pin.sym} 11000 200 0 1 {name=l417 lab=d0}
C {lab_pin.sym} 11000 260 0 1 {name=l418 lab=vss}
C {capa.sym} 10400 350 0 0 {name=C34 value=\{cw*wmul\}}
C {lab_pin.sym} 10400 320 0 1 {name=l419 lab=e5}
C {lab_pin.sym} 10400 380 0 1 {name=l420 lab=vss}
C {capa.sym} 10520 350 0 0 {name=C35 value=\{cw*wmul\}}
C {lab_pin.sym} 10520 320 0 1 {name=l421 lab=e4}
C {lab_pin.sym} 10520 380 0 1 {name=l422 lab=vss}
C {capa.sym} 10640 350 0 0 {name=C36 value=\{cw*wmul\}}
C {lab_pin.sym} 10640 320 0 1 {name=l423 lab=e3}
C {lab_pin.sym} 10640 380 0 1 {name=l424 lab=vss}
C {capa.sym} 10760 350 0 0 {name=C37 value=\{cw*wmul\}}
C {lab_pin.sym} 10760 320 0 1 {name=l425 lab=e2}
C {lab_pin.sym} 10760 380 0 1 {name=l426 lab=vss}
C {capa.sym} 10880 350 0 0 {name=C38 value=\{cw*wmul\}}
C {lab_pin.sym} 10880 320 0 1 {name=l427 lab=e1}
C {lab_pin.sym} 10880 380 0 1 {name=l428 lab=vss}
C {capa.sym} 11000 350 0 0 {name=C39 value=\{cw*wmul\}}
C {lab_pin.sym} 11000 320 0 1 {name=l429 lab=e0}
C {lab_pin.sym} 11000 380 0 1 {name=l430 lab=vss}
C {capa.sym} 10400 470 0 0 {name=C40 value=\{cw*wmul\}}
C {lab_pin.sym} 10400 440 0 1 {name=l431 lab=trkb5}
C {lab_pin.sym} 10400 500 0 1 {name=l432 lab=vss}
C {capa.sym} 10520 470 0 0 {name=C41 value=\{cw*wmul\}}
C {lab_pin.sym} 10520 440 0 1 {name=l433 lab=trkb4}
C {lab_pin.sym} 10520 500 0 1 {name=l434 lab=vss}
C {capa.sym} 10640 470 0 0 {name=C42 value=\{cw*wmul\}}
C {lab_pin.sym} 10640 440 0 1 {name=l435 lab=trkb3}
C {lab_pin.sym} 10640 500 0 1 {name=l436 lab=vss}
C {capa.sym} 10760 470 0 0 {name=C43 value=\{cw*wmul\}}
C {lab_pin.sym} 10760 440 0 1 {name=l437 lab=trkb2}
C {lab_pin.sym} 10760 500 0 1 {name=l438 lab=vss}
C {capa.sym} 10880 470 0 0 {name=C44 value=\{cw*wmul\}}
C {lab_pin.sym} 10880 440 0 1 {name=l439 lab=trkb1}
C {lab_pin.sym} 10880 500 0 1 {name=l440 lab=vss}
C {capa.sym} 11000 470 0 0 {name=C45 value=\{cw*wmul\}}
C {lab_pin.sym} 11000 440 0 1 {name=l441 lab=trkb0}
C {lab_pin.sym} 11000 500 0 1 {name=l442 lab=vss}
T {slew bypass release} 9600 700 0 0 0.3 0.3 {}
C {res.sym} 9600 810 0 0 {name=R3 value=\{100e6*rfac\}}
C {lab_pin.sym} 9600 780 0 1 {name=l443 lab=bgood}
C {lab_pin.sym} 9600 840 0 1 {name=l444 lab=late}
C {capa.sym} 9600 920 0 0 {name=C46 value=\{100f*cfac\}}
C {lab_pin.sym} 9600 890 0 1 {name=l445 lab=late}
C {lab_pin.sym} 9600 950 0 1 {name=l446 lab=vss}
T {10 us, 6.4 us at ff: late rises once the slew capacitor has charged through R2 to within 0.2 %} 9690 910 0 0 0.2 0.2 {}
C {pfet.sym} 9600 1030 0 0 {name=N88 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 9620 1000 0 1 {name=l447 lab=vdd}
C {lab_pin.sym} 9580 1030 0 0 {name=l448 lab=late}
C {lab_pin.sym} 9620 1060 0 1 {name=l449 lab=lateb}
C {lab_pin.sym} 9620 1030 0 1 {name=l450 lab=vdd}
C {nfet.sym} 9600 1150 0 0 {name=N89 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 9620 1120 0 1 {name=l451 lab=lateb}
C {lab_pin.sym} 9580 1150 0 0 {name=l452 lab=late}
C {lab_pin.sym} 9620 1180 0 1 {name=l453 lab=vss}
C {lab_pin.sym} 9620 1150 0 1 {name=l454 lab=vss}
T {1 fin, 80 nm: little crowbar current on the slow edge} 9710 1090 0 0 0.2 0.2 {}
C {pfet.sym} 10000 1030 0 0 {name=N90 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 10020 1000 0 1 {name=l455 lab=vdd}
C {lab_pin.sym} 9980 1030 0 0 {name=l456 lab=lateb}
C {lab_pin.sym} 10020 1060 0 1 {name=l457 lab=latebuf}
C {lab_pin.sym} 10020 1030 0 1 {name=l458 lab=vdd}
C {nfet.sym} 10000 1150 0 0 {name=N91 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 10020 1120 0 1 {name=l459 lab=latebuf}
C {lab_pin.sym} 9980 1150 0 0 {name=l460 lab=lateb}
C {lab_pin.sym} 10020 1180 0 1 {name=l461 lab=vss}
C {lab_pin.sym} 10020 1150 0 1 {name=l462 lab=vss}
T {1 fin: drives one gate} 10110 1090 0 0 0.2 0.2 {}
C {capa.sym} 10400 590 0 0 {name=C47 value=\{cw*wmul\}}
C {lab_pin.sym} 10400 560 0 1 {name=l463 lab=late}
C {lab_pin.sym} 10400 620 0 1 {name=l464 lab=vss}
C {capa.sym} 10520 590 0 0 {name=C48 value=\{cw*wmul\}}
C {lab_pin.sym} 10520 560 0 1 {name=l465 lab=lateb}
C {lab_pin.sym} 10520 620 0 1 {name=l466 lab=vss}
C {capa.sym} 10640 590 0 0 {name=C49 value=\{cw*wmul\}}
C {lab_pin.sym} 10640 560 0 1 {name=l467 lab=latebuf}
C {lab_pin.sym} 10640 620 0 1 {name=l468 lab=vss}
T {fine tuning: vctl to current, into the summing diode} 11400 0 0 0 0.3 0.3 {}
C {res.sym} 11400 110 0 0 {name=R4 value=\{2.4k*rfac\}}
C {lab_pin.sym} 11400 80 0 1 {name=l485 lab=vdd}
C {lab_pin.sym} 11400 140 0 1 {name=l486 lab=vx}
T {2.4 kohm: 1/Rs sets the fine gain, so that vlo to vhi covers 1.5 band steps at ss, and the loop gain follows R1/Rs} 11490 100 0 0 0.2 0.2 {}
C {pfet.sym} 11400 230 0 0 {name=N95 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 11420 200 0 1 {name=l487 lab=vx}
C {lab_pin.sym} 11380 230 0 0 {name=l488 lab=vctl}
C {lab_pin.sym} 11420 260 0 1 {name=l489 lab=vd}
C {lab_pin.sym} 11420 230 0 1 {name=l490 lab=vx}
T {follower on vctl at a fixed 10 uA, so vx sits a constant 0.15 to 0.2 V above vctl and the resistor current is linear in vctl; weak inversion keeps vx under vdd at vhi at ff} 11490 220 0 0 0.2 0.2 {}
C {nfet.sym} 11400 350 0 0 {name=N96 model=nmos_lvt l=160n nfin=8}
C {lab_pin.sym} 11420 320 0 1 {name=l491 lab=vd}
C {lab_pin.sym} 11380 350 0 0 {name=l492 lab=ibs}
C {lab_pin.sym} 11420 380 0 1 {name=l493 lab=vss}
C {lab_pin.sym} 11420 350 0 1 {name=l494 lab=vss}
T {10 uA} 11490 340 0 0 0.2 0.2 {}
C {nfet.sym} 11400 470 0 0 {name=N97 model=nmos_lvt l=80n nfin=192}
C {lab_pin.sym} 11420 440 0 1 {name=l495 lab=vx}
C {lab_pin.sym} 11380 470 0 0 {name=l496 lab=vd}
C {lab_pin.sym} 11420 500 0 1 {name=l497 lab=vss}
C {lab_pin.sym} 11420 470 0 1 {name=l498 lab=vss}
T {takes what the resistor gives beyond the follower, 10 to 130 uA; with the follower a flipped voltage follower. 192 fins keep vd low, so the follower keeps 0.1 V across it at vlo at ss} 11490 460 0 0 0.2 0.2 {}
C {nfet.sym} 11400 590 0 0 {name=N98 model=nmos_lvt l=80n nfin=192}
C {lab_pin.sym} 11420 560 0 1 {name=l499 lab=pb}
C {lab_pin.sym} 11380 590 0 0 {name=l500 lab=vd}
C {lab_pin.sym} 11420 620 0 1 {name=l501 lab=vss}
C {lab_pin.sym} 11420 590 0 1 {name=l502 lab=vss}
T {the fine current into the summing diode, 1:1; a higher vctl gives less current and a slower ring} 11490 580 0 0 0.2 0.2 {}
T {pump reference} 11400 700 0 0 0.3 0.3 {}
C {pfet.sym} 11400 810 0 0 {name=N99 model=pmos_lvt l=80n nfin=3}
C {lab_pin.sym} 11420 780 0 1 {name=l503 lab=vdd}
C {lab_pin.sym} 11380 810 0 0 {name=l504 lab=pb}
C {lab_pin.sym} 11420 840 0 1 {name=l505 lab=ibcp}
C {lab_pin.sym} 11420 810 0 1 {name=l506 lab=vdd}
T {3 fins at 80 nm, about 1/130 of the summing current: ibcp follows the whole reference current, fine part included, and with the pump at 4.59 x ibcp the loop gain sits near 6.8 MHz at tt (loop bench, own run begun at 04:03 on 2026-12-24)} 11490 800 0 0 0.2 0.2 {}
T {wire loads of the replica and the fine path} 12400 0 0 0 0.3 0.3 {}
C {capa.sym} 12400 110 0 0 {name=C52 value=\{cw*wmul\}}
C {lab_pin.sym} 12400 80 0 1 {name=l507 lab=repm}
C {lab_pin.sym} 12400 140 0 1 {name=l508 lab=vss}
C {capa.sym} 12520 110 0 0 {name=C53 value=\{cw*wmul\}}
C {lab_pin.sym} 12520 80 0 1 {name=l509 lab=repa}
C {lab_pin.sym} 12520 140 0 1 {name=l510 lab=vss}
C {capa.sym} 12640 110 0 0 {name=C54 value=\{cw*wmul\}}
C {lab_pin.sym} 12640 80 0 1 {name=l511 lab=vx}
C {lab_pin.sym} 12640 140 0 1 {name=l512 lab=vss}
C {capa.sym} 12760 110 0 0 {name=C55 value=\{cw*wmul\}}
C {lab_pin.sym} 12760 80 0 1 {name=l513 lab=vd}
C {lab_pin.sym} 12760 140 0 1 {name=l514 lab=vss}
C {capa.sym} 12880 110 0 0 {name=C56 value=\{cw*wmul\}}
C {lab_pin.sym} 12880 80 0 1 {name=l515 lab=vctl}
C {lab_pin.sym} 12880 140 0 1 {name=l516 lab=vss}
C {capa.sym} 13000 110 0 0 {name=C57 value=\{cw*wmul\}}
C {lab_pin.sym} 13000 80 0 1 {name=l517 lab=ibcp}
C {lab_pin.sym} 13000 140 0 1 {name=l518 lab=vss}
T {slew capacitor handover} 10000 1300 0 0 0.3 0.3 {}
C {nfet.sym} 10000 1410 0 0 {name=N104 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 10020 1380 0 1 {name=l527 lab=ibc}
C {lab_pin.sym} 9980 1410 0 0 {name=l528 lab=latebuf}
C {lab_pin.sym} 10020 1440 0 1 {name=l529 lab=ibs}
C {lab_pin.sym} 10020 1410 0 1 {name=l530 lab=vss}
C {pfet.sym} 10000 1530 0 0 {name=N105 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 10020 1500 0 1 {name=l531 lab=ibs}
C {lab_pin.sym} 9980 1530 0 0 {name=l532 lab=lateb}
C {lab_pin.sym} 10020 1560 0 1 {name=l533 lab=ibc}
C {lab_pin.sym} 10020 1530 0 1 {name=l534 lab=vdd}
T {16 fins each: joins the charged capacitor to ibs as the bypass opens; no DC current flows here} 10110 1470 0 0 0.2 0.2 {}
C {capa.sym} 10760 590 0 0 {name=C58 value=\{cw*wmul\}}
C {lab_pin.sym} 10760 560 0 1 {name=l535 lab=ibc}
C {lab_pin.sym} 10760 620 0 1 {name=l536 lab=vss}
T {swing reference} 3960 700 0 0 0.3 0.3 {}
C {nfet.sym} 4000 810 0 0 {name=N102 model=nmos_lvt l=160n nfin=352}
C {lab_pin.sym} 4020 780 0 1 {name=l537 lab=ps}
C {lab_pin.sym} 3980 810 0 0 {name=l538 lab=ibr}
C {lab_pin.sym} 4020 840 0 1 {name=l539 lab=vss}
C {lab_pin.sym} 4020 810 0 1 {name=l540 lab=vss}
T {22 times the untrimmed ibr, 440 uA: the swing must not follow trk, or a trk step widens the swing and undoes part of itself} 4110 800 0 0 0.2 0.2 {}
C {pfet.sym} 4000 930 0 0 {name=N103 model=pmos_lvt l=20n nfin=56}
C {lab_pin.sym} 4020 960 0 1 {name=l541 lab=ps}
C {lab_pin.sym} 3980 930 0 0 {name=l542 lab=ps}
C {lab_pin.sym} 4020 900 0 1 {name=l543 lab=vdd}
C {lab_pin.sym} 4020 930 0 1 {name=l544 lab=vdd}
T {56 fins: with R5 beside it the swing reference sits near 0.32 V at trk 32 as before} 4110 920 0 0 0.2 0.2 {}
C {res.sym} 4000 1050 0 0 {name=R5 value=\{1.2k*rfac\}}
C {lab_pin.sym} 4000 1020 0 1 {name=l563 lab=vdd}
C {lab_pin.sym} 4000 1080 0 1 {name=l564 lab=ps}
T {1.2 kohm across the diode: ibr rises about 58 % from -40 to 125 C, and the resistor's share of it lifts the reference by about 5 % at ff, where the diode alone fell 10 %. A flat reference left the hot end 11 % fast at band 3 at ff; more lift slows band 15 at tt at the hot end out of trk's reach} 4110 1040 0 0 0.2 0.2 {}
C {capa.sym} 12400 230 0 0 {name=C59 value=\{cw*wmul\}}
C {lab_pin.sym} 12400 200 0 1 {name=l545 lab=ps}
C {lab_pin.sym} 12400 260 0 1 {name=l546 lab=vss}
C {capa.sym} 12520 230 0 0 {name=C60 value=\{cw*wmul\}}
C {lab_pin.sym} 12520 200 0 1 {name=l565 lab=mir2}
C {lab_pin.sym} 12520 260 0 1 {name=l566 lab=vss}
C {capa.sym} 12640 230 0 0 {name=C61 value=\{cw*wmul\}}
C {lab_pin.sym} 12640 200 0 1 {name=l567 lab=nm}
C {lab_pin.sym} 12640 260 0 1 {name=l568 lab=vss}
