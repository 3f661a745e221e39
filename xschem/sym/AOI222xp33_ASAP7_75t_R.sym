v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist AOI222xp33_ASAP7_75t_R"
template="name=X1"}
V {}
S {}
E {}
B 4 -30 -10 30 150 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=VSS dir=inout}
L 4 -40 0 -30 0 {}
T {VSS} -27 -5 0 0 0.12 0.12 {}
B 5 -42.5 17.5 -37.5 22.5 {name=VDD dir=inout}
L 4 -40 20 -30 20 {}
T {VDD} -27 15 0 0 0.12 0.12 {}
B 5 -42.5 37.5 -37.5 42.5 {name=A1 dir=in}
L 4 -40 40 -30 40 {}
T {A1} -27 35 0 0 0.12 0.12 {}
B 5 -42.5 57.5 -37.5 62.5 {name=A2 dir=in}
L 4 -40 60 -30 60 {}
T {A2} -27 55 0 0 0.12 0.12 {}
B 5 -42.5 77.5 -37.5 82.5 {name=B2 dir=in}
L 4 -40 80 -30 80 {}
T {B2} -27 75 0 0 0.12 0.12 {}
B 5 -42.5 97.5 -37.5 102.5 {name=B1 dir=in}
L 4 -40 100 -30 100 {}
T {B1} -27 95 0 0 0.12 0.12 {}
B 5 -42.5 117.5 -37.5 122.5 {name=C1 dir=in}
L 4 -40 120 -30 120 {}
T {C1} -27 115 0 0 0.12 0.12 {}
B 5 -42.5 137.5 -37.5 142.5 {name=C2 dir=in}
L 4 -40 140 -30 140 {}
T {C2} -27 135 0 0 0.12 0.12 {}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
L 4 30 0 40 0 {}
T {Y} 27 -5 0 1 0.12 0.12 {}
T {@name} -30 -25 0 0 0.15 0.15 {}
T {AOI222xp33} -30 152 0 0 0.12 0.12 {}
