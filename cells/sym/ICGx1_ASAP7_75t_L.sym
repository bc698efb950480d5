v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
spice_primitive=true
format="@name @pinlist ICGx1_ASAP7_75t_L"
template="name=X1"}
V {}
S {}
E {}
B 4 -40 -20 40 60 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} 4 65 0 0 0.15 0.15 {}
L 4 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
T {VDD} 4 -35 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=ENA dir=in}
T {ENA} -35 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=SE dir=in}
T {SE} -35 14 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=CLK dir=in}
T {CLK} -35 34 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=GCLK dir=out}
T {GCLK} 35 -6 0 1 0.15 0.15 {}
T {@name} -35 -35 0 0 0.15 0.15 {}
T {ICGx1} -35 50 0 0 0.12 0.12 {}
