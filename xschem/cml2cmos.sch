v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 40 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 80 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 120 0 0 {name=p3 lab=dtrim3}
C {ipin.sym} 0 160 0 0 {name=p4 lab=dtrim2}
C {ipin.sym} 0 200 0 0 {name=p5 lab=dtrim1}
C {ipin.sym} 0 240 0 0 {name=p6 lab=dtrim0}
C {ipin.sym} 0 280 0 0 {name=p7 lab=strim3}
C {ipin.sym} 0 320 0 0 {name=p8 lab=strim2}
C {ipin.sym} 0 360 0 0 {name=p9 lab=strim1}
C {ipin.sym} 0 400 0 0 {name=p10 lab=strim0}
C {ipin.sym} 0 440 0 0 {name=p11 lab=ibb}
C {opin.sym} 0 480 0 0 {name=p12 lab=out}
C {opin.sym} 0 520 0 0 {name=p13 lab=outb}
C {iopin.sym} 0 560 0 0 {name=p14 lab=vdd}
C {iopin.sym} 0 600 0 0 {name=p15 lab=vss}
T {bias and input stage} 160 0 0 0 0.3 0.3 {}
C {nfet.sym} 200 110 0 0 {name=N1 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 220 80 0 1 {name=l1 lab=ibb}
C {lab_pin.sym} 180 110 0 0 {name=l2 lab=ibb}
C {lab_pin.sym} 220 140 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 110 0 1 {name=l4 lab=vss}
T {ibb diode, 1 uA a fin} 310 100 0 0 0.2 0.2 {}
C {nfet.sym} 200 230 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 200 0 1 {name=l5 lab=pre_b}
C {lab_pin.sym} 180 230 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 220 260 0 1 {name=l7 lab=tail_a}
C {lab_pin.sym} 220 230 0 1 {name=l8 lab=vss}
C {nfet.sym} 200 350 0 0 {name=N3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 320 0 1 {name=l9 lab=pre}
C {lab_pin.sym} 180 350 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 380 0 1 {name=l11 lab=tail_a}
C {lab_pin.sym} 220 350 0 1 {name=l12 lab=vss}
C {nfet.sym} 200 470 0 0 {name=N4 model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 220 440 0 1 {name=l13 lab=tail_a}
C {lab_pin.sym} 180 470 0 0 {name=l14 lab=ibb}
C {lab_pin.sym} 220 500 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 470 0 1 {name=l16 lab=vss}
T {80 uA} 310 460 0 0 0.2 0.2 {}
C {pfet.sym} 200 590 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 620 0 1 {name=l17 lab=pre_b}
C {lab_pin.sym} 180 590 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 220 560 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 220 590 0 1 {name=l20 lab=vdd}
T {triode loads} 310 580 0 0 0.2 0.2 {}
C {pfet.sym} 200 710 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 740 0 1 {name=l21 lab=pre}
C {lab_pin.sym} 180 710 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 220 680 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 220 710 0 1 {name=l24 lab=vdd}
T {duty trim, each unit steered to pre when its bit is high and to pre_b when low} 560 0 0 0 0.3 0.3 {}
T {The steered sum holds pre's common mode, which a fixed sink on pre_b pulled down far enough to stop the buffer at ss.} 560 40 0 0 0.2 0.2 {}
C {nfet.sym} 600 110 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 80 0 1 {name=l25 lab=pre}
C {lab_pin.sym} 580 110 0 0 {name=l26 lab=dtrim0}
C {lab_pin.sym} 620 140 0 1 {name=l27 lab=sink0}
C {lab_pin.sym} 620 110 0 1 {name=l28 lab=vss}
C {nfet.sym} 600 230 0 0 {name=N11 model=nmos_lvt l=300n nfin=3}
C {lab_pin.sym} 620 200 0 1 {name=l29 lab=sink0}
C {lab_pin.sym} 580 230 0 0 {name=l30 lab=trim_n}
C {lab_pin.sym} 620 260 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 230 0 1 {name=l32 lab=vss}
T {0.5 uA unit at L = 300n, so the binary steps stay monotonic under mismatch} 710 220 0 0 0.2 0.2 {}
C {nfet.sym} 600 350 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 320 0 1 {name=l33 lab=pre}
C {lab_pin.sym} 580 350 0 0 {name=l34 lab=dtrim1}
C {lab_pin.sym} 620 380 0 1 {name=l35 lab=sink1}
C {lab_pin.sym} 620 350 0 1 {name=l36 lab=vss}
C {nfet.sym} 600 470 0 0 {name=N12 model=nmos_lvt l=300n nfin=6}
C {lab_pin.sym} 620 440 0 1 {name=l37 lab=sink1}
C {lab_pin.sym} 580 470 0 0 {name=l38 lab=trim_n}
C {lab_pin.sym} 620 500 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 470 0 1 {name=l40 lab=vss}
C {nfet.sym} 600 590 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 560 0 1 {name=l41 lab=pre}
C {lab_pin.sym} 580 590 0 0 {name=l42 lab=dtrim2}
C {lab_pin.sym} 620 620 0 1 {name=l43 lab=sink2}
C {lab_pin.sym} 620 590 0 1 {name=l44 lab=vss}
C {nfet.sym} 600 710 0 0 {name=N13 model=nmos_lvt l=300n nfin=12}
C {lab_pin.sym} 620 680 0 1 {name=l45 lab=sink2}
C {lab_pin.sym} 580 710 0 0 {name=l46 lab=trim_n}
C {lab_pin.sym} 620 740 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 710 0 1 {name=l48 lab=vss}
C {nfet.sym} 600 830 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 800 0 1 {name=l49 lab=pre}
C {lab_pin.sym} 580 830 0 0 {name=l50 lab=dtrim3}
C {lab_pin.sym} 620 860 0 1 {name=l51 lab=sink3}
C {lab_pin.sym} 620 830 0 1 {name=l52 lab=vss}
C {nfet.sym} 600 950 0 0 {name=N14 model=nmos_lvt l=300n nfin=24}
C {lab_pin.sym} 620 920 0 1 {name=l53 lab=sink3}
C {lab_pin.sym} 580 950 0 0 {name=l54 lab=trim_n}
C {lab_pin.sym} 620 980 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 950 0 1 {name=l56 lab=vss}
C {nfet.sym} 600 1070 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1040 0 1 {name=l57 lab=pre_b}
C {lab_pin.sym} 580 1070 0 0 {name=l58 lab=dtrim3_b}
C {lab_pin.sym} 620 1100 0 1 {name=l59 lab=sink3}
C {lab_pin.sym} 620 1070 0 1 {name=l60 lab=vss}
T {7.5 uA steered in all: the ring swings only 80 mV each way at tt, where 1 uA units stepped 8 % a code} 710 1060 0 0 0.2 0.2 {}
T {pre_b side of units 0 to 2} 560 1260 0 0 0.2 0.2 {}
C {nfet.sym} 600 1335 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1305 0 1 {name=l65 lab=pre_b}
C {lab_pin.sym} 580 1335 0 0 {name=l66 lab=dtrim0_b}
C {lab_pin.sym} 620 1365 0 1 {name=l67 lab=sink0}
C {lab_pin.sym} 620 1335 0 1 {name=l68 lab=vss}
C {nfet.sym} 600 1455 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1425 0 1 {name=l69 lab=pre_b}
C {lab_pin.sym} 580 1455 0 0 {name=l70 lab=dtrim1_b}
C {lab_pin.sym} 620 1485 0 1 {name=l71 lab=sink1}
C {lab_pin.sym} 620 1455 0 1 {name=l72 lab=vss}
C {nfet.sym} 600 1575 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1545 0 1 {name=l73 lab=pre_b}
C {lab_pin.sym} 580 1575 0 0 {name=l74 lab=dtrim2_b}
C {lab_pin.sym} 620 1605 0 1 {name=l75 lab=sink2}
C {lab_pin.sym} 620 1575 0 1 {name=l76 lab=vss}
T {long-L reference for the trim units, 5 uA} 560 1660 0 0 0.2 0.2 {}
C {nfet.sym} 600 1730 0 0 {name=N62 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 620 1700 0 1 {name=l293 lab=trim_p}
C {lab_pin.sym} 580 1730 0 0 {name=l294 lab=ibb}
C {lab_pin.sym} 620 1760 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 620 1730 0 1 {name=l296 lab=vss}
C {pfet.sym} 600 1850 0 0 {name=N63 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 1880 0 1 {name=l297 lab=trim_p}
C {lab_pin.sym} 580 1850 0 0 {name=l298 lab=trim_p}
C {lab_pin.sym} 620 1820 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 620 1850 0 1 {name=l300 lab=vdd}
C {pfet.sym} 600 1970 0 0 {name=N64 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 2000 0 1 {name=l301 lab=trim_n}
C {lab_pin.sym} 580 1970 0 0 {name=l302 lab=trim_p}
C {lab_pin.sym} 620 1940 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 620 1970 0 1 {name=l304 lab=vdd}
C {nfet.sym} 600 2090 0 0 {name=N65 model=nmos_lvt l=300n nfin=30}
C {lab_pin.sym} 620 2060 0 1 {name=l305 lab=trim_n}
C {lab_pin.sym} 580 2090 0 0 {name=l306 lab=trim_n}
C {lab_pin.sym} 620 2120 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 620 2090 0 1 {name=l308 lab=vss}
T {diode at the units' length, 1/6 uA a fin} 710 2080 0 0 0.2 0.2 {}
T {bit inverters for the pre_b switches} 560 2180 0 0 0.2 0.2 {}
C {pfet.sym} 600 2260 0 0 {name=N66 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 2290 0 1 {name=l313 lab=dtrim0_b}
C {lab_pin.sym} 580 2260 0 0 {name=l314 lab=dtrim0}
C {lab_pin.sym} 620 2230 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 620 2260 0 1 {name=l316 lab=vdd}
C {nfet.sym} 600 2380 0 0 {name=N67 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 2350 0 1 {name=l317 lab=dtrim0_b}
C {lab_pin.sym} 580 2380 0 0 {name=l318 lab=dtrim0}
C {lab_pin.sym} 620 2410 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 620 2380 0 1 {name=l320 lab=vss}
C {pfet.sym} 600 2500 0 0 {name=N68 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 2530 0 1 {name=l321 lab=dtrim1_b}
C {lab_pin.sym} 580 2500 0 0 {name=l322 lab=dtrim1}
C {lab_pin.sym} 620 2470 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 620 2500 0 1 {name=l324 lab=vdd}
C {nfet.sym} 600 2620 0 0 {name=N69 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 2590 0 1 {name=l325 lab=dtrim1_b}
C {lab_pin.sym} 580 2620 0 0 {name=l326 lab=dtrim1}
C {lab_pin.sym} 620 2650 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 620 2620 0 1 {name=l328 lab=vss}
C {pfet.sym} 600 2740 0 0 {name=N70 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 2770 0 1 {name=l329 lab=dtrim2_b}
C {lab_pin.sym} 580 2740 0 0 {name=l330 lab=dtrim2}
C {lab_pin.sym} 620 2710 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 620 2740 0 1 {name=l332 lab=vdd}
C {nfet.sym} 600 2860 0 0 {name=N71 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 2830 0 1 {name=l333 lab=dtrim2_b}
C {lab_pin.sym} 580 2860 0 0 {name=l334 lab=dtrim2}
C {lab_pin.sym} 620 2890 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 620 2860 0 1 {name=l336 lab=vss}
C {pfet.sym} 600 2980 0 0 {name=N72 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 3010 0 1 {name=l337 lab=dtrim3_b}
C {lab_pin.sym} 580 2980 0 0 {name=l338 lab=dtrim3}
C {lab_pin.sym} 620 2950 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 620 2980 0 1 {name=l340 lab=vdd}
C {nfet.sym} 600 3100 0 0 {name=N73 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 3070 0 1 {name=l341 lab=dtrim3_b}
C {lab_pin.sym} 580 3100 0 0 {name=l342 lab=dtrim3}
C {lab_pin.sym} 620 3130 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 620 3100 0 1 {name=l344 lab=vss}
T {skew trim caps on both sides} 1080 0 0 0 0.3 0.3 {}
T {A cap is on when its bit is high, which pulls its diffusion low.} 1080 40 0 0 0.2 0.2 {}
T {7 to 56 fins, since the larger OTA input left 6.6 degrees of late trim at tt} 1080 65 0 0 0.2 0.2 {}
C {pfet.sym} 1120 135 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 165 0 1 {name=l77 lab=strim0_b}
C {lab_pin.sym} 1100 135 0 0 {name=l78 lab=strim0}
C {lab_pin.sym} 1140 105 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1140 135 0 1 {name=l80 lab=vdd}
C {nfet.sym} 1120 255 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 225 0 1 {name=l81 lab=strim0_b}
C {lab_pin.sym} 1100 255 0 0 {name=l82 lab=strim0}
C {lab_pin.sym} 1140 285 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1140 255 0 1 {name=l84 lab=vss}
C {pfet.sym} 1120 375 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 405 0 1 {name=l85 lab=strim1_b}
C {lab_pin.sym} 1100 375 0 0 {name=l86 lab=strim1}
C {lab_pin.sym} 1140 345 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1140 375 0 1 {name=l88 lab=vdd}
C {nfet.sym} 1120 495 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 465 0 1 {name=l89 lab=strim1_b}
C {lab_pin.sym} 1100 495 0 0 {name=l90 lab=strim1}
C {lab_pin.sym} 1140 525 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1140 495 0 1 {name=l92 lab=vss}
C {pfet.sym} 1120 615 0 0 {name=N24 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 645 0 1 {name=l93 lab=strim2_b}
C {lab_pin.sym} 1100 615 0 0 {name=l94 lab=strim2}
C {lab_pin.sym} 1140 585 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1140 615 0 1 {name=l96 lab=vdd}
C {nfet.sym} 1120 735 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 705 0 1 {name=l97 lab=strim2_b}
C {lab_pin.sym} 1100 735 0 0 {name=l98 lab=strim2}
C {lab_pin.sym} 1140 765 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1140 735 0 1 {name=l100 lab=vss}
C {pfet.sym} 1120 855 0 0 {name=N26 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 885 0 1 {name=l101 lab=strim3_b}
C {lab_pin.sym} 1100 855 0 0 {name=l102 lab=strim3}
C {lab_pin.sym} 1140 825 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1140 855 0 1 {name=l104 lab=vdd}
C {nfet.sym} 1120 975 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 945 0 1 {name=l105 lab=strim3_b}
C {lab_pin.sym} 1100 975 0 0 {name=l106 lab=strim3}
C {lab_pin.sym} 1140 1005 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1140 975 0 1 {name=l108 lab=vss}
C {nfet.sym} 1120 1095 0 0 {name=N28 model=nmos_lvt l=20n nfin=7}
C {lab_pin.sym} 1140 1065 0 1 {name=l109 lab=strim0_b}
C {lab_pin.sym} 1100 1095 0 0 {name=l110 lab=pre}
C {lab_pin.sym} 1140 1125 0 1 {name=l111 lab=strim0_b}
C {lab_pin.sym} 1140 1095 0 1 {name=l112 lab=vss}
C {nfet.sym} 1120 1215 0 0 {name=N32 model=nmos_lvt l=20n nfin=7}
C {lab_pin.sym} 1140 1185 0 1 {name=l113 lab=strim0_b}
C {lab_pin.sym} 1100 1215 0 0 {name=l114 lab=pre_b}
C {lab_pin.sym} 1140 1245 0 1 {name=l115 lab=strim0_b}
C {lab_pin.sym} 1140 1215 0 1 {name=l116 lab=vss}
C {nfet.sym} 1120 1335 0 0 {name=N29 model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 1140 1305 0 1 {name=l117 lab=strim1_b}
C {lab_pin.sym} 1100 1335 0 0 {name=l118 lab=pre}
C {lab_pin.sym} 1140 1365 0 1 {name=l119 lab=strim1_b}
C {lab_pin.sym} 1140 1335 0 1 {name=l120 lab=vss}
C {nfet.sym} 1120 1455 0 0 {name=N33 model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 1140 1425 0 1 {name=l121 lab=strim1_b}
C {lab_pin.sym} 1100 1455 0 0 {name=l122 lab=pre_b}
C {lab_pin.sym} 1140 1485 0 1 {name=l123 lab=strim1_b}
C {lab_pin.sym} 1140 1455 0 1 {name=l124 lab=vss}
C {nfet.sym} 1120 1575 0 0 {name=N30 model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 1140 1545 0 1 {name=l125 lab=strim2_b}
C {lab_pin.sym} 1100 1575 0 0 {name=l126 lab=pre}
C {lab_pin.sym} 1140 1605 0 1 {name=l127 lab=strim2_b}
C {lab_pin.sym} 1140 1575 0 1 {name=l128 lab=vss}
C {nfet.sym} 1120 1695 0 0 {name=N34 model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 1140 1665 0 1 {name=l129 lab=strim2_b}
C {lab_pin.sym} 1100 1695 0 0 {name=l130 lab=pre_b}
C {lab_pin.sym} 1140 1725 0 1 {name=l131 lab=strim2_b}
C {lab_pin.sym} 1140 1695 0 1 {name=l132 lab=vss}
C {nfet.sym} 1120 1815 0 0 {name=N31 model=nmos_lvt l=20n nfin=56}
C {lab_pin.sym} 1140 1785 0 1 {name=l133 lab=strim3_b}
C {lab_pin.sym} 1100 1815 0 0 {name=l134 lab=pre}
C {lab_pin.sym} 1140 1845 0 1 {name=l135 lab=strim3_b}
C {lab_pin.sym} 1140 1815 0 1 {name=l136 lab=vss}
C {nfet.sym} 1120 1935 0 0 {name=N35 model=nmos_lvt l=20n nfin=56}
C {lab_pin.sym} 1140 1905 0 1 {name=l137 lab=strim3_b}
C {lab_pin.sym} 1100 1935 0 0 {name=l138 lab=pre_b}
C {lab_pin.sym} 1140 1965 0 1 {name=l139 lab=strim3_b}
C {lab_pin.sym} 1140 1935 0 1 {name=l140 lab=vss}
T {to single ended, one stage a polarity} 1600 0 0 0 0.3 0.3 {}
T {12-fin pairs and 6-fin mirrors, 120 uA: their offsets set the duty gap between out and outb} 1600 40 0 0 0.2 0.2 {}
C {nfet.sym} 1640 110 0 0 {name=N36 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1660 80 0 1 {name=l141 lab=mirror_a}
C {lab_pin.sym} 1620 110 0 0 {name=l142 lab=pre}
C {lab_pin.sym} 1660 140 0 1 {name=l143 lab=tail_b}
C {lab_pin.sym} 1660 110 0 1 {name=l144 lab=vss}
C {nfet.sym} 1640 230 0 0 {name=N37 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1660 200 0 1 {name=l145 lab=swing_b}
C {lab_pin.sym} 1620 230 0 0 {name=l146 lab=pre_b}
C {lab_pin.sym} 1660 260 0 1 {name=l147 lab=tail_b}
C {lab_pin.sym} 1660 230 0 1 {name=l148 lab=vss}
C {nfet.sym} 1640 350 0 0 {name=N38 model=nmos_lvt l=20n nfin=120}
C {lab_pin.sym} 1660 320 0 1 {name=l149 lab=tail_b}
C {lab_pin.sym} 1620 350 0 0 {name=l150 lab=ibb}
C {lab_pin.sym} 1660 380 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1660 350 0 1 {name=l152 lab=vss}
C {pfet.sym} 1640 470 0 0 {name=N39 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1660 500 0 1 {name=l153 lab=mirror_a}
C {lab_pin.sym} 1620 470 0 0 {name=l154 lab=mirror_a}
C {lab_pin.sym} 1660 440 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1660 470 0 1 {name=l156 lab=vdd}
C {pfet.sym} 1640 590 0 0 {name=N40 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1660 620 0 1 {name=l157 lab=swing_b}
C {lab_pin.sym} 1620 590 0 0 {name=l158 lab=mirror_a}
C {lab_pin.sym} 1660 560 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1660 590 0 1 {name=l160 lab=vdd}
C {nfet.sym} 1640 710 0 0 {name=N41 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1660 680 0 1 {name=l161 lab=mirror_c}
C {lab_pin.sym} 1620 710 0 0 {name=l162 lab=pre_b}
C {lab_pin.sym} 1660 740 0 1 {name=l163 lab=tail_c}
C {lab_pin.sym} 1660 710 0 1 {name=l164 lab=vss}
C {nfet.sym} 1640 830 0 0 {name=N42 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1660 800 0 1 {name=l165 lab=swing_c}
C {lab_pin.sym} 1620 830 0 0 {name=l166 lab=pre}
C {lab_pin.sym} 1660 860 0 1 {name=l167 lab=tail_c}
C {lab_pin.sym} 1660 830 0 1 {name=l168 lab=vss}
C {nfet.sym} 1640 950 0 0 {name=N43 model=nmos_lvt l=20n nfin=120}
C {lab_pin.sym} 1660 920 0 1 {name=l169 lab=tail_c}
C {lab_pin.sym} 1620 950 0 0 {name=l170 lab=ibb}
C {lab_pin.sym} 1660 980 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1660 950 0 1 {name=l172 lab=vss}
C {pfet.sym} 1640 1070 0 0 {name=N44 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1660 1100 0 1 {name=l173 lab=mirror_c}
C {lab_pin.sym} 1620 1070 0 0 {name=l174 lab=mirror_c}
C {lab_pin.sym} 1660 1040 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1660 1070 0 1 {name=l176 lab=vdd}
C {pfet.sym} 1640 1190 0 0 {name=N45 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1660 1220 0 1 {name=l177 lab=swing_c}
C {lab_pin.sym} 1620 1190 0 0 {name=l178 lab=mirror_c}
C {lab_pin.sym} 1660 1160 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1660 1190 0 1 {name=l180 lab=vdd}
T {output drivers} 2060 0 0 0 0.3 0.3 {}
C {pfet.sym} 2100 110 0 0 {name=N46 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 140 0 1 {name=l181 lab=drive_c1}
C {lab_pin.sym} 2080 110 0 0 {name=l182 lab=swing_c}
C {lab_pin.sym} 2120 80 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 2120 110 0 1 {name=l184 lab=vdd}
C {nfet.sym} 2100 230 0 0 {name=N47 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 200 0 1 {name=l185 lab=drive_c1}
C {lab_pin.sym} 2080 230 0 0 {name=l186 lab=swing_c}
C {lab_pin.sym} 2120 260 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2120 230 0 1 {name=l188 lab=vss}
C {pfet.sym} 2100 350 0 0 {name=N48 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 380 0 1 {name=l189 lab=drive_c2}
C {lab_pin.sym} 2080 350 0 0 {name=l190 lab=drive_c1}
C {lab_pin.sym} 2120 320 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 2120 350 0 1 {name=l192 lab=vdd}
C {nfet.sym} 2100 470 0 0 {name=N49 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 440 0 1 {name=l193 lab=drive_c2}
C {lab_pin.sym} 2080 470 0 0 {name=l194 lab=drive_c1}
C {lab_pin.sym} 2120 500 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2120 470 0 1 {name=l196 lab=vss}
C {pfet.sym} 2100 590 0 0 {name=N50 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2120 620 0 1 {name=l197 lab=out}
C {lab_pin.sym} 2080 590 0 0 {name=l198 lab=drive_c2}
C {lab_pin.sym} 2120 560 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 2120 590 0 1 {name=l200 lab=vdd}
T {20 fF load} 2210 580 0 0 0.2 0.2 {}
C {nfet.sym} 2100 710 0 0 {name=N51 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2120 680 0 1 {name=l201 lab=out}
C {lab_pin.sym} 2080 710 0 0 {name=l202 lab=drive_c2}
C {lab_pin.sym} 2120 740 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2120 710 0 1 {name=l204 lab=vss}
C {pfet.sym} 2100 830 0 0 {name=N52 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 860 0 1 {name=l205 lab=drive_b1}
C {lab_pin.sym} 2080 830 0 0 {name=l206 lab=swing_b}
C {lab_pin.sym} 2120 800 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 2120 830 0 1 {name=l208 lab=vdd}
C {nfet.sym} 2100 950 0 0 {name=N53 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 920 0 1 {name=l209 lab=drive_b1}
C {lab_pin.sym} 2080 950 0 0 {name=l210 lab=swing_b}
C {lab_pin.sym} 2120 980 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 2120 950 0 1 {name=l212 lab=vss}
C {pfet.sym} 2100 1070 0 0 {name=N54 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 1100 0 1 {name=l213 lab=drive_b2}
C {lab_pin.sym} 2080 1070 0 0 {name=l214 lab=drive_b1}
C {lab_pin.sym} 2120 1040 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 2120 1070 0 1 {name=l216 lab=vdd}
C {nfet.sym} 2100 1190 0 0 {name=N55 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 1160 0 1 {name=l217 lab=drive_b2}
C {lab_pin.sym} 2080 1190 0 0 {name=l218 lab=drive_b1}
C {lab_pin.sym} 2120 1220 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2120 1190 0 1 {name=l220 lab=vss}
C {pfet.sym} 2100 1310 0 0 {name=N56 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2120 1340 0 1 {name=l221 lab=outb}
C {lab_pin.sym} 2080 1310 0 0 {name=l222 lab=drive_b2}
C {lab_pin.sym} 2120 1280 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2120 1310 0 1 {name=l224 lab=vdd}
C {nfet.sym} 2100 1430 0 0 {name=N57 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2120 1400 0 1 {name=l225 lab=outb}
C {lab_pin.sym} 2080 1430 0 0 {name=l226 lab=drive_b2}
C {lab_pin.sym} 2120 1460 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2120 1430 0 1 {name=l228 lab=vss}
T {cross-coupled pair keeps out and outb complementary, 2 fins against the 4-fin first inverters} 2060 1500 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1575 0 0 {name=N58 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 1605 0 1 {name=l229 lab=drive_b1}
C {lab_pin.sym} 2080 1575 0 0 {name=l230 lab=drive_c1}
C {lab_pin.sym} 2120 1545 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 2120 1575 0 1 {name=l232 lab=vdd}
C {nfet.sym} 2100 1695 0 0 {name=N59 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 1665 0 1 {name=l233 lab=drive_b1}
C {lab_pin.sym} 2080 1695 0 0 {name=l234 lab=drive_c1}
C {lab_pin.sym} 2120 1725 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 2120 1695 0 1 {name=l236 lab=vss}
C {pfet.sym} 2100 1815 0 0 {name=N60 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 1845 0 1 {name=l237 lab=drive_c1}
C {lab_pin.sym} 2080 1815 0 0 {name=l238 lab=drive_b1}
C {lab_pin.sym} 2120 1785 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 2120 1815 0 1 {name=l240 lab=vdd}
C {nfet.sym} 2100 1935 0 0 {name=N61 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 1905 0 1 {name=l241 lab=drive_c1}
C {lab_pin.sym} 2080 1935 0 0 {name=l242 lab=drive_b1}
C {lab_pin.sym} 2120 1965 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 2120 1935 0 1 {name=l244 lab=vss}
T {wire loads} 2480 0 0 0 0.3 0.3 {}
C {capa.sym} 2520 110 0 0 {name=CW1 value=\{cw*wmul\}}
C {lab_pin.sym} 2520 80 0 1 {name=l245 lab=tail_a}
C {lab_pin.sym} 2520 140 0 1 {name=l246 lab=vss}
C {capa.sym} 2640 110 0 0 {name=CW2 value=\{cw*wmul\}}
C {lab_pin.sym} 2640 80 0 1 {name=l247 lab=pre}
C {lab_pin.sym} 2640 140 0 1 {name=l248 lab=vss}
C {capa.sym} 2760 110 0 0 {name=CW3 value=\{cw*wmul\}}
C {lab_pin.sym} 2760 80 0 1 {name=l249 lab=pre_b}
C {lab_pin.sym} 2760 140 0 1 {name=l250 lab=vss}
C {capa.sym} 2880 110 0 0 {name=CW4 value=\{cw*wmul\}}
C {lab_pin.sym} 2880 80 0 1 {name=l251 lab=sink0}
C {lab_pin.sym} 2880 140 0 1 {name=l252 lab=vss}
C {capa.sym} 3000 110 0 0 {name=CW5 value=\{cw*wmul\}}
C {lab_pin.sym} 3000 80 0 1 {name=l253 lab=sink1}
C {lab_pin.sym} 3000 140 0 1 {name=l254 lab=vss}
C {capa.sym} 3120 110 0 0 {name=CW6 value=\{cw*wmul\}}
C {lab_pin.sym} 3120 80 0 1 {name=l255 lab=sink2}
C {lab_pin.sym} 3120 140 0 1 {name=l256 lab=vss}
C {capa.sym} 3240 110 0 0 {name=CW7 value=\{cw*wmul\}}
C {lab_pin.sym} 3240 80 0 1 {name=l257 lab=sink3}
C {lab_pin.sym} 3240 140 0 1 {name=l258 lab=vss}
C {capa.sym} 3360 110 0 0 {name=CW8 value=\{cw*wmul\}}
C {lab_pin.sym} 3360 80 0 1 {name=l259 lab=dtrim3_b}
C {lab_pin.sym} 3360 140 0 1 {name=l260 lab=vss}
C {capa.sym} 2520 230 0 0 {name=CW9 value=\{cw*wmul\}}
C {lab_pin.sym} 2520 200 0 1 {name=l261 lab=strim0_b}
C {lab_pin.sym} 2520 260 0 1 {name=l262 lab=vss}
C {capa.sym} 2640 230 0 0 {name=CW10 value=\{cw*wmul\}}
C {lab_pin.sym} 2640 200 0 1 {name=l263 lab=strim1_b}
C {lab_pin.sym} 2640 260 0 1 {name=l264 lab=vss}
C {capa.sym} 2760 230 0 0 {name=CW11 value=\{cw*wmul\}}
C {lab_pin.sym} 2760 200 0 1 {name=l265 lab=strim2_b}
C {lab_pin.sym} 2760 260 0 1 {name=l266 lab=vss}
C {capa.sym} 2880 230 0 0 {name=CW12 value=\{cw*wmul\}}
C {lab_pin.sym} 2880 200 0 1 {name=l267 lab=strim3_b}
C {lab_pin.sym} 2880 260 0 1 {name=l268 lab=vss}
C {capa.sym} 3000 230 0 0 {name=CW13 value=\{cw*wmul\}}
C {lab_pin.sym} 3000 200 0 1 {name=l269 lab=mirror_a}
C {lab_pin.sym} 3000 260 0 1 {name=l270 lab=vss}
C {capa.sym} 3120 230 0 0 {name=CW14 value=\{cw*wmul\}}
C {lab_pin.sym} 3120 200 0 1 {name=l271 lab=swing_b}
C {lab_pin.sym} 3120 260 0 1 {name=l272 lab=vss}
C {capa.sym} 3240 230 0 0 {name=CW15 value=\{cw*wmul\}}
C {lab_pin.sym} 3240 200 0 1 {name=l273 lab=tail_b}
C {lab_pin.sym} 3240 260 0 1 {name=l274 lab=vss}
C {capa.sym} 3360 230 0 0 {name=CW16 value=\{cw*wmul\}}
C {lab_pin.sym} 3360 200 0 1 {name=l275 lab=mirror_c}
C {lab_pin.sym} 3360 260 0 1 {name=l276 lab=vss}
C {capa.sym} 2520 350 0 0 {name=CW17 value=\{cw*wmul\}}
C {lab_pin.sym} 2520 320 0 1 {name=l277 lab=swing_c}
C {lab_pin.sym} 2520 380 0 1 {name=l278 lab=vss}
C {capa.sym} 2640 350 0 0 {name=CW18 value=\{cw*wmul\}}
C {lab_pin.sym} 2640 320 0 1 {name=l279 lab=tail_c}
C {lab_pin.sym} 2640 380 0 1 {name=l280 lab=vss}
C {capa.sym} 2760 350 0 0 {name=CW19 value=\{cw*wmul\}}
C {lab_pin.sym} 2760 320 0 1 {name=l281 lab=drive_c1}
C {lab_pin.sym} 2760 380 0 1 {name=l282 lab=vss}
C {capa.sym} 2880 350 0 0 {name=CW20 value=\{cw*wmul\}}
C {lab_pin.sym} 2880 320 0 1 {name=l283 lab=drive_c2}
C {lab_pin.sym} 2880 380 0 1 {name=l284 lab=vss}
C {capa.sym} 3000 350 0 0 {name=CW21 value=\{cw*wmul\}}
C {lab_pin.sym} 3000 320 0 1 {name=l285 lab=drive_b1}
C {lab_pin.sym} 3000 380 0 1 {name=l286 lab=vss}
C {capa.sym} 3120 350 0 0 {name=CW22 value=\{cw*wmul\}}
C {lab_pin.sym} 3120 320 0 1 {name=l287 lab=drive_b2}
C {lab_pin.sym} 3120 380 0 1 {name=l288 lab=vss}
C {capa.sym} 3240 350 0 0 {name=CW23 value=\{cw*wmul\}}
C {lab_pin.sym} 3240 320 0 1 {name=l289 lab=out}
C {lab_pin.sym} 3240 380 0 1 {name=l290 lab=vss}
C {capa.sym} 3360 350 0 0 {name=CW24 value=\{cw*wmul\}}
C {lab_pin.sym} 3360 320 0 1 {name=l291 lab=outb}
C {lab_pin.sym} 3360 380 0 1 {name=l292 lab=vss}
C {capa.sym} 2520 470 0 0 {name=CW25 value=\{cw*wmul\}}
C {lab_pin.sym} 2520 440 0 1 {name=l309 lab=trim_p}
C {lab_pin.sym} 2520 500 0 1 {name=l310 lab=vss}
C {capa.sym} 2640 470 0 0 {name=CW26 value=\{cw*wmul\}}
C {lab_pin.sym} 2640 440 0 1 {name=l311 lab=trim_n}
C {lab_pin.sym} 2640 500 0 1 {name=l312 lab=vss}
C {capa.sym} 2760 470 0 0 {name=CW27 value=\{cw*wmul\}}
C {lab_pin.sym} 2760 440 0 1 {name=l345 lab=dtrim0_b}
C {lab_pin.sym} 2760 500 0 1 {name=l346 lab=vss}
C {capa.sym} 2880 470 0 0 {name=CW28 value=\{cw*wmul\}}
C {lab_pin.sym} 2880 440 0 1 {name=l347 lab=dtrim1_b}
C {lab_pin.sym} 2880 500 0 1 {name=l348 lab=vss}
C {capa.sym} 3000 470 0 0 {name=CW29 value=\{cw*wmul\}}
C {lab_pin.sym} 3000 440 0 1 {name=l349 lab=dtrim2_b}
C {lab_pin.sym} 3000 500 0 1 {name=l350 lab=vss}
