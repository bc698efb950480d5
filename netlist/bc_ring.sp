* bc_ring: the injection mux stage and three stages, each inverting, with the mux's ring inputs crossed
* every net of this level is a port, so its {cwire} is placed at the level above
.subckt bc_ring vdd vss vctrl band0 band1 band2 band3 band4 band5 band6 n16 sel refp refn p0 p1 p2 p3 n0 n1 n2 n3 nat
xinj vdd vss vctrl band0 band1 band2 band3 band4 band5 band6 n16 sel refp refn n3 p3 p0 n0 nat bc_ring_inj
xstage2 vdd vss vctrl band0 band1 band2 band3 band4 band5 band6 n16 p0 n0 p1 n1 bc_ring_stage
xstage3 vdd vss vctrl band0 band1 band2 band3 band4 band5 band6 n16 p1 n1 p2 n2 bc_ring_stage
xstage4 vdd vss vctrl band0 band1 band2 band3 band4 band5 band6 n16 p2 n2 p3 n3 bc_ring_stage
.ends bc_ring
