v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist hcount"
template="name=X1"}
V {}
S {}
E {}
B 4 -30 -10 30 330 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=ck_half dir=in}
L 4 -40 0 -30 0 {}
T {ck_half} -27 -5 0 0 0.12 0.12 {}
B 5 -42.5 17.5 -37.5 22.5 {name=count_run dir=in}
L 4 -40 20 -30 20 {}
T {count_run} -27 15 0 0 0.12 0.12 {}
B 5 -42.5 37.5 -37.5 42.5 {name=count_rstn dir=in}
L 4 -40 40 -30 40 {}
T {count_rstn} -27 35 0 0 0.12 0.12 {}
B 5 37.5 -2.5 42.5 2.5 {name=q13 dir=out}
L 4 30 0 40 0 {}
T {q13} 27 -5 0 1 0.12 0.12 {}
B 5 37.5 17.5 42.5 22.5 {name=q12 dir=out}
L 4 30 20 40 20 {}
T {q12} 27 15 0 1 0.12 0.12 {}
B 5 37.5 37.5 42.5 42.5 {name=q11 dir=out}
L 4 30 40 40 40 {}
T {q11} 27 35 0 1 0.12 0.12 {}
B 5 37.5 57.5 42.5 62.5 {name=q10 dir=out}
L 4 30 60 40 60 {}
T {q10} 27 55 0 1 0.12 0.12 {}
B 5 37.5 77.5 42.5 82.5 {name=q9 dir=out}
L 4 30 80 40 80 {}
T {q9} 27 75 0 1 0.12 0.12 {}
B 5 37.5 97.5 42.5 102.5 {name=q8 dir=out}
L 4 30 100 40 100 {}
T {q8} 27 95 0 1 0.12 0.12 {}
B 5 37.5 117.5 42.5 122.5 {name=q7 dir=out}
L 4 30 120 40 120 {}
T {q7} 27 115 0 1 0.12 0.12 {}
B 5 37.5 137.5 42.5 142.5 {name=q6 dir=out}
L 4 30 140 40 140 {}
T {q6} 27 135 0 1 0.12 0.12 {}
B 5 37.5 157.5 42.5 162.5 {name=q5 dir=out}
L 4 30 160 40 160 {}
T {q5} 27 155 0 1 0.12 0.12 {}
B 5 37.5 177.5 42.5 182.5 {name=q4 dir=out}
L 4 30 180 40 180 {}
T {q4} 27 175 0 1 0.12 0.12 {}
B 5 37.5 197.5 42.5 202.5 {name=q3 dir=out}
L 4 30 200 40 200 {}
T {q3} 27 195 0 1 0.12 0.12 {}
B 5 37.5 217.5 42.5 222.5 {name=q2 dir=out}
L 4 30 220 40 220 {}
T {q2} 27 215 0 1 0.12 0.12 {}
B 5 37.5 237.5 42.5 242.5 {name=q1 dir=out}
L 4 30 240 40 240 {}
T {q1} 27 235 0 1 0.12 0.12 {}
B 5 37.5 257.5 42.5 262.5 {name=q0 dir=out}
L 4 30 260 40 260 {}
T {q0} 27 255 0 1 0.12 0.12 {}
B 5 -42.5 297.5 -37.5 302.5 {name=vdd dir=inout}
L 4 -40 300 -30 300 {}
T {vdd} -27 295 0 0 0.12 0.12 {}
B 5 -42.5 317.5 -37.5 322.5 {name=vss dir=inout}
L 4 -40 320 -30 320 {}
T {vss} -27 315 0 0 0.12 0.12 {}
T {@name} -30 -25 0 0 0.15 0.15 {}
T {hcount} -30 332 0 0 0.12 0.12 {}
