v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 40 0 0 {name=p1 lab=ck_i}
C {ipin.sym} 0 80 0 0 {name=p2 lab=ck_ib}
C {ipin.sym} 0 120 0 0 {name=p3 lab=ck_q}
C {ipin.sym} 0 160 0 0 {name=p4 lab=ck_qb}
C {ipin.sym} 0 200 0 0 {name=p5 lab=sel1}
C {ipin.sym} 0 240 0 0 {name=p6 lab=sel0}
C {ipin.sym} 0 280 0 0 {name=p7 lab=chop}
C {opin.sym} 0 320 0 0 {name=p8 lab=vsp}
C {opin.sym} 0 360 0 0 {name=p9 lab=vsn}
C {iopin.sym} 0 400 0 0 {name=p10 lab=vdd}
C {iopin.sym} 0 440 0 0 {name=p11 lab=vss}
T {select decode} 160 0 0 0 0.3 0.3 {}
C {INVx1_ASAP7_75t_R.sym} 200 100 0 0 {name=X1}
C {lab_pin.sym} 160 100 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 160 120 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 160 140 0 0 {name=l3 lab=sel0}
C {lab_pin.sym} 240 100 0 1 {name=l4 lab=sel0_b}
C {INVx1_ASAP7_75t_R.sym} 200 230 0 0 {name=X2}
C {lab_pin.sym} 160 230 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 160 250 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 160 270 0 0 {name=l7 lab=sel1}
C {lab_pin.sym} 240 230 0 1 {name=l8 lab=skew_b}
C {INVx1_ASAP7_75t_R.sym} 200 360 0 0 {name=X3}
C {lab_pin.sym} 160 360 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 160 380 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 160 400 0 0 {name=l11 lab=skew_b}
C {lab_pin.sym} 240 360 0 1 {name=l12 lab=skew}
C {NOR2xp33_ASAP7_75t_R.sym} 200 490 0 0 {name=X4}
C {lab_pin.sym} 160 490 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 160 510 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 160 530 0 0 {name=l15 lab=sel1}
C {lab_pin.sym} 160 550 0 0 {name=l16 lab=sel0}
C {lab_pin.sym} 240 490 0 1 {name=l17 lab=duty_i}
T {11 reads as 10} 310 480 0 0 0.2 0.2 {}
C {NOR2xp33_ASAP7_75t_R.sym} 200 640 0 0 {name=X5}
C {lab_pin.sym} 160 640 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 160 660 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 160 680 0 0 {name=l20 lab=sel1}
C {lab_pin.sym} 160 700 0 0 {name=l21 lab=sel0_b}
C {lab_pin.sym} 240 640 0 1 {name=l22 lab=duty_q}
C {INVx1_ASAP7_75t_R.sym} 200 790 0 0 {name=X6}
C {lab_pin.sym} 160 790 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 160 810 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 160 830 0 0 {name=l25 lab=duty_i}
C {lab_pin.sym} 240 790 0 1 {name=l26 lab=duty_ib}
C {INVx1_ASAP7_75t_R.sym} 200 920 0 0 {name=X7}
C {lab_pin.sym} 160 920 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 160 940 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 160 960 0 0 {name=l29 lab=duty_q}
C {lab_pin.sym} 240 920 0 1 {name=l30 lab=duty_qb}
C {INVx1_ASAP7_75t_R.sym} 200 1050 0 0 {name=X8}
C {lab_pin.sym} 160 1050 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 160 1070 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 160 1090 0 0 {name=l33 lab=chop}
C {lab_pin.sym} 240 1050 0 1 {name=l34 lab=chop_b}
C {INVx1_ASAP7_75t_R.sym} 200 1180 0 0 {name=X9}
C {lab_pin.sym} 160 1180 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 160 1200 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 160 1220 0 0 {name=l37 lab=chop_b}
C {lab_pin.sym} 240 1180 0 1 {name=l38 lab=chop_d}
T {skew gates} 560 0 0 0 0.3 0.3 {}
T {Q leads Ib as I leads Q, so the leading clock goes to A in both gates.} 560 40 0 0 0.2 0.2 {}
T {Every arc then appears in both branches. Ib on A with Q on B would leave the A-B arc gap in the reading.} 560 65 0 0 0.2 0.2 {}
C {XOR2xp5_ASAP7_75t_R.sym} 600 150 0 0 {name=X10}
C {lab_pin.sym} 560 150 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 560 170 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 560 190 0 0 {name=l41 lab=ck_i}
C {lab_pin.sym} 560 210 0 0 {name=l42 lab=ck_q}
C {lab_pin.sym} 640 150 0 1 {name=l43 lab=xor_iq}
C {XOR2xp5_ASAP7_75t_R.sym} 600 300 0 0 {name=X11}
C {lab_pin.sym} 560 300 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 560 320 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 560 340 0 0 {name=l46 lab=ck_q}
C {lab_pin.sym} 560 360 0 0 {name=l47 lab=ck_ib}
C {lab_pin.sym} 640 300 0 1 {name=l48 lab=xor_qib}
T {XOR(Qb, I) reads like XOR(Q, Ib) with Q's buffer in place of I's, so the two} 560 410 0 0 0.2 0.2 {}
T {together cancel the delay of each complement behind its own clock (0.9 degrees at tt)} 560 430 0 0 0.2 0.2 {}
T {XOR(I, Q) twice on the other side; with the dummies every I and Q pin sees 2 A and 2 B} 560 450 0 0 0.2 0.2 {}
C {XOR2xp5_ASAP7_75t_R.sym} 600 475 0 0 {name=X12}
C {lab_pin.sym} 560 475 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 560 495 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 560 515 0 0 {name=l51 lab=ck_ib}
C {lab_pin.sym} 560 535 0 0 {name=l52 lab=ck_qb}
C {lab_pin.sym} 640 475 0 1 {name=l53 lab=dummy_a}
C {XOR2xp5_ASAP7_75t_R.sym} 600 625 0 0 {name=X13}
C {lab_pin.sym} 560 625 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 560 645 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 560 665 0 0 {name=l56 lab=ck_qb}
C {lab_pin.sym} 560 685 0 0 {name=l57 lab=ck_i}
C {lab_pin.sym} 640 625 0 1 {name=l58 lab=xor_qbi}
C {XOR2xp5_ASAP7_75t_R.sym} 600 775 0 0 {name=X14}
C {lab_pin.sym} 560 775 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 560 795 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 560 815 0 0 {name=l212 lab=ck_i}
C {lab_pin.sym} 560 835 0 0 {name=l213 lab=ck_q}
C {lab_pin.sym} 640 775 0 1 {name=l214 lab=xor_iq2}
C {XOR2xp5_ASAP7_75t_R.sym} 600 925 0 0 {name=X15}
C {lab_pin.sym} 560 925 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 560 945 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 560 965 0 0 {name=l217 lab=ck_q}
C {lab_pin.sym} 560 985 0 0 {name=l218 lab=ck_i}
C {lab_pin.sym} 640 925 0 1 {name=l219 lab=dummy_c}
T {input select} 1400 0 0 0 0.3 0.3 {}
C {nfet.sym} 1440 110 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 80 0 1 {name=l59 lab=ck_i}
C {lab_pin.sym} 1420 110 0 0 {name=l60 lab=duty_i}
C {lab_pin.sym} 1460 140 0 1 {name=l61 lab=mux_p}
C {lab_pin.sym} 1460 110 0 1 {name=l62 lab=vss}
C {pfet.sym} 1440 230 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 260 0 1 {name=l63 lab=ck_i}
C {lab_pin.sym} 1420 230 0 0 {name=l64 lab=duty_ib}
C {lab_pin.sym} 1460 200 0 1 {name=l65 lab=mux_p}
C {lab_pin.sym} 1460 230 0 1 {name=l66 lab=vdd}
C {nfet.sym} 1440 350 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 320 0 1 {name=l67 lab=ck_q}
C {lab_pin.sym} 1420 350 0 0 {name=l68 lab=duty_q}
C {lab_pin.sym} 1460 380 0 1 {name=l69 lab=mux_p}
C {lab_pin.sym} 1460 350 0 1 {name=l70 lab=vss}
C {pfet.sym} 1440 470 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 500 0 1 {name=l71 lab=ck_q}
C {lab_pin.sym} 1420 470 0 0 {name=l72 lab=duty_qb}
C {lab_pin.sym} 1460 440 0 1 {name=l73 lab=mux_p}
C {lab_pin.sym} 1460 470 0 1 {name=l74 lab=vdd}
C {nfet.sym} 1440 590 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 560 0 1 {name=l75 lab=xor_iq}
C {lab_pin.sym} 1420 590 0 0 {name=l76 lab=skew}
C {lab_pin.sym} 1460 620 0 1 {name=l77 lab=mux_p}
C {lab_pin.sym} 1460 590 0 1 {name=l78 lab=vss}
C {pfet.sym} 1440 710 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 740 0 1 {name=l79 lab=xor_iq}
C {lab_pin.sym} 1420 710 0 0 {name=l80 lab=skew_b}
C {lab_pin.sym} 1460 680 0 1 {name=l81 lab=mux_p}
C {lab_pin.sym} 1460 710 0 1 {name=l82 lab=vdd}
C {nfet.sym} 1440 830 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 800 0 1 {name=l83 lab=half}
C {lab_pin.sym} 1420 830 0 0 {name=l84 lab=duty_i}
C {lab_pin.sym} 1460 860 0 1 {name=l85 lab=mux_n}
C {lab_pin.sym} 1460 830 0 1 {name=l86 lab=vss}
C {pfet.sym} 1440 950 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 980 0 1 {name=l87 lab=half}
C {lab_pin.sym} 1420 950 0 0 {name=l88 lab=duty_ib}
C {lab_pin.sym} 1460 920 0 1 {name=l89 lab=mux_n}
C {lab_pin.sym} 1460 950 0 1 {name=l90 lab=vdd}
C {nfet.sym} 1440 1070 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 1040 0 1 {name=l91 lab=half}
C {lab_pin.sym} 1420 1070 0 0 {name=l92 lab=duty_q}
C {lab_pin.sym} 1460 1100 0 1 {name=l93 lab=mux_n}
C {lab_pin.sym} 1460 1070 0 1 {name=l94 lab=vss}
C {pfet.sym} 1440 1190 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 1220 0 1 {name=l95 lab=half}
C {lab_pin.sym} 1420 1190 0 0 {name=l96 lab=duty_qb}
C {lab_pin.sym} 1460 1160 0 1 {name=l97 lab=mux_n}
C {lab_pin.sym} 1460 1190 0 1 {name=l98 lab=vdd}
C {nfet.sym} 1440 1310 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 1280 0 1 {name=l99 lab=xor_qib}
C {lab_pin.sym} 1420 1310 0 0 {name=l100 lab=skew}
C {lab_pin.sym} 1460 1340 0 1 {name=l101 lab=mux_n}
C {lab_pin.sym} 1460 1310 0 1 {name=l102 lab=vss}
C {pfet.sym} 1440 1430 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 1460 0 1 {name=l103 lab=xor_qib}
C {lab_pin.sym} 1420 1430 0 0 {name=l104 lab=skew_b}
C {lab_pin.sym} 1460 1400 0 1 {name=l105 lab=mux_n}
C {lab_pin.sym} 1460 1430 0 1 {name=l106 lab=vdd}
T {second path into each average} 1640 0 0 0 0.2 0.2 {}
C {nfet.sym} 1640 110 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 80 0 1 {name=l220 lab=ck_i}
C {lab_pin.sym} 1620 110 0 0 {name=l221 lab=duty_i}
C {lab_pin.sym} 1660 140 0 1 {name=l222 lab=mux_p2}
C {lab_pin.sym} 1660 110 0 1 {name=l223 lab=vss}
C {pfet.sym} 1640 230 0 0 {name=N22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 200 0 1 {name=l224 lab=mux_p2}
C {lab_pin.sym} 1620 230 0 0 {name=l225 lab=duty_ib}
C {lab_pin.sym} 1660 260 0 1 {name=l226 lab=ck_i}
C {lab_pin.sym} 1660 230 0 1 {name=l227 lab=vdd}
C {nfet.sym} 1640 350 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 320 0 1 {name=l228 lab=ck_q}
C {lab_pin.sym} 1620 350 0 0 {name=l229 lab=duty_q}
C {lab_pin.sym} 1660 380 0 1 {name=l230 lab=mux_p2}
C {lab_pin.sym} 1660 350 0 1 {name=l231 lab=vss}
C {pfet.sym} 1640 470 0 0 {name=N24 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 440 0 1 {name=l232 lab=mux_p2}
C {lab_pin.sym} 1620 470 0 0 {name=l233 lab=duty_qb}
C {lab_pin.sym} 1660 500 0 1 {name=l234 lab=ck_q}
C {lab_pin.sym} 1660 470 0 1 {name=l235 lab=vdd}
C {nfet.sym} 1640 590 0 0 {name=N25 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 560 0 1 {name=l236 lab=xor_iq2}
C {lab_pin.sym} 1620 590 0 0 {name=l237 lab=skew}
C {lab_pin.sym} 1660 620 0 1 {name=l238 lab=mux_p2}
C {lab_pin.sym} 1660 590 0 1 {name=l239 lab=vss}
C {pfet.sym} 1640 710 0 0 {name=N26 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 680 0 1 {name=l240 lab=mux_p2}
C {lab_pin.sym} 1620 710 0 0 {name=l241 lab=skew_b}
C {lab_pin.sym} 1660 740 0 1 {name=l242 lab=xor_iq2}
C {lab_pin.sym} 1660 710 0 1 {name=l243 lab=vdd}
C {nfet.sym} 1640 830 0 0 {name=N27 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 800 0 1 {name=l244 lab=half}
C {lab_pin.sym} 1620 830 0 0 {name=l245 lab=duty_i}
C {lab_pin.sym} 1660 860 0 1 {name=l246 lab=mux_n2}
C {lab_pin.sym} 1660 830 0 1 {name=l247 lab=vss}
C {pfet.sym} 1640 950 0 0 {name=N28 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 920 0 1 {name=l248 lab=mux_n2}
C {lab_pin.sym} 1620 950 0 0 {name=l249 lab=duty_ib}
C {lab_pin.sym} 1660 980 0 1 {name=l250 lab=half}
C {lab_pin.sym} 1660 950 0 1 {name=l251 lab=vdd}
C {nfet.sym} 1640 1070 0 0 {name=N29 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 1040 0 1 {name=l252 lab=half}
C {lab_pin.sym} 1620 1070 0 0 {name=l253 lab=duty_q}
C {lab_pin.sym} 1660 1100 0 1 {name=l254 lab=mux_n2}
C {lab_pin.sym} 1660 1070 0 1 {name=l255 lab=vss}
C {pfet.sym} 1640 1190 0 0 {name=N30 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 1160 0 1 {name=l256 lab=mux_n2}
C {lab_pin.sym} 1620 1190 0 0 {name=l257 lab=duty_qb}
C {lab_pin.sym} 1660 1220 0 1 {name=l258 lab=half}
C {lab_pin.sym} 1660 1190 0 1 {name=l259 lab=vdd}
C {nfet.sym} 1640 1310 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 1280 0 1 {name=l260 lab=xor_qbi}
C {lab_pin.sym} 1620 1310 0 0 {name=l261 lab=skew}
C {lab_pin.sym} 1660 1340 0 1 {name=l262 lab=mux_n2}
C {lab_pin.sym} 1660 1310 0 1 {name=l263 lab=vss}
C {pfet.sym} 1640 1430 0 0 {name=N32 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 1400 0 1 {name=l264 lab=mux_n2}
C {lab_pin.sym} 1620 1430 0 0 {name=l265 lab=skew_b}
C {lab_pin.sym} 1660 1460 0 1 {name=l266 lab=xor_qbi}
C {lab_pin.sym} 1660 1430 0 1 {name=l267 lab=vdd}
T {averaging, two poles near 1.5 ns} 1800 0 0 0 0.3 0.3 {}
C {res.sym} 1840 110 0 0 {name=R1 value=\{60k*rfac\}}
C {lab_pin.sym} 1840 80 0 1 {name=l107 lab=mux_p}
C {lab_pin.sym} 1840 140 0 1 {name=l108 lab=avg1_p}
C {capa.sym} 1840 220 0 0 {name=C1 value=\{50f*cfac\}}
C {lab_pin.sym} 1840 190 0 1 {name=l109 lab=avg1_p}
C {lab_pin.sym} 1840 250 0 1 {name=l110 lab=vss}
C {res.sym} 1840 330 0 0 {name=R2 value=\{7.5k*rfac\}}
C {lab_pin.sym} 1840 300 0 1 {name=l111 lab=avg1_p}
C {lab_pin.sym} 1840 360 0 1 {name=l112 lab=avg_p}
C {capa.sym} 1840 440 0 0 {name=C2 value=\{200f*cfac\}}
C {lab_pin.sym} 1840 410 0 1 {name=l113 lab=avg_p}
C {lab_pin.sym} 1840 470 0 1 {name=l114 lab=vss}
T {large against comparator kickback} 1930 430 0 0 0.2 0.2 {}
C {res.sym} 1840 550 0 0 {name=R3 value=\{60k*rfac\}}
C {lab_pin.sym} 1840 520 0 1 {name=l115 lab=mux_n}
C {lab_pin.sym} 1840 580 0 1 {name=l116 lab=avg1_n}
C {capa.sym} 1840 660 0 0 {name=C3 value=\{50f*cfac\}}
C {lab_pin.sym} 1840 630 0 1 {name=l117 lab=avg1_n}
C {lab_pin.sym} 1840 690 0 1 {name=l118 lab=vss}
C {res.sym} 1840 770 0 0 {name=R4 value=\{7.5k*rfac\}}
C {lab_pin.sym} 1840 740 0 1 {name=l119 lab=avg1_n}
C {lab_pin.sym} 1840 800 0 1 {name=l120 lab=avg_n}
C {capa.sym} 1840 880 0 0 {name=C4 value=\{200f*cfac\}}
C {lab_pin.sym} 1840 850 0 1 {name=l121 lab=avg_n}
C {lab_pin.sym} 1840 910 0 1 {name=l122 lab=vss}
T {duty reference} 1800 1000 0 0 0.3 0.3 {}
T {A clock is read against vdd/2 and not against its complement, whose own duty error} 1800 1040 0 0 0.2 0.2 {}
T {under mismatch (up to 3 % between out and outb) would halve into the trimmed duty.} 1800 1065 0 0 0.2 0.2 {}
C {res.sym} 1840 1150 0 0 {name=R5 value=\{100k*rfac\}}
C {lab_pin.sym} 1840 1120 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1840 1180 0 1 {name=l202 lab=half}
C {res.sym} 1840 1270 0 0 {name=R6 value=\{100k*rfac\}}
C {lab_pin.sym} 1840 1240 0 1 {name=l203 lab=half}
C {lab_pin.sym} 1840 1300 0 1 {name=l204 lab=vss}
C {capa.sym} 1840 1390 0 0 {name=C5 value=\{50f*cfac\}}
C {lab_pin.sym} 1840 1360 0 1 {name=l205 lab=half}
C {lab_pin.sym} 1840 1420 0 1 {name=l206 lab=vss}
T {holds half against the pass gates' charge} 1930 1380 0 0 0.2 0.2 {}
C {res.sym} 1960 110 0 0 {name=R7 value=\{60k*rfac\}}
C {lab_pin.sym} 1960 80 0 1 {name=l268 lab=mux_p2}
C {lab_pin.sym} 1960 140 0 1 {name=l269 lab=avg1_p}
C {res.sym} 1960 550 0 0 {name=R8 value=\{60k*rfac\}}
C {lab_pin.sym} 1960 520 0 1 {name=l270 lab=mux_n2}
C {lab_pin.sym} 1960 580 0 1 {name=l271 lab=avg1_n}
T {two 60k paths make the 30k of one} 2050 110 0 0 0.2 0.2 {}
T {chop swap} 2200 0 0 0 0.3 0.3 {}
C {nfet.sym} 2240 110 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2260 80 0 1 {name=l123 lab=avg_p}
C {lab_pin.sym} 2220 110 0 0 {name=l124 lab=chop_b}
C {lab_pin.sym} 2260 140 0 1 {name=l125 lab=vsp}
C {lab_pin.sym} 2260 110 0 1 {name=l126 lab=vss}
C {pfet.sym} 2240 230 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2260 260 0 1 {name=l127 lab=avg_p}
C {lab_pin.sym} 2220 230 0 0 {name=l128 lab=chop_d}
C {lab_pin.sym} 2260 200 0 1 {name=l129 lab=vsp}
C {lab_pin.sym} 2260 230 0 1 {name=l130 lab=vdd}
C {nfet.sym} 2240 350 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2260 320 0 1 {name=l131 lab=avg_n}
C {lab_pin.sym} 2220 350 0 0 {name=l132 lab=chop_b}
C {lab_pin.sym} 2260 380 0 1 {name=l133 lab=vsn}
C {lab_pin.sym} 2260 350 0 1 {name=l134 lab=vss}
C {pfet.sym} 2240 470 0 0 {name=N16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2260 500 0 1 {name=l135 lab=avg_n}
C {lab_pin.sym} 2220 470 0 0 {name=l136 lab=chop_d}
C {lab_pin.sym} 2260 440 0 1 {name=l137 lab=vsn}
C {lab_pin.sym} 2260 470 0 1 {name=l138 lab=vdd}
C {nfet.sym} 2240 590 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2260 560 0 1 {name=l139 lab=avg_n}
C {lab_pin.sym} 2220 590 0 0 {name=l140 lab=chop_d}
C {lab_pin.sym} 2260 620 0 1 {name=l141 lab=vsp}
C {lab_pin.sym} 2260 590 0 1 {name=l142 lab=vss}
C {pfet.sym} 2240 710 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2260 740 0 1 {name=l143 lab=avg_n}
C {lab_pin.sym} 2220 710 0 0 {name=l144 lab=chop_b}
C {lab_pin.sym} 2260 680 0 1 {name=l145 lab=vsp}
C {lab_pin.sym} 2260 710 0 1 {name=l146 lab=vdd}
C {nfet.sym} 2240 830 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2260 800 0 1 {name=l147 lab=avg_p}
C {lab_pin.sym} 2220 830 0 0 {name=l148 lab=chop_d}
C {lab_pin.sym} 2260 860 0 1 {name=l149 lab=vsn}
C {lab_pin.sym} 2260 830 0 1 {name=l150 lab=vss}
C {pfet.sym} 2240 950 0 0 {name=N20 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2260 980 0 1 {name=l151 lab=avg_p}
C {lab_pin.sym} 2220 950 0 0 {name=l152 lab=chop_b}
C {lab_pin.sym} 2260 920 0 1 {name=l153 lab=vsn}
C {lab_pin.sym} 2260 950 0 1 {name=l154 lab=vdd}
T {wire loads} 2600 0 0 0 0.3 0.3 {}
C {capa.sym} 2640 110 0 0 {name=CW1 value=\{cw*wmul\}}
C {lab_pin.sym} 2640 80 0 1 {name=l155 lab=sel0_b}
C {lab_pin.sym} 2640 140 0 1 {name=l156 lab=vss}
C {capa.sym} 2760 110 0 0 {name=CW2 value=\{cw*wmul\}}
C {lab_pin.sym} 2760 80 0 1 {name=l157 lab=skew_b}
C {lab_pin.sym} 2760 140 0 1 {name=l158 lab=vss}
C {capa.sym} 2880 110 0 0 {name=CW3 value=\{cw*wmul\}}
C {lab_pin.sym} 2880 80 0 1 {name=l159 lab=skew}
C {lab_pin.sym} 2880 140 0 1 {name=l160 lab=vss}
C {capa.sym} 3000 110 0 0 {name=CW4 value=\{cw*wmul\}}
C {lab_pin.sym} 3000 80 0 1 {name=l161 lab=duty_i}
C {lab_pin.sym} 3000 140 0 1 {name=l162 lab=vss}
C {capa.sym} 3120 110 0 0 {name=CW5 value=\{cw*wmul\}}
C {lab_pin.sym} 3120 80 0 1 {name=l163 lab=duty_q}
C {lab_pin.sym} 3120 140 0 1 {name=l164 lab=vss}
C {capa.sym} 3240 110 0 0 {name=CW6 value=\{cw*wmul\}}
C {lab_pin.sym} 3240 80 0 1 {name=l165 lab=duty_ib}
C {lab_pin.sym} 3240 140 0 1 {name=l166 lab=vss}
C {capa.sym} 3360 110 0 0 {name=CW7 value=\{cw*wmul\}}
C {lab_pin.sym} 3360 80 0 1 {name=l167 lab=duty_qb}
C {lab_pin.sym} 3360 140 0 1 {name=l168 lab=vss}
C {capa.sym} 3480 110 0 0 {name=CW8 value=\{cw*wmul\}}
C {lab_pin.sym} 3480 80 0 1 {name=l169 lab=chop_b}
C {lab_pin.sym} 3480 140 0 1 {name=l170 lab=vss}
C {capa.sym} 2640 230 0 0 {name=CW9 value=\{cw*wmul\}}
C {lab_pin.sym} 2640 200 0 1 {name=l171 lab=chop_d}
C {lab_pin.sym} 2640 260 0 1 {name=l172 lab=vss}
C {capa.sym} 2760 230 0 0 {name=CW10 value=\{cw*wmul\}}
C {lab_pin.sym} 2760 200 0 1 {name=l173 lab=xor_iq}
C {lab_pin.sym} 2760 260 0 1 {name=l174 lab=vss}
C {capa.sym} 2880 230 0 0 {name=CW11 value=\{cw*wmul\}}
C {lab_pin.sym} 2880 200 0 1 {name=l175 lab=xor_qib}
C {lab_pin.sym} 2880 260 0 1 {name=l176 lab=vss}
C {capa.sym} 3000 230 0 0 {name=CW12 value=\{cw*wmul\}}
C {lab_pin.sym} 3000 200 0 1 {name=l177 lab=dummy_a}
C {lab_pin.sym} 3000 260 0 1 {name=l178 lab=vss}
C {capa.sym} 3120 230 0 0 {name=CW13 value=\{cw*wmul\}}
C {lab_pin.sym} 3120 200 0 1 {name=l179 lab=xor_qbi}
C {lab_pin.sym} 3120 260 0 1 {name=l180 lab=vss}
C {capa.sym} 3240 230 0 0 {name=CW14 value=\{cw*wmul\}}
C {lab_pin.sym} 3240 200 0 1 {name=l181 lab=mux_p}
C {lab_pin.sym} 3240 260 0 1 {name=l182 lab=vss}
C {capa.sym} 3360 230 0 0 {name=CW15 value=\{cw*wmul\}}
C {lab_pin.sym} 3360 200 0 1 {name=l183 lab=mux_n}
C {lab_pin.sym} 3360 260 0 1 {name=l184 lab=vss}
C {capa.sym} 3480 230 0 0 {name=CW16 value=\{cw*wmul\}}
C {lab_pin.sym} 3480 200 0 1 {name=l185 lab=avg1_p}
C {lab_pin.sym} 3480 260 0 1 {name=l186 lab=vss}
C {capa.sym} 2640 350 0 0 {name=CW17 value=\{cw*wmul\}}
C {lab_pin.sym} 2640 320 0 1 {name=l187 lab=avg1_n}
C {lab_pin.sym} 2640 380 0 1 {name=l188 lab=vss}
C {capa.sym} 2760 350 0 0 {name=CW18 value=\{cw*wmul\}}
C {lab_pin.sym} 2760 320 0 1 {name=l189 lab=avg_p}
C {lab_pin.sym} 2760 380 0 1 {name=l190 lab=vss}
C {capa.sym} 2880 350 0 0 {name=CW19 value=\{cw*wmul\}}
C {lab_pin.sym} 2880 320 0 1 {name=l191 lab=avg_n}
C {lab_pin.sym} 2880 380 0 1 {name=l192 lab=vss}
C {capa.sym} 3000 350 0 0 {name=CW20 value=\{cw*wmul\}}
C {lab_pin.sym} 3000 320 0 1 {name=l193 lab=vsp}
C {lab_pin.sym} 3000 380 0 1 {name=l194 lab=vss}
C {capa.sym} 3120 350 0 0 {name=CW21 value=\{cw*wmul\}}
C {lab_pin.sym} 3120 320 0 1 {name=l195 lab=vsn}
C {lab_pin.sym} 3120 380 0 1 {name=l196 lab=vss}
C {capa.sym} 2640 590 0 0 {name=CW40 value=\{cw*wmul\}}
C {lab_pin.sym} 2640 560 0 1 {name=l207 lab=half}
C {lab_pin.sym} 2640 620 0 1 {name=l208 lab=vss}
C {capa.sym} 2760 590 0 0 {name=CW41 value=\{cw*wmul\}}
C {lab_pin.sym} 2760 560 0 1 {name=l272 lab=mux_p2}
C {lab_pin.sym} 2760 620 0 1 {name=l273 lab=vss}
C {capa.sym} 2880 590 0 0 {name=CW42 value=\{cw*wmul\}}
C {lab_pin.sym} 2880 560 0 1 {name=l274 lab=mux_n2}
C {lab_pin.sym} 2880 620 0 1 {name=l275 lab=vss}
C {capa.sym} 3000 590 0 0 {name=CW43 value=\{cw*wmul\}}
C {lab_pin.sym} 3000 560 0 1 {name=l276 lab=xor_iq2}
C {lab_pin.sym} 3000 620 0 1 {name=l277 lab=vss}
C {capa.sym} 3120 590 0 0 {name=CW44 value=\{cw*wmul\}}
C {lab_pin.sym} 3120 560 0 1 {name=l278 lab=dummy_c}
C {lab_pin.sym} 3120 620 0 1 {name=l279 lab=vss}
