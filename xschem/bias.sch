v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 40 0 0 {name=p1 lab=en}
C {opin.sym} 0 80 0 0 {name=p2 lab=ibr}
C {opin.sym} 0 160 0 0 {name=p4 lab=ibbi}
C {opin.sym} 0 200 0 0 {name=p11 lab=ibbq}
C {opin.sym} 0 240 0 0 {name=p12 lab=ibb3}
C {opin.sym} 0 280 0 0 {name=p5 lab=vlo}
C {opin.sym} 0 520 0 0 {name=p13 lab=vtl}
C {opin.sym} 0 320 0 0 {name=p6 lab=vmid}
C {opin.sym} 0 560 0 0 {name=p14 lab=vth}
C {opin.sym} 0 360 0 0 {name=p7 lab=vhi}
C {opin.sym} 0 400 0 0 {name=p8 lab=bgood}
C {iopin.sym} 0 440 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 480 0 0 {name=p10 lab=vss}
T {enable} 160 0 0 0 0.3 0.3 {}
C {INVx1_ASAP7_75t_R.sym} 200 100 0 0 {name=X1}
C {lab_pin.sym} 160 100 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 160 120 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 160 140 0 0 {name=l3 lab=en}
C {lab_pin.sym} 240 100 0 1 {name=l4 lab=enb}
C {pfet.sym} 200 240 0 0 {name=N1 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 220 270 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 180 240 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 210 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 240 0 1 {name=l8 lab=vdd}
T {off: mirror gates high} 310 230 0 0 0.2 0.2 {}
C {nfet.sym} 200 360 0 0 {name=N2 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 220 330 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 180 360 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 220 390 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 360 0 1 {name=l12 lab=vss}
T {off: diode gate low} 310 350 0 0 0.2 0.2 {}
C {nfet.sym} 200 480 0 0 {name=N3 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 220 450 0 1 {name=l13 lab=y}
C {lab_pin.sym} 180 480 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 220 510 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 480 0 1 {name=l16 lab=vss}
C {pfet.sym} 200 600 0 0 {name=N4 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 220 630 0 1 {name=l17 lab=vbq}
C {lab_pin.sym} 180 600 0 0 {name=l18 lab=en}
C {lab_pin.sym} 220 570 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 220 600 0 1 {name=l20 lab=vdd}
T {beta multiplier} 560 0 0 0 0.3 0.3 {}
C {pfet.sym} 600 110 0 0 {name=N5 model=pmos_lvt l=320n nfin=12}
C {lab_pin.sym} 620 140 0 1 {name=l21 lab=vbn}
C {lab_pin.sym} 580 110 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 620 80 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 620 110 0 1 {name=l24 lab=vdd}
T {10 uA a branch; N6 sets the loop and every output, so long and large (2.2 mV sigma)} 710 100 0 0 0.2 0.2 {}
C {pfet.sym} 600 230 0 0 {name=N6 model=pmos_lvt l=320n nfin=12}
C {lab_pin.sym} 620 260 0 1 {name=l25 lab=vbp}
C {lab_pin.sym} 580 230 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 620 200 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 230 0 1 {name=l28 lab=vdd}
C {nfet.sym} 600 350 0 0 {name=N7 model=nmos_lvt l=80n nfin=80}
C {lab_pin.sym} 620 320 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 580 350 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 620 380 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 350 0 1 {name=l32 lab=vss}
T {weak inversion; its offset adds to I0 R of 60 mV, so 1.7 mV sigma} 710 340 0 0 0.2 0.2 {}
C {nfet.sym} 600 470 0 0 {name=N8 model=nmos_lvt l=80n nfin=640}
C {lab_pin.sym} 620 440 0 1 {name=l33 lab=vbp}
C {lab_pin.sym} 580 470 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 620 500 0 1 {name=l35 lab=nr}
C {lab_pin.sym} 620 470 0 1 {name=l36 lab=vss}
T {8x N7} 710 460 0 0 0.2 0.2 {}
C {res.sym} 600 590 0 0 {name=R0 value=\{5.7k*rfac\}}
C {lab_pin.sym} 600 560 0 1 {name=l37 lab=nr}
C {lab_pin.sym} 600 620 0 1 {name=l38 lab=vss}
T {sets I0} 690 580 0 0 0.2 0.2 {}
T {start-up} 960 0 0 0 0.3 0.3 {}
C {pfet.sym} 1000 110 0 0 {name=N10 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1020 140 0 1 {name=l39 lab=su1}
C {lab_pin.sym} 980 110 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 1020 80 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1020 110 0 1 {name=l42 lab=vdd}
C {pfet.sym} 1000 230 0 0 {name=N11 model=pmos_lvt l=320n nfin=1}
C {lab_pin.sym} 1020 260 0 1 {name=l43 lab=su}
C {lab_pin.sym} 980 230 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 1020 200 0 1 {name=l45 lab=su1}
C {lab_pin.sym} 1020 230 0 1 {name=l46 lab=vdd}
T {weak pull-up} 1110 220 0 0 0.2 0.2 {}
C {nfet.sym} 1000 350 0 0 {name=N12 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1020 320 0 1 {name=l47 lab=su}
C {lab_pin.sym} 980 350 0 0 {name=l48 lab=vbn}
C {lab_pin.sym} 1020 380 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1020 350 0 1 {name=l50 lab=vss}
T {releases once vbn is up} 1110 340 0 0 0.2 0.2 {}
C {nfet.sym} 1000 470 0 0 {name=N13 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1020 440 0 1 {name=l51 lab=su}
C {lab_pin.sym} 980 470 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 1020 500 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1020 470 0 1 {name=l54 lab=vss}
C {nfet.sym} 1000 590 0 0 {name=N14 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1020 560 0 1 {name=l55 lab=vbp}
C {lab_pin.sym} 980 590 0 0 {name=l56 lab=su}
C {lab_pin.sym} 1020 620 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1020 590 0 1 {name=l58 lab=vss}
T {kick} 1110 580 0 0 0.2 0.2 {}
T {Vgs over R for bgood} 1360 0 0 0 0.3 0.3 {}
C {pfet.sym} 1400 110 0 0 {name=N15 model=pmos_lvt l=320n nfin=6}
C {lab_pin.sym} 1420 140 0 1 {name=l59 lab=y}
C {lab_pin.sym} 1380 110 0 0 {name=l60 lab=vbp}
C {lab_pin.sym} 1420 80 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1420 110 0 1 {name=l62 lab=vdd}
C {nfet.sym} 1400 230 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 200 0 1 {name=l63 lab=y}
C {lab_pin.sym} 1380 230 0 0 {name=l64 lab=x}
C {lab_pin.sym} 1420 260 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1420 230 0 1 {name=l66 lab=vss}
T {half of N6: 5 uA} 1510 100 0 0 0.2 0.2 {}
T {Vgs flat over corners} 1510 220 0 0 0.2 0.2 {}
C {nfet.sym} 1400 350 0 0 {name=N17 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1420 320 0 1 {name=l67 lab=vbq}
C {lab_pin.sym} 1380 350 0 0 {name=l68 lab=y}
C {lab_pin.sym} 1420 380 0 1 {name=l69 lab=x}
C {lab_pin.sym} 1420 350 0 1 {name=l70 lab=vss}
T {low Vgs for headroom} 1510 340 0 0 0.2 0.2 {}
C {res.sym} 1400 470 0 0 {name=R1 value=\{29.6k*rfac\}}
C {lab_pin.sym} 1400 440 0 1 {name=l71 lab=x}
C {lab_pin.sym} 1400 500 0 1 {name=l72 lab=vss}
T {filter resistor type} 1490 460 0 0 0.2 0.2 {}
C {pfet.sym} 1400 580 0 0 {name=N18 model=pmos_lvt l=40n nfin=20}
C {lab_pin.sym} 1420 610 0 1 {name=l73 lab=vbq}
C {lab_pin.sym} 1380 580 0 0 {name=l74 lab=vbq}
C {lab_pin.sym} 1420 550 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1420 580 0 1 {name=l76 lab=vdd}
T {outputs} 1760 0 0 0 0.3 0.3 {}
C {pfet.sym} 1800 110 0 0 {name=N19 model=pmos_lvt l=320n nfin=24}
C {lab_pin.sym} 1820 140 0 1 {name=l77 lab=ibr}
C {lab_pin.sym} 1780 110 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 1820 80 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1820 110 0 1 {name=l80 lab=vdd}
T {20 uA, 1.5 mV sigma against N6} 1910 100 0 0 0.2 0.2 {}
C {pfet.sym} 1800 230 0 0 {name=N20 model=pmos_lvt l=320n nfin=24}
C {lab_pin.sym} 1820 260 0 1 {name=l81 lab=ibbi}
C {lab_pin.sym} 1780 230 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 1820 200 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1820 230 0 1 {name=l84 lab=vdd}
T {20 uA, I buffer} 1910 220 0 0 0.2 0.2 {}
C {pfet.sym} 1800 470 0 0 {name=N25 model=pmos_lvt l=320n nfin=24}
C {lab_pin.sym} 1820 500 0 1 {name=l159 lab=ibbq}
C {lab_pin.sym} 1780 470 0 0 {name=l160 lab=vbp}
C {lab_pin.sym} 1820 440 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1820 470 0 1 {name=l162 lab=vdd}
T {20 uA, Q buffer} 1910 460 0 0 0.2 0.2 {}
C {pfet.sym} 1800 590 0 0 {name=N27 model=pmos_lvt l=320n nfin=24}
C {lab_pin.sym} 1820 620 0 1 {name=l163 lab=ibb3}
C {lab_pin.sym} 1780 590 0 0 {name=l164 lab=vbp}
C {lab_pin.sym} 1820 560 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1820 590 0 1 {name=l166 lab=vdd}
T {20 uA, stage-3 buffer copy} 1910 580 0 0 0.2 0.2 {}
T {one mirror a buffer, each matched to ibr} 1760 680 0 0 0.2 0.2 {}
T {bias good} 2160 0 0 0 0.3 0.3 {}
T {16 fins: 8 uA against 2, a 4x margin over 5 sigma of both mirrors} 2260 80 0 0 0.2 0.2 {}
T {0.2x N7 from vbn: 2 uA} 2260 200 0 0 0.2 0.2 {}
C {pfet.sym} 2200 110 0 0 {name=N22 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 2220 140 0 1 {name=l89 lab=sen}
C {lab_pin.sym} 2180 110 0 0 {name=l90 lab=vbq}
C {lab_pin.sym} 2220 80 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2220 110 0 1 {name=l92 lab=vdd}
C {nfet.sym} 2200 230 0 0 {name=N23 model=nmos_lvt l=80n nfin=16}
C {lab_pin.sym} 2220 200 0 1 {name=l93 lab=sen}
C {lab_pin.sym} 2180 230 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 2220 260 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2220 230 0 1 {name=l96 lab=vss}
C {nfet.sym} 2200 350 0 0 {name=N24 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2220 320 0 1 {name=l97 lab=sen}
C {lab_pin.sym} 2180 350 0 0 {name=l98 lab=enb}
C {lab_pin.sym} 2220 380 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2220 350 0 1 {name=l100 lab=vss}
C {INVx1_ASAP7_75t_R.sym} 2200 460 0 0 {name=X2}
C {lab_pin.sym} 2160 460 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2160 480 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 2160 500 0 0 {name=l103 lab=sen}
C {lab_pin.sym} 2240 460 0 1 {name=l104 lab=senb}
C {INVx1_ASAP7_75t_R.sym} 2200 590 0 0 {name=X3}
C {lab_pin.sym} 2160 590 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 2160 610 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 2160 630 0 0 {name=l107 lab=senb}
C {lab_pin.sym} 2240 590 0 1 {name=l108 lab=bgood}
T {reference string} 2560 0 0 0 0.3 0.3 {}
C {code_shown.sym} 2600 80 0 0 {name=s1 only_toplevel=false value=".param tap_lo=0.30 tap_tl=0.38 tap_mid=0.45 tap_th=0.52 tap_hi=0.60 rstring=2.5k"}
T {2.5 kohm: each tap's 0.62 kohm or less is small against R1, so vctl forced through a switch sits at its tap while C1 charges} 2900 120 0 0 0.2 0.2 {}
C {INVx1_ASAP7_75t_R.sym} 2400 210 0 0 {name=X5}
C {lab_pin.sym} 2360 210 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 2360 230 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 2360 250 0 0 {name=l218 lab=en}
C {lab_pin.sym} 2440 210 0 1 {name=l219 lab=stringb}
T {own driver: on enb this gate moved the loop bench at ff (design failures); x1, as it switches only with en} 2900 240 0 0 0.2 0.2 {}
C {pfet.sym} 2600 210 0 0 {name=N26 model=pmos_lvt l=40n nfin=512}
T {512 fins for the string's 220 to 370 uA over the corners: it drops 4.9, 6.6 and 4.1 mV at tt, ss and ff, so every tap sits 0.6 to 1.0 % low (own DC runs begun at 19:00 on 2026-12-25)} 2900 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 240 0 1 {name=l109 lab=rtop}
C {lab_pin.sym} 2580 210 0 0 {name=l110 lab=stringb}
C {lab_pin.sym} 2620 180 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2620 210 0 1 {name=l112 lab=vdd}
C {res.sym} 2600 330 0 0 {name=R2 value=\{rstring*(1-tap_hi)*rfac\}}
C {lab_pin.sym} 2600 300 0 1 {name=l113 lab=rtop}
C {lab_pin.sym} 2600 360 0 1 {name=l114 lab=vhi}
C {res.sym} 2600 440 0 0 {name=R3 value=\{rstring*(tap_hi-tap_th)*rfac\}}
C {lab_pin.sym} 2600 410 0 1 {name=l115 lab=vhi}
C {lab_pin.sym} 2600 470 0 1 {name=l116 lab=vth}
C {res.sym} 2800 440 0 0 {name=R6 value=\{rstring*(tap_th-tap_mid)*rfac\}}
C {lab_pin.sym} 2800 410 0 1 {name=l208 lab=vth}
C {lab_pin.sym} 2800 470 0 1 {name=l209 lab=vmid}
C {res.sym} 2600 550 0 0 {name=R4 value=\{rstring*(tap_mid-tap_tl)*rfac\}}
C {lab_pin.sym} 2600 520 0 1 {name=l117 lab=vmid}
C {lab_pin.sym} 2600 580 0 1 {name=l118 lab=vtl}
C {res.sym} 2800 550 0 0 {name=R7 value=\{rstring*(tap_tl-tap_lo)*rfac\}}
C {lab_pin.sym} 2800 520 0 1 {name=l210 lab=vtl}
C {lab_pin.sym} 2800 580 0 1 {name=l211 lab=vlo}
T {vtl and vth: the tracking window, inside vlo to vhi} 2900 500 0 0 0.2 0.2 {}
C {res.sym} 2600 660 0 0 {name=R5 value=\{rstring*tap_lo*rfac\}}
C {lab_pin.sym} 2600 630 0 1 {name=l119 lab=vlo}
C {lab_pin.sym} 2600 690 0 1 {name=l120 lab=vss}
T {wire loads} 3060 0 0 0 0.3 0.3 {}
C {capa.sym} 3100 110 0 0 {name=C1 value=\{cw*wmul\}}
C {lab_pin.sym} 3100 80 0 1 {name=l121 lab=enb}
C {lab_pin.sym} 3100 140 0 1 {name=l122 lab=vss}
C {capa.sym} 3220 110 0 0 {name=C2 value=\{cw*wmul\}}
C {lab_pin.sym} 3220 80 0 1 {name=l123 lab=vbp}
C {lab_pin.sym} 3220 140 0 1 {name=l124 lab=vss}
C {capa.sym} 3340 110 0 0 {name=C3 value=\{cw*wmul\}}
C {lab_pin.sym} 3340 80 0 1 {name=l125 lab=vbn}
C {lab_pin.sym} 3340 140 0 1 {name=l126 lab=vss}
C {capa.sym} 3460 110 0 0 {name=C4 value=\{cw*wmul\}}
C {lab_pin.sym} 3460 80 0 1 {name=l127 lab=nr}
C {lab_pin.sym} 3460 140 0 1 {name=l128 lab=vss}
C {capa.sym} 3580 110 0 0 {name=C5 value=\{cw*wmul\}}
C {lab_pin.sym} 3580 80 0 1 {name=l129 lab=su1}
C {lab_pin.sym} 3580 140 0 1 {name=l130 lab=vss}
C {capa.sym} 3700 110 0 0 {name=C6 value=\{cw*wmul\}}
C {lab_pin.sym} 3700 80 0 1 {name=l131 lab=su}
C {lab_pin.sym} 3700 140 0 1 {name=l132 lab=vss}
C {capa.sym} 3820 110 0 0 {name=C7 value=\{cw*wmul\}}
C {lab_pin.sym} 3820 80 0 1 {name=l133 lab=y}
C {lab_pin.sym} 3820 140 0 1 {name=l134 lab=vss}
C {capa.sym} 3940 110 0 0 {name=C8 value=\{cw*wmul\}}
C {lab_pin.sym} 3940 80 0 1 {name=l135 lab=x}
C {lab_pin.sym} 3940 140 0 1 {name=l136 lab=vss}
C {capa.sym} 3100 230 0 0 {name=C9 value=\{cw*wmul\}}
C {lab_pin.sym} 3100 200 0 1 {name=l137 lab=vbq}
C {lab_pin.sym} 3100 260 0 1 {name=l138 lab=vss}
C {capa.sym} 3220 230 0 0 {name=C10 value=\{cw*wmul\}}
C {lab_pin.sym} 3220 200 0 1 {name=l139 lab=ibr}
C {lab_pin.sym} 3220 260 0 1 {name=l140 lab=vss}
C {capa.sym} 3340 230 0 0 {name=C11 value=\{cw*wmul\}}
C {lab_pin.sym} 3340 200 0 1 {name=l141 lab=ibbi}
C {lab_pin.sym} 3340 260 0 1 {name=l142 lab=vss}
C {capa.sym} 3580 230 0 0 {name=C13 value=\{cw*wmul\}}
C {lab_pin.sym} 3580 200 0 1 {name=l145 lab=sen}
C {lab_pin.sym} 3580 260 0 1 {name=l146 lab=vss}
C {capa.sym} 3700 230 0 0 {name=C14 value=\{cw*wmul\}}
C {lab_pin.sym} 3700 200 0 1 {name=l147 lab=senb}
C {lab_pin.sym} 3700 260 0 1 {name=l148 lab=vss}
C {capa.sym} 3820 230 0 0 {name=C15 value=\{cw*wmul\}}
C {lab_pin.sym} 3820 200 0 1 {name=l149 lab=bgood}
C {lab_pin.sym} 3820 260 0 1 {name=l150 lab=vss}
C {capa.sym} 3940 230 0 0 {name=C16 value=\{cw*wmul\}}
C {lab_pin.sym} 3940 200 0 1 {name=l151 lab=rtop}
C {lab_pin.sym} 3940 260 0 1 {name=l152 lab=vss}
C {capa.sym} 3100 350 0 0 {name=C17 value=\{cw*wmul\}}
C {lab_pin.sym} 3100 320 0 1 {name=l153 lab=vhi}
C {lab_pin.sym} 3100 380 0 1 {name=l154 lab=vss}
C {capa.sym} 3220 350 0 0 {name=C18 value=\{cw*wmul\}}
C {lab_pin.sym} 3220 320 0 1 {name=l155 lab=vmid}
C {lab_pin.sym} 3220 380 0 1 {name=l156 lab=vss}
C {capa.sym} 3340 350 0 0 {name=C19 value=\{cw*wmul\}}
C {lab_pin.sym} 3340 320 0 1 {name=l157 lab=vlo}
C {lab_pin.sym} 3340 380 0 1 {name=l158 lab=vss}
C {capa.sym} 3460 350 0 0 {name=C21 value=\{cw*wmul\}}
C {lab_pin.sym} 3460 320 0 1 {name=l204 lab=ibbq}
C {lab_pin.sym} 3460 380 0 1 {name=l205 lab=vss}
C {capa.sym} 3580 350 0 0 {name=C22 value=\{cw*wmul\}}
C {lab_pin.sym} 3580 320 0 1 {name=l206 lab=ibb3}
C {lab_pin.sym} 3580 380 0 1 {name=l207 lab=vss}
C {capa.sym} 3700 350 0 0 {name=C23 value=\{cw*wmul\}}
C {lab_pin.sym} 3700 320 0 1 {name=l212 lab=vtl}
C {lab_pin.sym} 3700 380 0 1 {name=l213 lab=vss}
C {capa.sym} 3820 350 0 0 {name=C24 value=\{cw*wmul\}}
C {lab_pin.sym} 3820 320 0 1 {name=l214 lab=vth}
C {lab_pin.sym} 3820 380 0 1 {name=l215 lab=vss}
C {capa.sym} 3940 350 0 0 {name=C25 value=\{cw*wmul\}}
C {lab_pin.sym} 3940 320 0 1 {name=l220 lab=stringb}
C {lab_pin.sym} 3940 380 0 1 {name=l221 lab=vss}
