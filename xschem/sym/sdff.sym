v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist sdff"
template="name=X1"}
V {}
S {}
E {}
B 4 -30 -10 30 130 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=d dir=in}
L 4 -40 0 -30 0 {}
T {d} -27 -5 0 0 0.12 0.12 {}
B 5 -42.5 17.5 -37.5 22.5 {name=ck dir=in}
L 4 -40 20 -30 20 {}
T {ck} -27 15 0 0 0.12 0.12 {}
B 5 -42.5 37.5 -37.5 42.5 {name=rstn dir=in}
L 4 -40 40 -30 40 {}
T {rstn} -27 35 0 0 0.12 0.12 {}
B 5 37.5 -2.5 42.5 2.5 {name=q dir=out}
L 4 30 0 40 0 {}
T {q} 27 -5 0 1 0.12 0.12 {}
B 5 37.5 17.5 42.5 22.5 {name=qb dir=out}
L 4 30 20 40 20 {}
T {qb} 27 15 0 1 0.12 0.12 {}
B 5 -42.5 97.5 -37.5 102.5 {name=vdd dir=inout}
L 4 -40 100 -30 100 {}
T {vdd} -27 95 0 0 0.12 0.12 {}
B 5 -42.5 117.5 -37.5 122.5 {name=vss dir=inout}
L 4 -40 120 -30 120 {}
T {vss} -27 115 0 0 0.12 0.12 {}
T {@name} -30 -25 0 0 0.15 0.15 {}
T {sdff} -30 132 0 0 0.12 0.12 {}
