v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 40 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 80 0 0 {name=p2 lab=fb}
C {ipin.sym} 0 100 0 0 {name=p9 lab=hold}
C {opin.sym} 0 120 0 0 {name=p3 lab=up}
C {opin.sym} 0 160 0 0 {name=p4 lab=upb}
C {opin.sym} 0 200 0 0 {name=p5 lab=dn}
C {opin.sym} 0 240 0 0 {name=p6 lab=dnb}
C {iopin.sym} 0 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 320 0 0 {name=p8 lab=vss}
T {phase flip-flops} 160 0 0 0 0.3 0.3 {}
T {d tied high, qb feeds the reset and drivers} 160 40 0 0 0.2 0.2 {}
C {dff.sym} 200 100 0 0 {name=X1}
C {lab_pin.sym} 160 100 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 160 120 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 160 140 0 0 {name=l3 lab=rstn}
C {lab_pin.sym} 240 100 0 1 {name=l4 lab=qr}
C {lab_pin.sym} 240 120 0 1 {name=l5 lab=qnr}
C {lab_pin.sym} 160 200 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 160 220 0 0 {name=l7 lab=vss}
C {dff.sym} 200 290 0 0 {name=X2}
C {lab_pin.sym} 160 290 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 160 310 0 0 {name=l9 lab=fb}
C {lab_pin.sym} 160 330 0 0 {name=l10 lab=rstn}
C {lab_pin.sym} 240 290 0 1 {name=l11 lab=qf}
C {lab_pin.sym} 240 310 0 1 {name=l12 lab=qnf}
C {lab_pin.sym} 160 390 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 160 410 0 0 {name=l14 lab=vss}
T {reset and its delay} 560 0 0 0 0.3 0.3 {}
T {The delay cell stretches the reset so that both pump switches are fully on} 560 40 0 0 0.2 0.2 {}
T {before it lands. That leaves no dead zone (77 and 107 ps against 14 and 19 ps of switching at tt and ss, pump bench runs begun at 14:33 on 2026-12-25).} 560 65 0 0 0.2 0.2 {}
T {hold keeps both flip-flops in reset, so the pump stays idle while frc forces vctl} 560 90 0 0 0.2 0.2 {}
T {AOI21 on q: an OA21 on qn lost the settling run's time step at tt (design failures); x1, as it drives only the delay cell} 560 115 0 0 0.2 0.2 {}
C {AOI21x1_ASAP7_75t_R.sym} 600 150 0 0 {name=X3}
C {lab_pin.sym} 560 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 560 170 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 560 190 0 0 {name=l66 lab=hold}
C {lab_pin.sym} 560 210 0 0 {name=l18 lab=qr}
C {lab_pin.sym} 560 230 0 0 {name=l17 lab=qf}
C {lab_pin.sym} 640 150 0 1 {name=l19 lab=rst0}
C {HB1xp67_ASAP7_75t_R.sym} 600 300 0 0 {name=X4}
C {lab_pin.sym} 560 300 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 560 320 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 560 340 0 0 {name=l22 lab=rst0}
C {lab_pin.sym} 640 300 0 1 {name=l23 lab=rstn}
T {drivers} 1280 0 0 0 0.3 0.3 {}
T {up leads upb and dnb leads dn, so the switch to vctl closes before the dummy opens} 1280 40 0 0 0.2 0.2 {}
C {INVx1_ASAP7_75t_R.sym} 1320 125 0 0 {name=X5}
C {lab_pin.sym} 1280 125 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1280 145 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1280 165 0 0 {name=l26 lab=qnr}
C {lab_pin.sym} 1360 125 0 1 {name=l27 lab=up}
C {INVx1_ASAP7_75t_R.sym} 1320 255 0 0 {name=X6}
C {lab_pin.sym} 1280 255 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1280 275 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1280 295 0 0 {name=l30 lab=up}
C {lab_pin.sym} 1360 255 0 1 {name=l31 lab=upb}
C {INVx1_ASAP7_75t_R.sym} 1320 385 0 0 {name=X7}
C {lab_pin.sym} 1280 385 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1280 405 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1280 425 0 0 {name=l34 lab=qnf}
C {lab_pin.sym} 1360 385 0 1 {name=l35 lab=dnm}
C {INVx1_ASAP7_75t_R.sym} 1320 515 0 0 {name=X8}
C {lab_pin.sym} 1280 515 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1280 535 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1280 555 0 0 {name=l38 lab=dnm}
C {lab_pin.sym} 1360 515 0 1 {name=l39 lab=dnb}
C {INVx1_ASAP7_75t_R.sym} 1320 645 0 0 {name=X9}
C {lab_pin.sym} 1280 645 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1280 665 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1280 685 0 0 {name=l42 lab=dnb}
C {lab_pin.sym} 1360 645 0 1 {name=l43 lab=dn}
T {wire loads} 1940 0 0 0 0.3 0.3 {}
C {capa.sym} 1980 110 0 0 {name=Cw1 value=\{cw*wmul\}}
C {lab_pin.sym} 1980 80 0 1 {name=l44 lab=qnr}
C {lab_pin.sym} 1980 140 0 1 {name=l45 lab=vss}
C {capa.sym} 2100 110 0 0 {name=Cw2 value=\{cw*wmul\}}
C {lab_pin.sym} 2100 80 0 1 {name=l46 lab=qnf}
C {lab_pin.sym} 2100 140 0 1 {name=l47 lab=vss}
C {capa.sym} 2220 110 0 0 {name=Cw3 value=\{cw*wmul\}}
C {lab_pin.sym} 2220 80 0 1 {name=l48 lab=rst0}
C {lab_pin.sym} 2220 140 0 1 {name=l49 lab=vss}
C {capa.sym} 2340 110 0 0 {name=Cw4 value=\{cw*wmul\}}
C {lab_pin.sym} 2340 80 0 1 {name=l50 lab=rstn}
C {lab_pin.sym} 2340 140 0 1 {name=l51 lab=vss}
C {capa.sym} 2460 110 0 0 {name=Cw5 value=\{cw*wmul\}}
C {lab_pin.sym} 2460 80 0 1 {name=l52 lab=up}
C {lab_pin.sym} 2460 140 0 1 {name=l53 lab=vss}
C {capa.sym} 2580 110 0 0 {name=Cw6 value=\{cw*wmul\}}
C {lab_pin.sym} 2580 80 0 1 {name=l54 lab=upb}
C {lab_pin.sym} 2580 140 0 1 {name=l55 lab=vss}
C {capa.sym} 2700 110 0 0 {name=Cw7 value=\{cw*wmul\}}
C {lab_pin.sym} 2700 80 0 1 {name=l56 lab=dnm}
C {lab_pin.sym} 2700 140 0 1 {name=l57 lab=vss}
C {capa.sym} 2820 110 0 0 {name=Cw8 value=\{cw*wmul\}}
C {lab_pin.sym} 2820 80 0 1 {name=l58 lab=dn}
C {lab_pin.sym} 2820 140 0 1 {name=l59 lab=vss}
C {capa.sym} 1980 230 0 0 {name=Cw9 value=\{cw*wmul\}}
C {lab_pin.sym} 1980 200 0 1 {name=l60 lab=dnb}
C {lab_pin.sym} 1980 260 0 1 {name=l61 lab=vss}
C {capa.sym} 2100 230 0 0 {name=Cw10 value=\{cw*wmul\}}
C {lab_pin.sym} 2100 200 0 1 {name=l62 lab=qr}
C {lab_pin.sym} 2100 260 0 1 {name=l63 lab=vss}
C {capa.sym} 2220 230 0 0 {name=Cw11 value=\{cw*wmul\}}
C {lab_pin.sym} 2220 200 0 1 {name=l64 lab=qf}
C {lab_pin.sym} 2220 260 0 1 {name=l65 lab=vss}
