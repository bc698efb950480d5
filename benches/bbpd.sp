bbpd: trim detector against the mux, remainder at the flip of inj_early
.param period=250p tedge=15p tinject=600p tcycle=1n shift=0 selected=1


* supplies and the mux's bias: vctrl at mid-supply, band code 33 (near 4 GHz at tt by the ring's first estimate)
vdd vdd 0 {vdd}
vvctrl vctrl_source 0 {vdd/2}
rvctrl vctrl_source vctrl 1k
vband0 band0_source 0 {vdd}
vband1 band1_source 0 0
vband2 band2_source 0 0
vband3 band3_source 0 0
vband4 band4_source 0 0
vband5 band5_source 0 {vdd}
vband6 band6_source 0 0
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
rband3 band3_source band3 1k
rband4 band4_source band4 1k
rband5 band5_source band5 1k
rband6 band6_source band6 1k

* ring inputs of the mux from a real ring stage, whose inputs come from pulses through kit inverters:
* n2 rises one stage ahead of the reference edge, and shift moves the natural edge against the injected one
vp2 p2_source 0 pulse(0 {vdd} {tinject-period/8+shift} {tedge} {tedge} {period/2-tedge} {period})
vn2 n2_source 0 pulse({vdd} 0 {tinject-period/8+shift} {tedge} {tedge} {period/2-tedge} {period})
xp2 0 vdd p2_source p2 INVx5_ASAP7_75t_L
xn2 0 vdd n2_source n2 INVx5_ASAP7_75t_L
xstage4 vdd 0 vctrl band0 band1 band2 band3 band4 band5 band6 p2 n2 p3 n3 bc_ring_stage

* reference pair, every 4 ring cycles to keep the runs short
vrefp refp_source 0 pulse({vdd} 0 {tinject} {tedge} {tedge} {tcycle/2-tedge} {tcycle})
vrefn refn_source 0 pulse(0 {vdd} {tinject} {tedge} {tedge} {tcycle/2-tedge} {tcycle})
xrefp 0 vdd refp_source refp INVx6_ASAP7_75t_L
xrefn 0 vdd refn_source refn INVx6_ASAP7_75t_L

* select: open 0.3T before the reference edge and closed 0.45T after it, as the select generator gives it
vsel sel_source 0 pulse({vdd} {vdd-selected*vdd} {tinject-0.3*period} {tedge} {tedge} {0.75*period-tedge} {tcycle})
xsel 0 vdd sel_source sel INVx3_ASAP7_75t_L

* the mux, its next stage, and the detector on the same inputs
xmux vdd 0 vctrl band0 band1 band2 band3 band4 band5 band6 sel refp refn n3 p3 p0 n0 nat bc_ring_inj
xstage2 vdd 0 vctrl band0 band1 band2 band3 band4 band5 band6 p0 n0 p1 n1 bc_ring_stage
xdut vdd 0 nat refp sel inj_early bc_bbpd

* loads: stage 3's input on p1 and n1, the select generator's gates on nat, the control logic's flop on inj_early
.subckt stage_input vdd in
Npe pe 0 vdd vdd pmos_lvt nfin=20 l=20n asej=1.836e-14 adej=1.836e-14 psej=6.08e-07 pdej=6.08e-07
Npd out in pe vdd pmos_lvt nfin=20 l=20n asej=1.836e-14 adej=1.836e-14 psej=6.08e-07 pdej=6.08e-07
Nnd out in ne 0 nmos_lvt nfin=20 l=20n asej=1.836e-14 adej=1.836e-14 psej=6.08e-07 pdej=6.08e-07
Nne ne vdd 0 0 nmos_lvt nfin=20 l=20n asej=1.836e-14 adej=1.836e-14 psej=6.08e-07 pdej=6.08e-07
Nqpe qpe vdd vdd vdd pmos_lvt nfin=20 l=20n asej=1.836e-14 adej=1.836e-14 psej=6.08e-07 pdej=6.08e-07
Nqpd out in qpe vdd pmos_lvt nfin=20 l=20n asej=1.836e-14 adej=1.836e-14 psej=6.08e-07 pdej=6.08e-07
Nqnd out in qne 0 nmos_lvt nfin=20 l=20n asej=1.836e-14 adej=1.836e-14 psej=6.08e-07 pdej=6.08e-07
Nqne qne 0 0 0 nmos_lvt nfin=20 l=20n asej=1.836e-14 adej=1.836e-14 psej=6.08e-07 pdej=6.08e-07
cout out 0 {2f*cscale}
cw_pe pe 0 {cwire}
cw_ne ne 0 {cwire}
cw_qpe qpe 0 {cwire}
cw_qne qne 0 {cwire}
cw_out out 0 {cwire}
.ends stage_input
xload_p1 vdd p1 stage_input
xload_n1 vdd n1 stage_input
xnat_latch 0 vdd nat 0 nat_latch DLLx1_ASAP7_75t_L
xnat_gate 0 vdd 0 nat nat_gate AND2x2_ASAP7_75t_L
xearly_load 0 vdd inj_early early_load INVx1_ASAP7_75t_L

* wire load on every net of the deck
cw_vctrl_source vctrl_source 0 {cwire}
cw_vctrl vctrl 0 {cwire}
cw_band0_source band0_source 0 {cwire}
cw_band1_source band1_source 0 {cwire}
cw_band2_source band2_source 0 {cwire}
cw_band3_source band3_source 0 {cwire}
cw_band4_source band4_source 0 {cwire}
cw_band5_source band5_source 0 {cwire}
cw_band6_source band6_source 0 {cwire}
cw_band0 band0 0 {cwire}
cw_band1 band1 0 {cwire}
cw_band2 band2 0 {cwire}
cw_band3 band3 0 {cwire}
cw_band4 band4 0 {cwire}
cw_band5 band5 0 {cwire}
cw_band6 band6 0 {cwire}
cw_p2_source p2_source 0 {cwire}
cw_n2_source n2_source 0 {cwire}
cw_p2 p2 0 {cwire}
cw_n2 n2 0 {cwire}
cw_p3 p3 0 {cwire}
cw_n3 n3 0 {cwire}
cw_refp_source refp_source 0 {cwire}
cw_refn_source refn_source 0 {cwire}
cw_refp refp 0 {cwire}
cw_refn refn 0 {cwire}
cw_sel_source sel_source 0 {cwire}
cw_sel sel 0 {cwire}
cw_p0 p0 0 {cwire}
cw_n0 n0 0 {cwire}
cw_nat nat 0 {cwire}
cw_p1 p1 0 {cwire}
cw_n1 n1 0 {cwire}
cw_inj_early inj_early 0 {cwire}
cw_nat_latch nat_latch 0 {cwire}
cw_nat_gate nat_gate 0 {cwire}
cw_early_load early_load 0 {cwire}

* 1 GOhm shunts let the kit flops find an operating point at -40 C, and abstol of 10 pA cuts the
* Newton iterations fourfold with the same edges
.option method=trap abstol=1e-11 klu rshunt=1e9

* Each run injects twice and reads inj_early after the second injection. A first run finds the shift
* that aligns the edges, then the natural edge is moved by bisection from 15 ps late and 15 ps early
* of it down to 0.23 ps, and the skew (p0 against nat) is measured in every run. A last run with sel
* held low gives the mux's own natural edge at the flip, so the remainder is taken at the mux output
* and the error of the natural replica is printed apart.
.control
* bookkeeping vectors are made before the first run, so that they outlive each run's plot
let late_shift = 0
let early_shift = 0
let resolve_ok = 1
let trial = 0
let count = 0
let runs = 9
let shift_log = vector(runs)
let skew_log = vector(runs)
let early_log = vector(runs)
let skew_late = 0
let skew_early = 0
let flip_shift = 0
let flip_skew = 0

tran 0.5p 1.9n 0 1p
let half = v(vdd)[0] / 2
set threshold = $&half
meas tran centre_inject when v(p0)=$threshold rise=1 from=1.55n
meas tran centre_natural when v(nat)=$threshold rise=1 from=1.55n
let late_shift = centre_inject - centre_natural + 15p
let early_shift = centre_inject - centre_natural - 15p
while count < runs
  if count eq 0
    let trial = late_shift
  end
  if count eq 1
    let trial = early_shift
  end
  if count > 1
    let trial = (late_shift + early_shift) / 2
  end
  alterparam shift = $&trial
  reset
  tran 0.5p 1.9n 0 1p
  let half = v(vdd)[0] / 2
  let tenth = v(vdd)[0] / 10
  set threshold = $&half
  meas tran inject_edge when v(p0)=$threshold rise=1 from=1.55n
  meas tran natural_edge when v(nat)=$threshold rise=1 from=1.55n
  meas tran early_level find v(inj_early) at=1.85n
  let shift_log[count] = trial
  let skew_log[count] = inject_edge - natural_edge
  let early_log[count] = early_level
  if early_level > tenth
    if early_level < half * 2 - tenth
      let resolve_ok = 0
    end
  end
  if count eq 0
    if early_level < half
      let resolve_ok = 0
    end
  end
  if count eq 1
    if early_level > half
      let resolve_ok = 0
    end
  end
  if count > 1
    if early_level > half
      let late_shift = trial
    else
      let early_shift = trial
    end
  end
  let count = count + 1
end

* skew at the mux output at both sides of the flip, by the shift of the last runs on each side
let index = 0
while index < runs
  if shift_log[index] eq late_shift
    let skew_late = skew_log[index]
  end
  if shift_log[index] eq early_shift
    let skew_early = skew_log[index]
  end
  let index = index + 1
end
let flip_shift = (late_shift + early_shift) / 2
let flip_skew = (skew_late + skew_early) / 2

* the natural edge at the mux output itself: sel held low at the flip, p0 against nat
alterparam shift = $&flip_shift
alterparam selected = 0
reset
tran 0.5p 1.9n 0 1p
let half = v(vdd)[0] / 2
set threshold = $&half
meas tran own_edge when v(p0)=$threshold rise=1 from=1.55n
meas tran replica_edge when v(nat)=$threshold rise=1 from=1.55n
let nat_replica_error_ps = (own_edge - replica_edge) / 1p
let bbpd_remainder_nat_ps = flip_skew / 1p
let bbpd_remainder_ps = bbpd_remainder_nat_ps - nat_replica_error_ps
let bbpd_resolve_ok = resolve_ok
let bbpd_flip_width_ps = abs(skew_late - skew_early) / 1p
let index = 0
while index < runs
  let shift_ps = shift_log[index] / 1p
  let skew_ps = skew_log[index] / 1p
  let level = early_log[index]
  echo "run $&index: shift $&shift_ps ps, skew at the mux output $&skew_ps ps, inj_early $&level V"
  let index = index + 1
end
print bbpd_remainder_ps
print bbpd_remainder_nat_ps
print nat_replica_error_ps
print bbpd_resolve_ok
print bbpd_flip_width_ps
.endc
.end
