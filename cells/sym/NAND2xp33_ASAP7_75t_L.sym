v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
spice_primitive=true
format="@name @pinlist NAND2xp33_ASAP7_75t_L"
template="name=X1"}
V {}
S {}
E {}
B 4 -40 -20 40 40 {}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VSS} 4 45 0 0 0.15 0.15 {}
L 4 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
T {VDD} 4 -35 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
T {A} -35 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in}
T {B} -35 14 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
T {Y} 35 -6 0 1 0.15 0.15 {}
T {@name} -35 -35 0 0 0.15 0.15 {}
T {NAND2xp33} -35 30 0 0 0.12 0.12 {}
