v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 40 0 0 {name=p1 lab=ck_half}
C {ipin.sym} 0 80 0 0 {name=p2 lab=count_run}
C {ipin.sym} 0 120 0 0 {name=p3 lab=count_rstn}
C {opin.sym} 0 160 0 0 {name=p4 lab=q13}
C {opin.sym} 0 200 0 0 {name=p5 lab=q12}
C {opin.sym} 0 240 0 0 {name=p6 lab=q11}
C {opin.sym} 0 280 0 0 {name=p7 lab=q10}
C {opin.sym} 0 320 0 0 {name=p8 lab=q9}
C {opin.sym} 0 360 0 0 {name=p9 lab=q8}
C {opin.sym} 0 400 0 0 {name=p10 lab=q7}
C {opin.sym} 0 440 0 0 {name=p11 lab=q6}
C {opin.sym} 0 480 0 0 {name=p12 lab=q5}
C {opin.sym} 0 520 0 0 {name=p13 lab=q4}
C {opin.sym} 0 560 0 0 {name=p14 lab=q3}
C {opin.sym} 0 600 0 0 {name=p15 lab=q2}
C {opin.sym} 0 640 0 0 {name=p16 lab=q1}
C {opin.sym} 0 680 0 0 {name=p17 lab=q0}
C {iopin.sym} 0 720 0 0 {name=p18 lab=vdd}
C {iopin.sym} 0 760 0 0 {name=p19 lab=vss}
T {enable synchroniser and clock gate} 160 0 0 0 0.3 0.3 {}
T {count_run comes from the reference domain. gate changes on ck_half's falling edge,
so gck can only start or stop while ck_half is low.} 160 40 0 0 0.2 0.2 {}
C {sdff.sym} 200 100 0 0 {name=X1}
C {lab_pin.sym} 160 100 0 0 {name=l1 lab=count_run}
C {lab_pin.sym} 160 120 0 0 {name=l2 lab=ck_half}
C {lab_pin.sym} 160 140 0 0 {name=l3 lab=count_rstn}
C {lab_pin.sym} 240 100 0 1 {name=l4 lab=run1}
C {lab_pin.sym} 240 120 0 1 {name=l5 lab=run1b}
C {lab_pin.sym} 160 200 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 160 220 0 0 {name=l7 lab=vss}
T {sdff, so the enable holds with ck_half stopped} 310 90 0 0 0.2 0.2 {}
C {sdff.sym} 200 290 0 0 {name=X2}
C {lab_pin.sym} 160 290 0 0 {name=l8 lab=run1}
C {lab_pin.sym} 160 310 0 0 {name=l9 lab=ck_half}
C {lab_pin.sym} 160 330 0 0 {name=l10 lab=count_rstn}
C {lab_pin.sym} 240 290 0 1 {name=l11 lab=run2}
C {lab_pin.sym} 240 310 0 1 {name=l12 lab=run2b}
C {lab_pin.sym} 160 390 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 160 410 0 0 {name=l14 lab=vss}
T {second stage: a whole ck_half period to resolve run1} 310 280 0 0 0.2 0.2 {}
C {INVx1_ASAP7_75t_R.sym} 200 480 0 0 {name=X3}
C {lab_pin.sym} 160 480 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 160 500 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 160 520 0 0 {name=l17 lab=ck_half}
C {lab_pin.sym} 240 480 0 1 {name=l18 lab=ck_halfb}
T {x1: clocks one sdff, half a period of slack} 310 470 0 0 0.2 0.2 {}
C {sdff.sym} 200 590 0 0 {name=X4}
C {lab_pin.sym} 160 590 0 0 {name=l19 lab=run2}
C {lab_pin.sym} 160 610 0 0 {name=l20 lab=ck_halfb}
C {lab_pin.sym} 160 630 0 0 {name=l21 lab=count_rstn}
C {lab_pin.sym} 240 590 0 1 {name=l22 lab=gate}
C {lab_pin.sym} 240 610 0 1 {name=l23 lab=gateb}
C {lab_pin.sym} 160 690 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 160 710 0 0 {name=l25 lab=vss}
T {sdff on the falling edge: gate settles within ck_half's low half} 310 580 0 0 0.2 0.2 {}
C {NAND2xp5_ASAP7_75t_R.sym} 200 780 0 0 {name=X5}
C {lab_pin.sym} 160 780 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 160 800 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 160 820 0 0 {name=l28 lab=gate}
C {lab_pin.sym} 160 840 0 0 {name=l29 lab=ck_half}
C {lab_pin.sym} 240 780 0 1 {name=l30 lab=gckb}
T {xp5: drives the x2 inverter only, light on ck_half} 310 770 0 0 0.2 0.2 {}
C {INVx2_ASAP7_75t_R.sym} 200 920 0 0 {name=X6}
C {lab_pin.sym} 160 920 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 160 940 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 160 960 0 0 {name=l33 lab=gckb}
C {lab_pin.sym} 240 920 0 1 {name=l34 lab=gck}
T {x2: sharp gck edges for the first stage at the top rate} 310 910 0 0 0.2 0.2 {}
T {ripple counter} 1000 0 0 0 0.3 0.3 {}
T {Every stage toggles (d from qb). A stage is clocked by the qb of the stage below,
which rises when that stage's q falls, so q13 to q0 count up. Every flop is the static sdff,
since a stage can hold its state for a microsecond with its clock at either level.} 1000 40 0 0 0.2 0.2 {}
C {sdff.sym} 1040 100 0 0 {name=X10}
C {lab_pin.sym} 1000 100 0 0 {name=l40 lab=nb0}
C {lab_pin.sym} 1000 120 0 0 {name=l41 lab=gck}
C {lab_pin.sym} 1000 140 0 0 {name=l42 lab=count_rstn}
C {lab_pin.sym} 1080 100 0 1 {name=l43 lab=q0}
C {lab_pin.sym} 1080 120 0 1 {name=l44 lab=nb0}
C {lab_pin.sym} 1000 200 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1000 220 0 0 {name=l46 lab=vss}
T {sdff: toggles at the top rate of ck_half} 1150 90 0 0 0.2 0.2 {}
C {sdff.sym} 1040 290 0 0 {name=X11}
C {lab_pin.sym} 1000 290 0 0 {name=l47 lab=nb1}
C {lab_pin.sym} 1000 310 0 0 {name=l48 lab=nb0}
C {lab_pin.sym} 1000 330 0 0 {name=l49 lab=count_rstn}
C {lab_pin.sym} 1080 290 0 1 {name=l50 lab=q1}
C {lab_pin.sym} 1080 310 0 1 {name=l51 lab=nb1}
C {lab_pin.sym} 1000 390 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1000 410 0 0 {name=l53 lab=vss}
T {sdff, half the rate of the stage below, as every later stage} 1150 280 0 0 0.2 0.2 {}
C {sdff.sym} 1040 480 0 0 {name=X12}
C {lab_pin.sym} 1000 480 0 0 {name=l54 lab=nb2}
C {lab_pin.sym} 1000 500 0 0 {name=l55 lab=nb1}
C {lab_pin.sym} 1000 520 0 0 {name=l56 lab=count_rstn}
C {lab_pin.sym} 1080 480 0 1 {name=l57 lab=q2}
C {lab_pin.sym} 1080 500 0 1 {name=l58 lab=nb2}
C {lab_pin.sym} 1000 580 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1000 600 0 0 {name=l60 lab=vss}
T {sdff} 1150 470 0 0 0.2 0.2 {}
C {sdff.sym} 1040 670 0 0 {name=X13}
C {lab_pin.sym} 1000 670 0 0 {name=l61 lab=nb3}
C {lab_pin.sym} 1000 690 0 0 {name=l62 lab=nb2}
C {lab_pin.sym} 1000 710 0 0 {name=l63 lab=count_rstn}
C {lab_pin.sym} 1080 670 0 1 {name=l64 lab=q3}
C {lab_pin.sym} 1080 690 0 1 {name=l65 lab=nb3}
C {lab_pin.sym} 1000 770 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1000 790 0 0 {name=l67 lab=vss}
T {sdff} 1150 660 0 0 0.2 0.2 {}
C {sdff.sym} 1040 860 0 0 {name=X14}
C {lab_pin.sym} 1000 860 0 0 {name=l68 lab=nb4}
C {lab_pin.sym} 1000 880 0 0 {name=l69 lab=nb3}
C {lab_pin.sym} 1000 900 0 0 {name=l70 lab=count_rstn}
C {lab_pin.sym} 1080 860 0 1 {name=l71 lab=q4}
C {lab_pin.sym} 1080 880 0 1 {name=l72 lab=nb4}
C {lab_pin.sym} 1000 960 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1000 980 0 0 {name=l74 lab=vss}
T {sdff} 1150 850 0 0 0.2 0.2 {}
C {sdff.sym} 1040 1050 0 0 {name=X15}
C {lab_pin.sym} 1000 1050 0 0 {name=l75 lab=nb5}
C {lab_pin.sym} 1000 1070 0 0 {name=l76 lab=nb4}
C {lab_pin.sym} 1000 1090 0 0 {name=l77 lab=count_rstn}
C {lab_pin.sym} 1080 1050 0 1 {name=l78 lab=q5}
C {lab_pin.sym} 1080 1070 0 1 {name=l79 lab=nb5}
C {lab_pin.sym} 1000 1150 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1000 1170 0 0 {name=l81 lab=vss}
T {sdff} 1150 1040 0 0 0.2 0.2 {}
C {sdff.sym} 1040 1240 0 0 {name=X16}
C {lab_pin.sym} 1000 1240 0 0 {name=l82 lab=nb6}
C {lab_pin.sym} 1000 1260 0 0 {name=l83 lab=nb5}
C {lab_pin.sym} 1000 1280 0 0 {name=l84 lab=count_rstn}
C {lab_pin.sym} 1080 1240 0 1 {name=l85 lab=q6}
C {lab_pin.sym} 1080 1260 0 1 {name=l86 lab=nb6}
C {lab_pin.sym} 1000 1340 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1000 1360 0 0 {name=l88 lab=vss}
T {sdff} 1150 1230 0 0 0.2 0.2 {}
C {sdff.sym} 1640 100 0 0 {name=X17}
C {lab_pin.sym} 1600 100 0 0 {name=l89 lab=nb7}
C {lab_pin.sym} 1600 120 0 0 {name=l90 lab=nb6}
C {lab_pin.sym} 1600 140 0 0 {name=l91 lab=count_rstn}
C {lab_pin.sym} 1680 100 0 1 {name=l92 lab=q7}
C {lab_pin.sym} 1680 120 0 1 {name=l93 lab=nb7}
C {lab_pin.sym} 1600 200 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1600 220 0 0 {name=l95 lab=vss}
T {sdff} 1750 90 0 0 0.2 0.2 {}
C {sdff.sym} 1640 290 0 0 {name=X18}
C {lab_pin.sym} 1600 290 0 0 {name=l96 lab=nb8}
C {lab_pin.sym} 1600 310 0 0 {name=l97 lab=nb7}
C {lab_pin.sym} 1600 330 0 0 {name=l98 lab=count_rstn}
C {lab_pin.sym} 1680 290 0 1 {name=l99 lab=q8}
C {lab_pin.sym} 1680 310 0 1 {name=l100 lab=nb8}
C {lab_pin.sym} 1600 390 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1600 410 0 0 {name=l102 lab=vss}
T {sdff} 1750 280 0 0 0.2 0.2 {}
C {sdff.sym} 1640 480 0 0 {name=X19}
C {lab_pin.sym} 1600 480 0 0 {name=l103 lab=nb9}
C {lab_pin.sym} 1600 500 0 0 {name=l104 lab=nb8}
C {lab_pin.sym} 1600 520 0 0 {name=l105 lab=count_rstn}
C {lab_pin.sym} 1680 480 0 1 {name=l106 lab=q9}
C {lab_pin.sym} 1680 500 0 1 {name=l107 lab=nb9}
C {lab_pin.sym} 1600 580 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 1600 600 0 0 {name=l109 lab=vss}
T {sdff} 1750 470 0 0 0.2 0.2 {}
C {sdff.sym} 1640 670 0 0 {name=X20}
C {lab_pin.sym} 1600 670 0 0 {name=l110 lab=nb10}
C {lab_pin.sym} 1600 690 0 0 {name=l111 lab=nb9}
C {lab_pin.sym} 1600 710 0 0 {name=l112 lab=count_rstn}
C {lab_pin.sym} 1680 670 0 1 {name=l113 lab=q10}
C {lab_pin.sym} 1680 690 0 1 {name=l114 lab=nb10}
C {lab_pin.sym} 1600 770 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1600 790 0 0 {name=l116 lab=vss}
T {sdff} 1750 660 0 0 0.2 0.2 {}
C {sdff.sym} 1640 860 0 0 {name=X21}
C {lab_pin.sym} 1600 860 0 0 {name=l117 lab=nb11}
C {lab_pin.sym} 1600 880 0 0 {name=l118 lab=nb10}
C {lab_pin.sym} 1600 900 0 0 {name=l119 lab=count_rstn}
C {lab_pin.sym} 1680 860 0 1 {name=l120 lab=q11}
C {lab_pin.sym} 1680 880 0 1 {name=l121 lab=nb11}
C {lab_pin.sym} 1600 960 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1600 980 0 0 {name=l123 lab=vss}
T {sdff} 1750 850 0 0 0.2 0.2 {}
C {sdff.sym} 1640 1050 0 0 {name=X22}
C {lab_pin.sym} 1600 1050 0 0 {name=l124 lab=nb12}
C {lab_pin.sym} 1600 1070 0 0 {name=l125 lab=nb11}
C {lab_pin.sym} 1600 1090 0 0 {name=l126 lab=count_rstn}
C {lab_pin.sym} 1680 1050 0 1 {name=l127 lab=q12}
C {lab_pin.sym} 1680 1070 0 1 {name=l128 lab=nb12}
C {lab_pin.sym} 1600 1150 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1600 1170 0 0 {name=l130 lab=vss}
T {sdff} 1750 1040 0 0 0.2 0.2 {}
C {sdff.sym} 1640 1240 0 0 {name=X23}
C {lab_pin.sym} 1600 1240 0 0 {name=l131 lab=nb13}
C {lab_pin.sym} 1600 1260 0 0 {name=l132 lab=nb12}
C {lab_pin.sym} 1600 1280 0 0 {name=l133 lab=count_rstn}
C {lab_pin.sym} 1680 1240 0 1 {name=l134 lab=q13}
C {lab_pin.sym} 1680 1260 0 1 {name=l135 lab=nb13}
C {lab_pin.sym} 1600 1340 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 1600 1360 0 0 {name=l137 lab=vss}
T {sdff: the top bit} 1750 1230 0 0 0.2 0.2 {}
T {wire loads} 2200 0 0 0 0.3 0.3 {}
C {capa.sym} 2240 110 0 0 {name=C1 value=\{cw*wmul\}}
C {lab_pin.sym} 2240 80 0 1 {name=l140 lab=run1}
C {lab_pin.sym} 2240 140 0 1 {name=l141 lab=vss}
C {capa.sym} 2360 110 0 0 {name=C2 value=\{cw*wmul\}}
C {lab_pin.sym} 2360 80 0 1 {name=l142 lab=run2}
C {lab_pin.sym} 2360 140 0 1 {name=l143 lab=vss}
C {capa.sym} 2480 110 0 0 {name=C3 value=\{cw*wmul\}}
C {lab_pin.sym} 2480 80 0 1 {name=l144 lab=ck_halfb}
C {lab_pin.sym} 2480 140 0 1 {name=l145 lab=vss}
C {capa.sym} 2600 110 0 0 {name=C4 value=\{cw*wmul\}}
C {lab_pin.sym} 2600 80 0 1 {name=l146 lab=gate}
C {lab_pin.sym} 2600 140 0 1 {name=l147 lab=vss}
C {capa.sym} 2720 110 0 0 {name=C5 value=\{cw*wmul\}}
C {lab_pin.sym} 2720 80 0 1 {name=l148 lab=gckb}
C {lab_pin.sym} 2720 140 0 1 {name=l149 lab=vss}
C {capa.sym} 2840 110 0 0 {name=C6 value=\{cw*wmul\}}
C {lab_pin.sym} 2840 80 0 1 {name=l150 lab=gck}
C {lab_pin.sym} 2840 140 0 1 {name=l151 lab=vss}
