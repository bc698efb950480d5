v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
spice_primitive=true
format="@name @pinlist A2O1A1Ixp33_ASAP7_75t_L"
template="name=X1"}
V {}
S {}
E {}
B 4 -40 -20 40 80 {}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VSS} 4 85 0 0 0.15 0.15 {}
L 4 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
T {VDD} 4 -35 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A1 dir=in}
T {A1} -35 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=A2 dir=in}
T {A2} -35 14 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=B dir=in}
T {B} -35 34 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=C dir=in}
T {C} -35 54 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
T {Y} 35 -6 0 1 0.15 0.15 {}
T {@name} -35 -35 0 0 0.15 0.15 {}
T {A2O1A1Ixp33} -35 70 0 0 0.12 0.12 {}
