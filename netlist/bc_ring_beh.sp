* behavioural ring for the settling run, fitted to the transistor ring at the corner
* ports as bc_ring, with n16 unused because the loop runs at 4.0 GHz
* f(v) = fnom*(1 + kv1*(v - vfit) + kv2*(v - vfit)^2), tedge sets the output edges,
* tref and tinj the lag of the reference input and the mux stage while sel is high, which together
* match the injection delay to the transistor mux

.subckt bc_ring_beh vdd vss vctrl band0 band1 band2 band3 band4 band5 band6 n16 sel refp refn
+ p0 p1 p2 p3 n0 n1 n2 n3 nat
+ params: fnom=4e9 vfit=0.35 kv1=0.5 kv2=0 tedge=5p tref=2p tinj=20p vs=150m cnode=1f
+ cout=20f tnat=3p vso=40m

* stage delay from the fitted frequency
* a soft switching threshold (vs) keeps the period from locking to a whole number of time steps
.func fring(v) {fnom*(1 + kv1*(v - vfit) + kv2*(v - vfit)*(v - vfit))}
.func tstage(v) {1/(8*ln(2)*fring(v)) - tedge}
.func inv(x) {0.5*v(vdd)*(1 - tanh((x - 0.5*v(vdd))/vs))}
.func buf(x) {0.5*v(vdd)*(1 + tanh((x - 0.5*v(vdd))/vs))}
.func sharp(x) {0.5*v(vdd)*(1 + tanh((x - 0.5*v(vdd))/vso))}
.func pick(s, a, b) {0.5*(1 + tanh((s - 0.5*v(vdd))/vs))*a + 0.5*(1 - tanh((s - 0.5*v(vdd))/vs))*b}

* reference lag
brn vss rnd i = {cnode*(buf(v(refn)) - v(rnd))/tref}
crnd rnd vss {cnode}

* mux stage, ring or reference
bxp0 vss xp0 i = {cnode*(inv(pick(v(sel), v(rnd), v(n3))) - v(xp0))/pick(v(sel), tinj, tstage(v(vctrl)))}
bxnat vss xnat i = {cnode*(inv(v(n3)) - v(xnat))/tstage(v(vctrl))}

* stages 2 to 4
bxp1 vss xp1 i = {cnode*(inv(v(p0)) - v(xp1))/tstage(v(vctrl))}
bxp2 vss xp2 i = {cnode*(inv(v(p1)) - v(xp2))/tstage(v(vctrl))}
bxp3 vss xp3 i = {cnode*(inv(v(p2)) - v(xp3))/tstage(v(vctrl))}

* output edges
* cout makes every output stiff against the gates it drives, so tedge and not the load sets its edge.
* nat clocks the select generator's fbg flop, whose delay grows by 6 ps on a soft 44 ps edge, so nat
* gets an edge as sharp as the transistor ring's (13 ps 20-80 % at tt) through vso and tnat.
* each n is the complement of its p, as the keepers make it in the transistor ring
bp0 vss p0 i = {cout*(buf(v(xp0)) - v(p0))/tedge}
bp1 vss p1 i = {cout*(buf(v(xp1)) - v(p1))/tedge}
bp2 vss p2 i = {cout*(buf(v(xp2)) - v(p2))/tedge}
bp3 vss p3 i = {cout*(buf(v(xp3)) - v(p3))/tedge}
bn0 vss n0 i = {cout*(inv(v(xp0)) - v(n0))/tedge}
bn1 vss n1 i = {cout*(inv(v(xp1)) - v(n1))/tedge}
bn2 vss n2 i = {cout*(inv(v(xp2)) - v(n2))/tedge}
bn3 vss n3 i = {cout*(inv(v(xp3)) - v(n3))/tedge}
bnat vss nat i = {cout*(sharp(v(xnat)) - v(nat))/tnat}

cxp0 xp0 vss {cnode}
cxnat xnat vss {cnode}
cxp1 xp1 vss {cnode}
cxp2 xp2 vss {cnode}
cxp3 xp3 vss {cnode}
cp0 p0 vss {cout}
cp1 p1 vss {cout}
cp2 p2 vss {cout}
cp3 p3 vss {cout}
cn0 n0 vss {cout}
cn1 n1 vss {cout}
cn2 n2 vss {cout}
cn3 n3 vss {cout}
cnat nat vss {cout}
.ends bc_ring_beh
