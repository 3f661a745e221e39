v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 40 0 0 {name=p1 lab=up}
C {ipin.sym} 0 80 0 0 {name=p2 lab=upb}
C {ipin.sym} 0 120 0 0 {name=p3 lab=dn}
C {ipin.sym} 0 160 0 0 {name=p4 lab=dnb}
C {ipin.sym} 0 200 0 0 {name=p5 lab=icp4}
C {ipin.sym} 0 240 0 0 {name=p6 lab=icp3}
C {ipin.sym} 0 280 0 0 {name=p7 lab=icp2}
C {ipin.sym} 0 320 0 0 {name=p8 lab=icp1}
C {ipin.sym} 0 360 0 0 {name=p9 lab=icp0}
C {ipin.sym} 0 400 0 0 {name=p10 lab=frc1}
C {ipin.sym} 0 440 0 0 {name=p11 lab=frc0}
C {ipin.sym} 0 480 0 0 {name=p12 lab=ibcp}
C {opin.sym} 0 520 0 0 {name=p13 lab=vctl}
C {ipin.sym} 0 560 0 0 {name=p14 lab=vlo}
C {ipin.sym} 0 600 0 0 {name=p15 lab=vmid}
C {ipin.sym} 0 640 0 0 {name=p16 lab=vhi}
C {iopin.sym} 0 680 0 0 {name=p17 lab=vdd}
C {iopin.sym} 0 720 0 0 {name=p18 lab=vss}
T {reference} 160 0 0 0 0.3 0.3 {}
C {nfet.sym} 200 110 0 0 {name=N1 model=nmos_lvt l=40n nfin=73}
C {lab_pin.sym} 220 80 0 1 {name=l1 lab=ibcp}
C {lab_pin.sym} 180 110 0 0 {name=l2 lab=ibcp}
C {lab_pin.sym} 220 140 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 110 0 1 {name=l4 lab=vss}
T {10 uA in, 0.14 uA a fin: 5 fins make the unit, about 5/70 of ibcp} 310 100 0 0 0.2 0.2 {}
T {73 fins: 67 would give 5/64 (the legs' drains sit 0.1 V or more above this diode's and carry 3.5 % more a fin), and 6 more lower Icp by 8 %,} 310 125 0 0 0.2 0.2 {}
T {which puts the bandwidth and bandwidth_drift inside 8 to 12 MHz at tt, ss and ff (model bench, own runs of 2026-12-24)} 310 150 0 0 0.2 0.2 {}
C {nfet.sym} 200 230 0 0 {name=N2 model=nmos_lvt l=40n nfin=64}
C {lab_pin.sym} 220 200 0 1 {name=l5 lab=ptail}
C {lab_pin.sym} 180 230 0 0 {name=l6 lab=ibcp}
C {lab_pin.sym} 220 260 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 230 0 1 {name=l8 lab=vss}
C {pfet.sym} 200 350 0 0 {name=N3 model=pmos_lvt l=40n nfin=5}
C {lab_pin.sym} 220 380 0 1 {name=l9 lab=ptail}
C {lab_pin.sym} 180 350 0 0 {name=l10 lab=ptail}
C {lab_pin.sym} 220 320 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 350 0 1 {name=l12 lab=vdd}
T {tail bias for both amplifiers} 310 340 0 0 0.2 0.2 {}
T {replica of the output branch} 560 0 0 0 0.3 0.3 {}
C {pfet.sym} 600 110 0 0 {name=N4 model=pmos_lvt l=40n nfin=80}
C {lab_pin.sym} 620 140 0 1 {name=l13 lab=prs}
C {lab_pin.sym} 580 110 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 620 80 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 110 0 1 {name=l16 lab=vdd}
T {16 units, a quarter of the output at code 16} 710 100 0 0 0.2 0.2 {}
C {pfet.sym} 600 230 0 0 {name=N5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 260 0 1 {name=l17 lab=vrep}
C {lab_pin.sym} 580 230 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l19 lab=prs}
C {lab_pin.sym} 620 230 0 1 {name=l20 lab=vdd}
T {switches held on, 4 units a fin as the output switches at code 16} 710 220 0 0 0.2 0.2 {}
C {nfet.sym} 600 350 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 320 0 1 {name=l21 lab=vrep}
C {lab_pin.sym} 580 350 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 620 380 0 1 {name=l23 lab=nrs}
C {lab_pin.sym} 620 350 0 1 {name=l24 lab=vss}
C {nfet.sym} 600 470 0 0 {name=N7 model=nmos_lvt l=40n nfin=80}
C {lab_pin.sym} 620 440 0 1 {name=l25 lab=nrs}
C {lab_pin.sym} 580 470 0 0 {name=l26 lab=ibcp}
C {lab_pin.sym} 620 500 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 470 0 1 {name=l28 lab=vss}
T {matching amplifier} 1080 0 0 0 0.3 0.3 {}
T {The amplifier trims the diode current until the replica node sits at vctl,} 1080 40 0 0 0.2 0.2 {}
T {which makes the source equal the sink at that voltage.} 1080 65 0 0 0.2 0.2 {}
T {Only the diode side's copy (N12) reaches pbias: at 0.16 uA a fin pbias sits near 0.45 V at ss,} 1080 90 0 0 0.2 0.2 {}
T {so N10 fed into pbias had no drain headroom with vctl at vlo.} 1080 115 0 0 0.2 0.2 {}
C {pfet.sym} 1120 160 0 0 {name=N8 model=pmos_lvt l=40n nfin=5}
C {lab_pin.sym} 1140 190 0 1 {name=l29 lab=tail1}
C {lab_pin.sym} 1100 160 0 0 {name=l30 lab=ptail}
C {lab_pin.sym} 1140 130 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1140 160 0 1 {name=l32 lab=vdd}
C {pfet.sym} 1120 280 0 0 {name=N9 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1140 310 0 1 {name=l33 lab=amp1}
C {lab_pin.sym} 1100 280 0 0 {name=l34 lab=vrep}
C {lab_pin.sym} 1140 250 0 1 {name=l35 lab=tail1}
C {lab_pin.sym} 1140 280 0 1 {name=l36 lab=vdd}
T {PMOS pair, so the inputs reach down to vlo} 1230 270 0 0 0.2 0.2 {}
C {pfet.sym} 1120 400 0 0 {name=N10 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1140 430 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1100 400 0 0 {name=l38 lab=vctl}
C {lab_pin.sym} 1140 370 0 1 {name=l39 lab=tail1}
C {lab_pin.sym} 1140 400 0 1 {name=l40 lab=vdd}
C {nfet.sym} 1120 520 0 0 {name=N11 model=nmos_lvt l=40n nfin=3}
C {lab_pin.sym} 1140 490 0 1 {name=l41 lab=amp1}
C {lab_pin.sym} 1100 520 0 0 {name=l42 lab=amp1}
C {lab_pin.sym} 1140 550 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1140 520 0 1 {name=l44 lab=vss}
C {nfet.sym} 1120 640 0 0 {name=N12 model=nmos_lvt l=40n nfin=3}
C {lab_pin.sym} 1140 610 0 1 {name=l45 lab=pbias}
C {lab_pin.sym} 1100 640 0 0 {name=l46 lab=amp1}
C {lab_pin.sym} 1140 670 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1140 640 0 1 {name=l48 lab=vss}
C {pfet.sym} 1120 760 0 0 {name=N13 model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 1140 790 0 1 {name=l49 lab=pbias}
C {lab_pin.sym} 1100 760 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 1140 730 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1140 760 0 1 {name=l52 lab=vdd}
T {10 uA diode sets pbias at the legs' 0.16 uA a fin: 5 uA from N14, 5 uA from N12 at balance} 1230 750 0 0 0.2 0.2 {}
C {nfet.sym} 1120 880 0 0 {name=N14 model=nmos_lvt l=40n nfin=32}
C {lab_pin.sym} 1140 850 0 1 {name=l53 lab=pbias}
C {lab_pin.sym} 1100 880 0 0 {name=l54 lab=ibcp}
C {lab_pin.sym} 1140 910 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1140 880 0 1 {name=l56 lab=vss}
C {pfet.sym} 1120 1000 0 0 {name=N15 model=pmos_lvt l=20n nfin=500}
C {lab_pin.sym} 1140 1030 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1100 1000 0 0 {name=l58 lab=vrep}
C {lab_pin.sym} 1140 970 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1140 1000 0 1 {name=l60 lab=vdd}
T {MOS capacitor, dominant pole of the matching loop} 1230 990 0 0 0.2 0.2 {}
T {dummy node follower} 1680 0 0 0 0.3 0.3 {}
C {pfet.sym} 1720 110 0 0 {name=N16 model=pmos_lvt l=40n nfin=40}
C {lab_pin.sym} 1740 140 0 1 {name=l61 lab=tail2}
C {lab_pin.sym} 1700 110 0 0 {name=l62 lab=ptail}
C {lab_pin.sym} 1740 80 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1740 110 0 1 {name=l64 lab=vdd}
T {80 uA: sinks or sources the whole steered current, 62 uA at code 31} 1830 100 0 0 0.2 0.2 {}
C {pfet.sym} 1720 230 0 0 {name=N17 model=pmos_lvt l=20n nfin=40}
C {lab_pin.sym} 1740 260 0 1 {name=l65 lab=amp2}
C {lab_pin.sym} 1700 230 0 0 {name=l66 lab=vctl}
C {lab_pin.sym} 1740 200 0 1 {name=l67 lab=tail2}
C {lab_pin.sym} 1740 230 0 1 {name=l68 lab=vdd}
C {pfet.sym} 1720 350 0 0 {name=N18 model=pmos_lvt l=20n nfin=40}
C {lab_pin.sym} 1740 380 0 1 {name=l69 lab=vdum}
C {lab_pin.sym} 1700 350 0 0 {name=l70 lab=vdum}
C {lab_pin.sym} 1740 320 0 1 {name=l71 lab=tail2}
C {lab_pin.sym} 1740 350 0 1 {name=l72 lab=vdd}
C {nfet.sym} 1720 470 0 0 {name=N19 model=nmos_lvt l=40n nfin=15}
C {lab_pin.sym} 1740 440 0 1 {name=l73 lab=amp2}
C {lab_pin.sym} 1700 470 0 0 {name=l74 lab=amp2}
C {lab_pin.sym} 1740 500 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1740 470 0 1 {name=l76 lab=vss}
C {nfet.sym} 1720 590 0 0 {name=N20 model=nmos_lvt l=40n nfin=15}
C {lab_pin.sym} 1740 560 0 1 {name=l77 lab=vdum}
C {lab_pin.sym} 1700 590 0 0 {name=l78 lab=amp2}
C {lab_pin.sym} 1740 620 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1740 590 0 1 {name=l80 lab=vss}
C {pfet.sym} 1720 710 0 0 {name=N21 model=pmos_lvt l=20n nfin=400}
C {lab_pin.sym} 1740 740 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1700 710 0 0 {name=l82 lab=vdum}
C {lab_pin.sym} 1740 680 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1740 710 0 1 {name=l84 lab=vdd}
T {MOS capacitor on the dummy node} 1830 700 0 0 0.2 0.2 {}
T {steering switches} 2240 0 0 0 0.3 0.3 {}
C {pfet.sym} 2280 110 0 0 {name=N22 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2300 140 0 1 {name=l85 lab=vctl}
C {lab_pin.sym} 2260 110 0 0 {name=l86 lab=dnb}
C {lab_pin.sym} 2300 80 0 1 {name=l87 lab=psum}
C {lab_pin.sym} 2300 110 0 1 {name=l88 lab=vdd}
T {dn sources into vctl, 16 fins: 4 units a fin as the replica at code 16} 2390 100 0 0 0.2 0.2 {}
C {pfet.sym} 2280 230 0 0 {name=N23 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2300 260 0 1 {name=l89 lab=vdum}
C {lab_pin.sym} 2260 230 0 0 {name=l90 lab=dn}
C {lab_pin.sym} 2300 200 0 1 {name=l91 lab=psum}
C {lab_pin.sym} 2300 230 0 1 {name=l92 lab=vdd}
C {nfet.sym} 2280 350 0 0 {name=N24 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2300 320 0 1 {name=l93 lab=vctl}
C {lab_pin.sym} 2260 350 0 0 {name=l94 lab=up}
C {lab_pin.sym} 2300 380 0 1 {name=l95 lab=nsum}
C {lab_pin.sym} 2300 350 0 1 {name=l96 lab=vss}
T {up sinks from vctl} 2390 340 0 0 0.2 0.2 {}
C {nfet.sym} 2280 470 0 0 {name=N25 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2300 440 0 1 {name=l97 lab=vdum}
C {lab_pin.sym} 2260 470 0 0 {name=l98 lab=upb}
C {lab_pin.sym} 2300 500 0 1 {name=l99 lab=nsum}
C {lab_pin.sym} 2300 470 0 1 {name=l100 lab=vss}
T {fixed leg} 2240 560 0 0 0.3 0.3 {}
C {pfet.sym} 2280 660 0 0 {name=N72 model=pmos_lvt l=40n nfin=240}
C {lab_pin.sym} 2300 690 0 1 {name=l412 lab=psum}
C {lab_pin.sym} 2260 660 0 0 {name=l413 lab=pbias}
C {lab_pin.sym} 2300 630 0 1 {name=l414 lab=vdd}
C {lab_pin.sym} 2300 660 0 1 {name=l415 lab=vdd}
T {48 units, 34.4 uA: code 16 adds 16 for 4.59 x ibcp} 2390 650 0 0 0.2 0.2 {}
C {nfet.sym} 2280 780 0 0 {name=N73 model=nmos_lvt l=40n nfin=240}
C {lab_pin.sym} 2300 750 0 1 {name=l416 lab=nsum}
C {lab_pin.sym} 2260 780 0 0 {name=l417 lab=ibcp}
C {lab_pin.sym} 2300 810 0 1 {name=l418 lab=vss}
C {lab_pin.sym} 2300 780 0 1 {name=l419 lab=vss}
T {48 units} 2390 770 0 0 0.2 0.2 {}
T {current bit 0, gates switched by the code} 2640 0 0 0 0.3 0.3 {}
C {INVx1_ASAP7_75t_R.sym} 2680 100 0 0 {name=X1}
C {lab_pin.sym} 2640 100 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2640 120 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 2640 140 0 0 {name=l103 lab=icp0}
C {lab_pin.sym} 2720 100 0 1 {name=l104 lab=icpb0}
C {pfet.sym} 2680 240 0 0 {name=N26 model=pmos_lvt l=40n nfin=5}
C {lab_pin.sym} 2700 270 0 1 {name=l105 lab=psum}
C {lab_pin.sym} 2660 240 0 0 {name=l106 lab=gp0}
C {lab_pin.sym} 2700 210 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2700 240 0 1 {name=l108 lab=vdd}
T {1 unit, 0.72 uA at 10 uA ibcp} 2790 230 0 0 0.2 0.2 {}
C {nfet.sym} 2680 360 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2700 330 0 1 {name=l109 lab=gp0}
C {lab_pin.sym} 2660 360 0 0 {name=l110 lab=icp0}
C {lab_pin.sym} 2700 390 0 1 {name=l111 lab=pbias}
C {lab_pin.sym} 2700 360 0 1 {name=l112 lab=vss}
C {pfet.sym} 2680 480 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2700 510 0 1 {name=l113 lab=gp0}
C {lab_pin.sym} 2660 480 0 0 {name=l114 lab=icpb0}
C {lab_pin.sym} 2700 450 0 1 {name=l115 lab=pbias}
C {lab_pin.sym} 2700 480 0 1 {name=l116 lab=vdd}
C {pfet.sym} 2680 600 0 0 {name=N29 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2700 630 0 1 {name=l117 lab=gp0}
C {lab_pin.sym} 2660 600 0 0 {name=l118 lab=icp0}
C {lab_pin.sym} 2700 570 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2700 600 0 1 {name=l120 lab=vdd}
T {off: gate to vdd} 2790 590 0 0 0.2 0.2 {}
C {nfet.sym} 2680 720 0 0 {name=N30 model=nmos_lvt l=40n nfin=5}
C {lab_pin.sym} 2700 690 0 1 {name=l121 lab=nsum}
C {lab_pin.sym} 2660 720 0 0 {name=l122 lab=gn0}
C {lab_pin.sym} 2700 750 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2700 720 0 1 {name=l124 lab=vss}
T {1 unit, 0.72 uA at 10 uA ibcp} 2790 710 0 0 0.2 0.2 {}
C {nfet.sym} 2680 840 0 0 {name=N31 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2700 810 0 1 {name=l125 lab=gn0}
C {lab_pin.sym} 2660 840 0 0 {name=l126 lab=icp0}
C {lab_pin.sym} 2700 870 0 1 {name=l127 lab=ibcp}
C {lab_pin.sym} 2700 840 0 1 {name=l128 lab=vss}
C {pfet.sym} 2680 960 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2700 990 0 1 {name=l129 lab=gn0}
C {lab_pin.sym} 2660 960 0 0 {name=l130 lab=icpb0}
C {lab_pin.sym} 2700 930 0 1 {name=l131 lab=ibcp}
C {lab_pin.sym} 2700 960 0 1 {name=l132 lab=vdd}
C {nfet.sym} 2680 1080 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2700 1050 0 1 {name=l133 lab=gn0}
C {lab_pin.sym} 2660 1080 0 0 {name=l134 lab=icpb0}
C {lab_pin.sym} 2700 1110 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2700 1080 0 1 {name=l136 lab=vss}
T {off: gate to vss} 2790 1070 0 0 0.2 0.2 {}
T {current bit 1, gates switched by the code} 3140 0 0 0 0.3 0.3 {}
C {INVx1_ASAP7_75t_R.sym} 3180 100 0 0 {name=X2}
C {lab_pin.sym} 3140 100 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 3140 120 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 3140 140 0 0 {name=l139 lab=icp1}
C {lab_pin.sym} 3220 100 0 1 {name=l140 lab=icpb1}
C {pfet.sym} 3180 240 0 0 {name=N34 model=pmos_lvt l=40n nfin=10}
C {lab_pin.sym} 3200 270 0 1 {name=l141 lab=psum}
C {lab_pin.sym} 3160 240 0 0 {name=l142 lab=gp1}
C {lab_pin.sym} 3200 210 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 3200 240 0 1 {name=l144 lab=vdd}
T {2 units} 3290 230 0 0 0.2 0.2 {}
C {nfet.sym} 3180 360 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3200 330 0 1 {name=l145 lab=gp1}
C {lab_pin.sym} 3160 360 0 0 {name=l146 lab=icp1}
C {lab_pin.sym} 3200 390 0 1 {name=l147 lab=pbias}
C {lab_pin.sym} 3200 360 0 1 {name=l148 lab=vss}
C {pfet.sym} 3180 480 0 0 {name=N36 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3200 510 0 1 {name=l149 lab=gp1}
C {lab_pin.sym} 3160 480 0 0 {name=l150 lab=icpb1}
C {lab_pin.sym} 3200 450 0 1 {name=l151 lab=pbias}
C {lab_pin.sym} 3200 480 0 1 {name=l152 lab=vdd}
C {pfet.sym} 3180 600 0 0 {name=N37 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3200 630 0 1 {name=l153 lab=gp1}
C {lab_pin.sym} 3160 600 0 0 {name=l154 lab=icp1}
C {lab_pin.sym} 3200 570 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 3200 600 0 1 {name=l156 lab=vdd}
T {off: gate to vdd} 3290 590 0 0 0.2 0.2 {}
C {nfet.sym} 3180 720 0 0 {name=N38 model=nmos_lvt l=40n nfin=10}
C {lab_pin.sym} 3200 690 0 1 {name=l157 lab=nsum}
C {lab_pin.sym} 3160 720 0 0 {name=l158 lab=gn1}
C {lab_pin.sym} 3200 750 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 3200 720 0 1 {name=l160 lab=vss}
T {2 units} 3290 710 0 0 0.2 0.2 {}
C {nfet.sym} 3180 840 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3200 810 0 1 {name=l161 lab=gn1}
C {lab_pin.sym} 3160 840 0 0 {name=l162 lab=icp1}
C {lab_pin.sym} 3200 870 0 1 {name=l163 lab=ibcp}
C {lab_pin.sym} 3200 840 0 1 {name=l164 lab=vss}
C {pfet.sym} 3180 960 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3200 990 0 1 {name=l165 lab=gn1}
C {lab_pin.sym} 3160 960 0 0 {name=l166 lab=icpb1}
C {lab_pin.sym} 3200 930 0 1 {name=l167 lab=ibcp}
C {lab_pin.sym} 3200 960 0 1 {name=l168 lab=vdd}
C {nfet.sym} 3180 1080 0 0 {name=N41 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3200 1050 0 1 {name=l169 lab=gn1}
C {lab_pin.sym} 3160 1080 0 0 {name=l170 lab=icpb1}
C {lab_pin.sym} 3200 1110 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 3200 1080 0 1 {name=l172 lab=vss}
T {off: gate to vss} 3290 1070 0 0 0.2 0.2 {}
T {current bit 2, gates switched by the code} 3640 0 0 0 0.3 0.3 {}
C {INVx1_ASAP7_75t_R.sym} 3680 100 0 0 {name=X3}
C {lab_pin.sym} 3640 100 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 3640 120 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 3640 140 0 0 {name=l175 lab=icp2}
C {lab_pin.sym} 3720 100 0 1 {name=l176 lab=icpb2}
C {pfet.sym} 3680 240 0 0 {name=N42 model=pmos_lvt l=40n nfin=20}
C {lab_pin.sym} 3700 270 0 1 {name=l177 lab=psum}
C {lab_pin.sym} 3660 240 0 0 {name=l178 lab=gp2}
C {lab_pin.sym} 3700 210 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 3700 240 0 1 {name=l180 lab=vdd}
T {4 units} 3790 230 0 0 0.2 0.2 {}
C {nfet.sym} 3680 360 0 0 {name=N43 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3700 330 0 1 {name=l181 lab=gp2}
C {lab_pin.sym} 3660 360 0 0 {name=l182 lab=icp2}
C {lab_pin.sym} 3700 390 0 1 {name=l183 lab=pbias}
C {lab_pin.sym} 3700 360 0 1 {name=l184 lab=vss}
C {pfet.sym} 3680 480 0 0 {name=N44 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3700 510 0 1 {name=l185 lab=gp2}
C {lab_pin.sym} 3660 480 0 0 {name=l186 lab=icpb2}
C {lab_pin.sym} 3700 450 0 1 {name=l187 lab=pbias}
C {lab_pin.sym} 3700 480 0 1 {name=l188 lab=vdd}
C {pfet.sym} 3680 600 0 0 {name=N45 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3700 630 0 1 {name=l189 lab=gp2}
C {lab_pin.sym} 3660 600 0 0 {name=l190 lab=icp2}
C {lab_pin.sym} 3700 570 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 3700 600 0 1 {name=l192 lab=vdd}
T {off: gate to vdd} 3790 590 0 0 0.2 0.2 {}
C {nfet.sym} 3680 720 0 0 {name=N46 model=nmos_lvt l=40n nfin=20}
C {lab_pin.sym} 3700 690 0 1 {name=l193 lab=nsum}
C {lab_pin.sym} 3660 720 0 0 {name=l194 lab=gn2}
C {lab_pin.sym} 3700 750 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 3700 720 0 1 {name=l196 lab=vss}
T {4 units} 3790 710 0 0 0.2 0.2 {}
C {nfet.sym} 3680 840 0 0 {name=N47 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3700 810 0 1 {name=l197 lab=gn2}
C {lab_pin.sym} 3660 840 0 0 {name=l198 lab=icp2}
C {lab_pin.sym} 3700 870 0 1 {name=l199 lab=ibcp}
C {lab_pin.sym} 3700 840 0 1 {name=l200 lab=vss}
C {pfet.sym} 3680 960 0 0 {name=N48 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3700 990 0 1 {name=l201 lab=gn2}
C {lab_pin.sym} 3660 960 0 0 {name=l202 lab=icpb2}
C {lab_pin.sym} 3700 930 0 1 {name=l203 lab=ibcp}
C {lab_pin.sym} 3700 960 0 1 {name=l204 lab=vdd}
C {nfet.sym} 3680 1080 0 0 {name=N49 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3700 1050 0 1 {name=l205 lab=gn2}
C {lab_pin.sym} 3660 1080 0 0 {name=l206 lab=icpb2}
C {lab_pin.sym} 3700 1110 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 3700 1080 0 1 {name=l208 lab=vss}
T {off: gate to vss} 3790 1070 0 0 0.2 0.2 {}
T {current bit 3, gates switched by the code} 4140 0 0 0 0.3 0.3 {}
C {INVx1_ASAP7_75t_R.sym} 4180 100 0 0 {name=X4}
C {lab_pin.sym} 4140 100 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 4140 120 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 4140 140 0 0 {name=l211 lab=icp3}
C {lab_pin.sym} 4220 100 0 1 {name=l212 lab=icpb3}
C {pfet.sym} 4180 240 0 0 {name=N50 model=pmos_lvt l=40n nfin=40}
C {lab_pin.sym} 4200 270 0 1 {name=l213 lab=psum}
C {lab_pin.sym} 4160 240 0 0 {name=l214 lab=gp3}
C {lab_pin.sym} 4200 210 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 4200 240 0 1 {name=l216 lab=vdd}
T {8 units} 4290 230 0 0 0.2 0.2 {}
C {nfet.sym} 4180 360 0 0 {name=N51 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4200 330 0 1 {name=l217 lab=gp3}
C {lab_pin.sym} 4160 360 0 0 {name=l218 lab=icp3}
C {lab_pin.sym} 4200 390 0 1 {name=l219 lab=pbias}
C {lab_pin.sym} 4200 360 0 1 {name=l220 lab=vss}
C {pfet.sym} 4180 480 0 0 {name=N52 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4200 510 0 1 {name=l221 lab=gp3}
C {lab_pin.sym} 4160 480 0 0 {name=l222 lab=icpb3}
C {lab_pin.sym} 4200 450 0 1 {name=l223 lab=pbias}
C {lab_pin.sym} 4200 480 0 1 {name=l224 lab=vdd}
C {pfet.sym} 4180 600 0 0 {name=N53 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4200 630 0 1 {name=l225 lab=gp3}
C {lab_pin.sym} 4160 600 0 0 {name=l226 lab=icp3}
C {lab_pin.sym} 4200 570 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 4200 600 0 1 {name=l228 lab=vdd}
T {off: gate to vdd} 4290 590 0 0 0.2 0.2 {}
C {nfet.sym} 4180 720 0 0 {name=N54 model=nmos_lvt l=40n nfin=40}
C {lab_pin.sym} 4200 690 0 1 {name=l229 lab=nsum}
C {lab_pin.sym} 4160 720 0 0 {name=l230 lab=gn3}
C {lab_pin.sym} 4200 750 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 4200 720 0 1 {name=l232 lab=vss}
T {8 units} 4290 710 0 0 0.2 0.2 {}
C {nfet.sym} 4180 840 0 0 {name=N55 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4200 810 0 1 {name=l233 lab=gn3}
C {lab_pin.sym} 4160 840 0 0 {name=l234 lab=icp3}
C {lab_pin.sym} 4200 870 0 1 {name=l235 lab=ibcp}
C {lab_pin.sym} 4200 840 0 1 {name=l236 lab=vss}
C {pfet.sym} 4180 960 0 0 {name=N56 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4200 990 0 1 {name=l237 lab=gn3}
C {lab_pin.sym} 4160 960 0 0 {name=l238 lab=icpb3}
C {lab_pin.sym} 4200 930 0 1 {name=l239 lab=ibcp}
C {lab_pin.sym} 4200 960 0 1 {name=l240 lab=vdd}
C {nfet.sym} 4180 1080 0 0 {name=N57 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4200 1050 0 1 {name=l241 lab=gn3}
C {lab_pin.sym} 4160 1080 0 0 {name=l242 lab=icpb3}
C {lab_pin.sym} 4200 1110 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 4200 1080 0 1 {name=l244 lab=vss}
T {off: gate to vss} 4290 1070 0 0 0.2 0.2 {}
T {current bit 4, gates switched by the code} 4640 0 0 0 0.3 0.3 {}
C {INVx1_ASAP7_75t_R.sym} 4680 100 0 0 {name=X5}
C {lab_pin.sym} 4640 100 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 4640 120 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 4640 140 0 0 {name=l247 lab=icp4}
C {lab_pin.sym} 4720 100 0 1 {name=l248 lab=icpb4}
C {pfet.sym} 4680 240 0 0 {name=N58 model=pmos_lvt l=40n nfin=80}
C {lab_pin.sym} 4700 270 0 1 {name=l249 lab=psum}
C {lab_pin.sym} 4660 240 0 0 {name=l250 lab=gp4}
C {lab_pin.sym} 4700 210 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 4700 240 0 1 {name=l252 lab=vdd}
T {16 units} 4790 230 0 0 0.2 0.2 {}
C {nfet.sym} 4680 360 0 0 {name=N59 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4700 330 0 1 {name=l253 lab=gp4}
C {lab_pin.sym} 4660 360 0 0 {name=l254 lab=icp4}
C {lab_pin.sym} 4700 390 0 1 {name=l255 lab=pbias}
C {lab_pin.sym} 4700 360 0 1 {name=l256 lab=vss}
C {pfet.sym} 4680 480 0 0 {name=N60 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4700 510 0 1 {name=l257 lab=gp4}
C {lab_pin.sym} 4660 480 0 0 {name=l258 lab=icpb4}
C {lab_pin.sym} 4700 450 0 1 {name=l259 lab=pbias}
C {lab_pin.sym} 4700 480 0 1 {name=l260 lab=vdd}
C {pfet.sym} 4680 600 0 0 {name=N61 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4700 630 0 1 {name=l261 lab=gp4}
C {lab_pin.sym} 4660 600 0 0 {name=l262 lab=icp4}
C {lab_pin.sym} 4700 570 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 4700 600 0 1 {name=l264 lab=vdd}
T {off: gate to vdd} 4790 590 0 0 0.2 0.2 {}
C {nfet.sym} 4680 720 0 0 {name=N62 model=nmos_lvt l=40n nfin=80}
C {lab_pin.sym} 4700 690 0 1 {name=l265 lab=nsum}
C {lab_pin.sym} 4660 720 0 0 {name=l266 lab=gn4}
C {lab_pin.sym} 4700 750 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 4700 720 0 1 {name=l268 lab=vss}
T {16 units} 4790 710 0 0 0.2 0.2 {}
C {nfet.sym} 4680 840 0 0 {name=N63 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4700 810 0 1 {name=l269 lab=gn4}
C {lab_pin.sym} 4660 840 0 0 {name=l270 lab=icp4}
C {lab_pin.sym} 4700 870 0 1 {name=l271 lab=ibcp}
C {lab_pin.sym} 4700 840 0 1 {name=l272 lab=vss}
C {pfet.sym} 4680 960 0 0 {name=N64 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4700 990 0 1 {name=l273 lab=gn4}
C {lab_pin.sym} 4660 960 0 0 {name=l274 lab=icpb4}
C {lab_pin.sym} 4700 930 0 1 {name=l275 lab=ibcp}
C {lab_pin.sym} 4700 960 0 1 {name=l276 lab=vdd}
C {nfet.sym} 4680 1080 0 0 {name=N65 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4700 1050 0 1 {name=l277 lab=gn4}
C {lab_pin.sym} 4660 1080 0 0 {name=l278 lab=icpb4}
C {lab_pin.sym} 4700 1110 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 4700 1080 0 1 {name=l280 lab=vss}
T {off: gate to vss} 4790 1070 0 0 0.2 0.2 {}
T {force decode and switches} 5140 0 0 0 0.3 0.3 {}
C {INVx1_ASAP7_75t_R.sym} 5180 100 0 0 {name=X6}
C {lab_pin.sym} 5140 100 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 5140 120 0 0 {name=l282 lab=vdd}
C {lab_pin.sym} 5140 140 0 0 {name=l283 lab=frc0}
C {lab_pin.sym} 5220 100 0 1 {name=l284 lab=frcb0}
C {INVx1_ASAP7_75t_R.sym} 5180 230 0 0 {name=X7}
C {lab_pin.sym} 5140 230 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 5140 250 0 0 {name=l286 lab=vdd}
C {lab_pin.sym} 5140 270 0 0 {name=l287 lab=frc1}
C {lab_pin.sym} 5220 230 0 1 {name=l288 lab=frcb1}
C {AND2x2_ASAP7_75t_R.sym} 5180 360 0 0 {name=X8}
C {lab_pin.sym} 5140 360 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 5140 380 0 0 {name=l290 lab=vdd}
C {lab_pin.sym} 5140 400 0 0 {name=l291 lab=frcb1}
C {lab_pin.sym} 5140 420 0 0 {name=l292 lab=frc0}
C {lab_pin.sym} 5220 360 0 1 {name=l293 lab=sello}
C {INVx1_ASAP7_75t_R.sym} 5180 510 0 0 {name=X9}
C {lab_pin.sym} 5140 510 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 5140 530 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 5140 550 0 0 {name=l296 lab=sello}
C {lab_pin.sym} 5220 510 0 1 {name=l297 lab=sellob}
C {nfet.sym} 5180 650 0 0 {name=N66 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 5200 620 0 1 {name=l298 lab=vctl}
C {lab_pin.sym} 5160 650 0 0 {name=l299 lab=sello}
C {lab_pin.sym} 5200 680 0 1 {name=l300 lab=vlo}
C {lab_pin.sym} 5200 650 0 1 {name=l301 lab=vss}
T {32 fins: 15 mV off the tap at tt and 21 mV at ss with the 51 uA of code 16} 5290 640 0 0 0.2 0.2 {}
C {pfet.sym} 5180 770 0 0 {name=N67 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 5200 800 0 1 {name=l302 lab=vctl}
C {lab_pin.sym} 5160 770 0 0 {name=l303 lab=sellob}
C {lab_pin.sym} 5200 740 0 1 {name=l304 lab=vlo}
C {lab_pin.sym} 5200 770 0 1 {name=l305 lab=vdd}
C {AND2x2_ASAP7_75t_R.sym} 5180 880 0 0 {name=X10}
C {lab_pin.sym} 5140 880 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 5140 900 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 5140 920 0 0 {name=l308 lab=frc1}
C {lab_pin.sym} 5140 940 0 0 {name=l309 lab=frcb0}
C {lab_pin.sym} 5220 880 0 1 {name=l310 lab=selmid}
C {INVx1_ASAP7_75t_R.sym} 5180 1030 0 0 {name=X11}
C {lab_pin.sym} 5140 1030 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 5140 1050 0 0 {name=l312 lab=vdd}
C {lab_pin.sym} 5140 1070 0 0 {name=l313 lab=selmid}
C {lab_pin.sym} 5220 1030 0 1 {name=l314 lab=selmidb}
C {nfet.sym} 5180 1170 0 0 {name=N68 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 5200 1140 0 1 {name=l315 lab=vctl}
C {lab_pin.sym} 5160 1170 0 0 {name=l316 lab=selmid}
C {lab_pin.sym} 5200 1200 0 1 {name=l317 lab=vmid}
C {lab_pin.sym} 5200 1170 0 1 {name=l318 lab=vss}
T {32 fins: 15 mV off the tap at tt and 21 mV at ss with the 51 uA of code 16} 5290 1160 0 0 0.2 0.2 {}
C {pfet.sym} 5180 1290 0 0 {name=N69 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 5200 1320 0 1 {name=l319 lab=vctl}
C {lab_pin.sym} 5160 1290 0 0 {name=l320 lab=selmidb}
C {lab_pin.sym} 5200 1260 0 1 {name=l321 lab=vmid}
C {lab_pin.sym} 5200 1290 0 1 {name=l322 lab=vdd}
C {AND2x2_ASAP7_75t_R.sym} 5180 1400 0 0 {name=X12}
C {lab_pin.sym} 5140 1400 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 5140 1420 0 0 {name=l324 lab=vdd}
C {lab_pin.sym} 5140 1440 0 0 {name=l325 lab=frc1}
C {lab_pin.sym} 5140 1460 0 0 {name=l326 lab=frc0}
C {lab_pin.sym} 5220 1400 0 1 {name=l327 lab=selhi}
C {INVx1_ASAP7_75t_R.sym} 5180 1550 0 0 {name=X13}
C {lab_pin.sym} 5140 1550 0 0 {name=l328 lab=vss}
C {lab_pin.sym} 5140 1570 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 5140 1590 0 0 {name=l330 lab=selhi}
C {lab_pin.sym} 5220 1550 0 1 {name=l331 lab=selhib}
C {nfet.sym} 5180 1690 0 0 {name=N70 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 5200 1660 0 1 {name=l332 lab=vctl}
C {lab_pin.sym} 5160 1690 0 0 {name=l333 lab=selhi}
C {lab_pin.sym} 5200 1720 0 1 {name=l334 lab=vhi}
C {lab_pin.sym} 5200 1690 0 1 {name=l335 lab=vss}
T {32 fins: 15 mV off the tap at tt and 21 mV at ss with the 51 uA of code 16} 5290 1680 0 0 0.2 0.2 {}
C {pfet.sym} 5180 1810 0 0 {name=N71 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 5200 1840 0 1 {name=l336 lab=vctl}
C {lab_pin.sym} 5160 1810 0 0 {name=l337 lab=selhib}
C {lab_pin.sym} 5200 1780 0 1 {name=l338 lab=vhi}
C {lab_pin.sym} 5200 1810 0 1 {name=l339 lab=vdd}
T {wire loads} 5580 0 0 0 0.3 0.3 {}
C {capa.sym} 5620 110 0 0 {name=Cw1 value=\{cw*wmul\}}
C {lab_pin.sym} 5620 80 0 1 {name=l340 lab=ptail}
C {lab_pin.sym} 5620 140 0 1 {name=l341 lab=vss}
C {capa.sym} 5740 110 0 0 {name=Cw2 value=\{cw*wmul\}}
C {lab_pin.sym} 5740 80 0 1 {name=l342 lab=prs}
C {lab_pin.sym} 5740 140 0 1 {name=l343 lab=vss}
C {capa.sym} 5860 110 0 0 {name=Cw3 value=\{cw*wmul\}}
C {lab_pin.sym} 5860 80 0 1 {name=l344 lab=vrep}
C {lab_pin.sym} 5860 140 0 1 {name=l345 lab=vss}
C {capa.sym} 5980 110 0 0 {name=Cw4 value=\{cw*wmul\}}
C {lab_pin.sym} 5980 80 0 1 {name=l346 lab=nrs}
C {lab_pin.sym} 5980 140 0 1 {name=l347 lab=vss}
C {capa.sym} 6100 110 0 0 {name=Cw5 value=\{cw*wmul\}}
C {lab_pin.sym} 6100 80 0 1 {name=l348 lab=tail1}
C {lab_pin.sym} 6100 140 0 1 {name=l349 lab=vss}
C {capa.sym} 6220 110 0 0 {name=Cw6 value=\{cw*wmul\}}
C {lab_pin.sym} 6220 80 0 1 {name=l350 lab=amp1}
C {lab_pin.sym} 6220 140 0 1 {name=l351 lab=vss}
C {capa.sym} 6340 110 0 0 {name=Cw7 value=\{cw*wmul\}}
C {lab_pin.sym} 6340 80 0 1 {name=l352 lab=pbias}
C {lab_pin.sym} 6340 140 0 1 {name=l353 lab=vss}
C {capa.sym} 6460 110 0 0 {name=Cw8 value=\{cw*wmul\}}
C {lab_pin.sym} 6460 80 0 1 {name=l354 lab=tail2}
C {lab_pin.sym} 6460 140 0 1 {name=l355 lab=vss}
C {capa.sym} 5620 230 0 0 {name=Cw9 value=\{cw*wmul\}}
C {lab_pin.sym} 5620 200 0 1 {name=l356 lab=amp2}
C {lab_pin.sym} 5620 260 0 1 {name=l357 lab=vss}
C {capa.sym} 5740 230 0 0 {name=Cw10 value=\{cw*wmul\}}
C {lab_pin.sym} 5740 200 0 1 {name=l358 lab=vdum}
C {lab_pin.sym} 5740 260 0 1 {name=l359 lab=vss}
C {capa.sym} 5860 230 0 0 {name=Cw11 value=\{cw*wmul\}}
C {lab_pin.sym} 5860 200 0 1 {name=l360 lab=psum}
C {lab_pin.sym} 5860 260 0 1 {name=l361 lab=vss}
C {capa.sym} 5980 230 0 0 {name=Cw12 value=\{cw*wmul\}}
C {lab_pin.sym} 5980 200 0 1 {name=l362 lab=nsum}
C {lab_pin.sym} 5980 260 0 1 {name=l363 lab=vss}
C {capa.sym} 6100 230 0 0 {name=Cw13 value=\{cw*wmul\}}
C {lab_pin.sym} 6100 200 0 1 {name=l364 lab=vctl}
C {lab_pin.sym} 6100 260 0 1 {name=l365 lab=vss}
C {capa.sym} 6220 230 0 0 {name=Cw14 value=\{cw*wmul\}}
C {lab_pin.sym} 6220 200 0 1 {name=l366 lab=frcb0}
C {lab_pin.sym} 6220 260 0 1 {name=l367 lab=vss}
C {capa.sym} 6340 230 0 0 {name=Cw15 value=\{cw*wmul\}}
C {lab_pin.sym} 6340 200 0 1 {name=l368 lab=frcb1}
C {lab_pin.sym} 6340 260 0 1 {name=l369 lab=vss}
C {capa.sym} 6460 230 0 0 {name=Cw16 value=\{cw*wmul\}}
C {lab_pin.sym} 6460 200 0 1 {name=l370 lab=sello}
C {lab_pin.sym} 6460 260 0 1 {name=l371 lab=vss}
C {capa.sym} 5620 350 0 0 {name=Cw17 value=\{cw*wmul\}}
C {lab_pin.sym} 5620 320 0 1 {name=l372 lab=sellob}
C {lab_pin.sym} 5620 380 0 1 {name=l373 lab=vss}
C {capa.sym} 5740 350 0 0 {name=Cw18 value=\{cw*wmul\}}
C {lab_pin.sym} 5740 320 0 1 {name=l374 lab=selmid}
C {lab_pin.sym} 5740 380 0 1 {name=l375 lab=vss}
C {capa.sym} 5860 350 0 0 {name=Cw19 value=\{cw*wmul\}}
C {lab_pin.sym} 5860 320 0 1 {name=l376 lab=selmidb}
C {lab_pin.sym} 5860 380 0 1 {name=l377 lab=vss}
C {capa.sym} 5980 350 0 0 {name=Cw20 value=\{cw*wmul\}}
C {lab_pin.sym} 5980 320 0 1 {name=l378 lab=selhi}
C {lab_pin.sym} 5980 380 0 1 {name=l379 lab=vss}
C {capa.sym} 6100 350 0 0 {name=Cw21 value=\{cw*wmul\}}
C {lab_pin.sym} 6100 320 0 1 {name=l380 lab=selhib}
C {lab_pin.sym} 6100 380 0 1 {name=l381 lab=vss}
C {capa.sym} 6220 350 0 0 {name=Cw22 value=\{cw*wmul\}}
C {lab_pin.sym} 6220 320 0 1 {name=l382 lab=icpb0}
C {lab_pin.sym} 6220 380 0 1 {name=l383 lab=vss}
C {capa.sym} 6340 350 0 0 {name=Cw23 value=\{cw*wmul\}}
C {lab_pin.sym} 6340 320 0 1 {name=l384 lab=gn0}
C {lab_pin.sym} 6340 380 0 1 {name=l385 lab=vss}
C {capa.sym} 6460 350 0 0 {name=Cw24 value=\{cw*wmul\}}
C {lab_pin.sym} 6460 320 0 1 {name=l386 lab=gp0}
C {lab_pin.sym} 6460 380 0 1 {name=l387 lab=vss}
C {capa.sym} 5620 470 0 0 {name=Cw25 value=\{cw*wmul\}}
C {lab_pin.sym} 5620 440 0 1 {name=l388 lab=icpb1}
C {lab_pin.sym} 5620 500 0 1 {name=l389 lab=vss}
C {capa.sym} 5740 470 0 0 {name=Cw26 value=\{cw*wmul\}}
C {lab_pin.sym} 5740 440 0 1 {name=l390 lab=gn1}
C {lab_pin.sym} 5740 500 0 1 {name=l391 lab=vss}
C {capa.sym} 5860 470 0 0 {name=Cw27 value=\{cw*wmul\}}
C {lab_pin.sym} 5860 440 0 1 {name=l392 lab=gp1}
C {lab_pin.sym} 5860 500 0 1 {name=l393 lab=vss}
C {capa.sym} 5980 470 0 0 {name=Cw28 value=\{cw*wmul\}}
C {lab_pin.sym} 5980 440 0 1 {name=l394 lab=icpb2}
C {lab_pin.sym} 5980 500 0 1 {name=l395 lab=vss}
C {capa.sym} 6100 470 0 0 {name=Cw29 value=\{cw*wmul\}}
C {lab_pin.sym} 6100 440 0 1 {name=l396 lab=gn2}
C {lab_pin.sym} 6100 500 0 1 {name=l397 lab=vss}
C {capa.sym} 6220 470 0 0 {name=Cw30 value=\{cw*wmul\}}
C {lab_pin.sym} 6220 440 0 1 {name=l398 lab=gp2}
C {lab_pin.sym} 6220 500 0 1 {name=l399 lab=vss}
C {capa.sym} 6340 470 0 0 {name=Cw31 value=\{cw*wmul\}}
C {lab_pin.sym} 6340 440 0 1 {name=l400 lab=icpb3}
C {lab_pin.sym} 6340 500 0 1 {name=l401 lab=vss}
C {capa.sym} 6460 470 0 0 {name=Cw32 value=\{cw*wmul\}}
C {lab_pin.sym} 6460 440 0 1 {name=l402 lab=gn3}
C {lab_pin.sym} 6460 500 0 1 {name=l403 lab=vss}
C {capa.sym} 5620 590 0 0 {name=Cw33 value=\{cw*wmul\}}
C {lab_pin.sym} 5620 560 0 1 {name=l404 lab=gp3}
C {lab_pin.sym} 5620 620 0 1 {name=l405 lab=vss}
C {capa.sym} 5740 590 0 0 {name=Cw34 value=\{cw*wmul\}}
C {lab_pin.sym} 5740 560 0 1 {name=l406 lab=icpb4}
C {lab_pin.sym} 5740 620 0 1 {name=l407 lab=vss}
C {capa.sym} 5860 590 0 0 {name=Cw35 value=\{cw*wmul\}}
C {lab_pin.sym} 5860 560 0 1 {name=l408 lab=gn4}
C {lab_pin.sym} 5860 620 0 1 {name=l409 lab=vss}
C {capa.sym} 5980 590 0 0 {name=Cw36 value=\{cw*wmul\}}
C {lab_pin.sym} 5980 560 0 1 {name=l410 lab=gp4}
C {lab_pin.sym} 5980 620 0 1 {name=l411 lab=vss}
