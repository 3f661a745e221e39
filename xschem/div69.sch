v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 40 0 0 {name=p1 lab=ck}
C {ipin.sym} 0 80 0 0 {name=p2 lab=msel1}
C {ipin.sym} 0 120 0 0 {name=p3 lab=msel0}
C {ipin.sym} 0 160 0 0 {name=p4 lab=rstn}
C {opin.sym} 0 200 0 0 {name=p5 lab=out}
C {iopin.sym} 0 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 280 0 0 {name=p7 lab=vss}
T {shift register} 160 0 0 0 0.3 0.3 {}
T {reset clears every stage, and q carries the count} 160 40 0 0 0.2 0.2 {}
C {dff.sym} 200 125 0 0 {name=X1}
C {lab_pin.sym} 160 125 0 0 {name=l1 lab=fb}
C {lab_pin.sym} 160 145 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 160 165 0 0 {name=l3 lab=rstn}
C {lab_pin.sym} 240 125 0 1 {name=l4 lab=s1}
C {lab_pin.sym} 240 145 0 1 {name=l5 lab=s1n}
C {lab_pin.sym} 160 225 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 160 245 0 0 {name=l7 lab=vss}
C {dff.sym} 200 315 0 0 {name=X2}
C {lab_pin.sym} 160 315 0 0 {name=l8 lab=s1}
C {lab_pin.sym} 160 335 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 160 355 0 0 {name=l10 lab=rstn}
C {lab_pin.sym} 240 315 0 1 {name=l11 lab=s2}
C {lab_pin.sym} 240 335 0 1 {name=l12 lab=s2b}
C {lab_pin.sym} 160 415 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 160 435 0 0 {name=l14 lab=vss}
C {dff.sym} 200 505 0 0 {name=X3}
C {lab_pin.sym} 160 505 0 0 {name=l15 lab=s2}
C {lab_pin.sym} 160 525 0 0 {name=l16 lab=ck}
C {lab_pin.sym} 160 545 0 0 {name=l17 lab=rstn}
C {lab_pin.sym} 240 505 0 1 {name=l18 lab=s3}
C {lab_pin.sym} 240 525 0 1 {name=l19 lab=s3n}
C {lab_pin.sym} 160 605 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 160 625 0 0 {name=l21 lab=vss}
C {dff.sym} 200 695 0 0 {name=X4}
C {lab_pin.sym} 160 695 0 0 {name=l22 lab=s3}
C {lab_pin.sym} 160 715 0 0 {name=l23 lab=ck}
C {lab_pin.sym} 160 735 0 0 {name=l24 lab=rstn}
C {lab_pin.sym} 240 695 0 1 {name=l25 lab=s4}
C {lab_pin.sym} 240 715 0 1 {name=l26 lab=s4b}
C {lab_pin.sym} 160 795 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 160 815 0 0 {name=l28 lab=vss}
C {dff.sym} 200 885 0 0 {name=X5}
C {lab_pin.sym} 160 885 0 0 {name=l29 lab=s4}
C {lab_pin.sym} 160 905 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 160 925 0 0 {name=l31 lab=rstn}
C {lab_pin.sym} 240 885 0 1 {name=l32 lab=s5}
C {lab_pin.sym} 240 905 0 1 {name=l33 lab=s5n}
C {lab_pin.sym} 160 985 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 160 1005 0 0 {name=l35 lab=vss}
T {taps and feedback} 620 0 0 0 0.3 0.3 {}
T {feedback: 6 = ~s3, 7 = ~(s3+s4), 8 = ~s4, 9 = ~(s4+s5)} 620 40 0 0 0.2 0.2 {}
C {AOI222xp33_ASAP7_75t_R.sym} 660 385 0 0 {name=X8}
C {lab_pin.sym} 620 385 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 620 405 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 620 425 0 0 {name=l46 lab=s3}
C {lab_pin.sym} 620 445 0 0 {name=l47 lab=msel1b}
C {lab_pin.sym} 620 465 0 0 {name=l48 lab=tap4}
C {lab_pin.sym} 620 485 0 0 {name=l49 lab=s4}
C {lab_pin.sym} 620 505 0 0 {name=l50 lab=s5}
C {lab_pin.sym} 620 525 0 0 {name=l51 lab=tap5}
C {lab_pin.sym} 700 385 0 1 {name=l52 lab=fb}
T {modulus decode} 1060 0 0 0 0.3 0.3 {}
C {INVx1_ASAP7_75t_R.sym} 1100 100 0 0 {name=X9}
C {lab_pin.sym} 1060 100 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1060 120 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1060 140 0 0 {name=l55 lab=msel1}
C {lab_pin.sym} 1140 100 0 1 {name=l56 lab=msel1b}
C {OR2x2_ASAP7_75t_R.sym} 1100 230 0 0 {name=X10}
C {lab_pin.sym} 1060 230 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1060 250 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1060 270 0 0 {name=l59 lab=msel1}
C {lab_pin.sym} 1060 290 0 0 {name=l60 lab=msel0}
C {lab_pin.sym} 1140 230 0 1 {name=l61 lab=tap4}
C {AND2x2_ASAP7_75t_R.sym} 1100 380 0 0 {name=X11}
C {lab_pin.sym} 1060 380 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1060 420 0 0 {name=l64 lab=msel1}
C {lab_pin.sym} 1060 440 0 0 {name=l65 lab=msel0}
C {lab_pin.sym} 1140 380 0 1 {name=l66 lab=tap5}
T {output driver} 1460 0 0 0 0.3 0.3 {}
C {INVx2_ASAP7_75t_R.sym} 1500 100 0 0 {name=X12}
C {lab_pin.sym} 1460 100 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1460 120 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1460 140 0 0 {name=l69 lab=s1n}
C {lab_pin.sym} 1540 100 0 1 {name=l70 lab=out}
T {wire loads} 1860 0 0 0 0.3 0.3 {}
C {capa.sym} 1900 110 0 0 {name=C1 value=\{cw*wmul\}}
C {lab_pin.sym} 1900 80 0 1 {name=l71 lab=s1n}
C {lab_pin.sym} 1900 140 0 1 {name=l72 lab=vss}
C {capa.sym} 2020 110 0 0 {name=C2 value=\{cw*wmul\}}
C {lab_pin.sym} 2020 80 0 1 {name=l73 lab=s2}
C {lab_pin.sym} 2020 140 0 1 {name=l74 lab=vss}
C {capa.sym} 2140 110 0 0 {name=C3 value=\{cw*wmul\}}
C {lab_pin.sym} 2140 80 0 1 {name=l75 lab=s3n}
C {lab_pin.sym} 2140 140 0 1 {name=l76 lab=vss}
C {capa.sym} 2260 110 0 0 {name=C4 value=\{cw*wmul\}}
C {lab_pin.sym} 2260 80 0 1 {name=l77 lab=s4}
C {lab_pin.sym} 2260 140 0 1 {name=l78 lab=vss}
C {capa.sym} 2380 110 0 0 {name=C5 value=\{cw*wmul\}}
C {lab_pin.sym} 2380 80 0 1 {name=l79 lab=s5n}
C {lab_pin.sym} 2380 140 0 1 {name=l80 lab=vss}
C {capa.sym} 2500 110 0 0 {name=C6 value=\{cw*wmul\}}
C {lab_pin.sym} 2500 80 0 1 {name=l81 lab=s3}
C {lab_pin.sym} 2500 140 0 1 {name=l82 lab=vss}
C {capa.sym} 2620 110 0 0 {name=C7 value=\{cw*wmul\}}
C {lab_pin.sym} 2620 80 0 1 {name=l83 lab=s5}
C {lab_pin.sym} 2620 140 0 1 {name=l84 lab=vss}
C {capa.sym} 2740 110 0 0 {name=C8 value=\{cw*wmul\}}
C {lab_pin.sym} 2740 80 0 1 {name=l85 lab=fb}
C {lab_pin.sym} 2740 140 0 1 {name=l86 lab=vss}
C {capa.sym} 1900 230 0 0 {name=C9 value=\{cw*wmul\}}
C {lab_pin.sym} 1900 200 0 1 {name=l87 lab=msel1b}
C {lab_pin.sym} 1900 260 0 1 {name=l88 lab=vss}
C {capa.sym} 2020 230 0 0 {name=C10 value=\{cw*wmul\}}
C {lab_pin.sym} 2020 200 0 1 {name=l89 lab=tap4}
C {lab_pin.sym} 2020 260 0 1 {name=l90 lab=vss}
C {capa.sym} 2140 230 0 0 {name=C11 value=\{cw*wmul\}}
C {lab_pin.sym} 2140 200 0 1 {name=l91 lab=tap5}
C {lab_pin.sym} 2140 260 0 1 {name=l92 lab=vss}
C {capa.sym} 2260 230 0 0 {name=C12 value=\{cw*wmul\}}
C {lab_pin.sym} 2260 200 0 1 {name=l93 lab=out}
C {lab_pin.sym} 2260 260 0 1 {name=l94 lab=vss}
C {capa.sym} 2380 230 0 0 {name=C13 value=\{cw*wmul\}}
C {lab_pin.sym} 2380 200 0 1 {name=l200 lab=s2b}
C {lab_pin.sym} 2380 260 0 1 {name=l201 lab=vss}
C {capa.sym} 2500 230 0 0 {name=C14 value=\{cw*wmul\}}
C {lab_pin.sym} 2500 200 0 1 {name=l202 lab=s4b}
C {lab_pin.sym} 2500 260 0 1 {name=l203 lab=vss}
C {capa.sym} 2620 230 0 0 {name=C15 value=\{cw*wmul\}}
C {lab_pin.sym} 2620 200 0 1 {name=l204 lab=s1}
C {lab_pin.sym} 2620 260 0 1 {name=l205 lab=vss}
