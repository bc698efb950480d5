bbpd: trim detector on the mux output, remainder at the flip of inj_early
.param period=250p tedge=15p refedge=40p tref=4n seldelay=10p
.param tfree=500p lead=45p warm=-8p target=0 selected=0 referenced=0

* supplies, the detector on its own source for its power
vdd vdd 0 {vdd}
vbbpd vdd_bbpd 0 {vdd}

* band code 32 and vctrl at mid-supply through the filter's 100 fF
vvctrl vctrl_source 0 {vdd/2}
rvctrl vctrl_source vctrl {1k*rscale}
cvctrl vctrl 0 {100f*cscale}
vband0 band0_source 0 0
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

* ring stage 4 fed at 4 GHz, so that the natural edges hold their phase wherever the reference is
* moved, then the mux and stage 2 as its load
vp2 p2_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {period/2-tedge} {period})
vn2 n2_source 0 pulse({vdd} 0 0 {tedge} {tedge} {period/2-tedge} {period})
rp2 p2_source p2_gate 1k
rn2 n2_source n2_gate 1k
npp2 p2 p2_gate vdd vdd pmos_lvt nfin=10 l=20n asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
nnp2 p2 p2_gate 0 0 nmos_lvt nfin=10 l=20n asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
npn2 n2 n2_gate vdd vdd pmos_lvt nfin=10 l=20n asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
nnn2 n2 n2_gate 0 0 nmos_lvt nfin=10 l=20n asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
xstage4 vdd 0 vctrl band0 band1 band2 band3 band4 band5 band6 vdd p2 n2 p3 n3 bc_ring_stage
xmux vdd 0 vctrl band0 band1 band2 band3 band4 band5 band6 vdd sel refp refn n3 p3 p0 n0 nat bc_ring_inj
xstage2 vdd 0 vctrl band0 band1 band2 band3 band4 band5 band6 vdd p0 n0 p1 n1 bc_ring_stage

* reference at 250 MHz through the reference buffer, a warm-up edge at cycle 2 injected 8 ps late
* and the measured edge at cycle 18 injected target early of the natural edge
vref ref_source 0 pwl(0 0
+ {tfree-lead-warm-refedge/2} 0 {tfree-lead-warm+refedge/2} {vdd*referenced}
+ {tfree-lead-warm+tref/2-refedge/2} {vdd*referenced} {tfree-lead-warm+tref/2+refedge/2} 0
+ {tfree+16*period-lead-target-refedge/2} 0 {tfree+16*period-lead-target+refedge/2} {vdd*referenced})
rref ref_source ref_in 1k
xref vdd 0 ref_in refp refn ref_pd ref_clk bc_refbuf

* select window as the select generator makes it, from 3/8 T before each natural edge to 0.34 T after
vsel sel_source 0 pwl(0 0
+ {tfree-0.375*period-seldelay-tedge/2} 0 {tfree-0.375*period-seldelay+tedge/2} {vdd*selected}
+ {tfree+0.34*period-seldelay-tedge/2} {vdd*selected} {tfree+0.34*period-seldelay+tedge/2} 0
+ {tfree+15.625*period-seldelay-tedge/2} 0 {tfree+15.625*period-seldelay+tedge/2} {vdd*selected}
+ {tfree+16.34*period-seldelay-tedge/2} {vdd*selected} {tfree+16.34*period-seldelay+tedge/2} 0)
rsel sel_source sel_gate 1k
npsel1 sel_mid sel_gate vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
nnsel1 sel_mid sel_gate 0 0 nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
npsel2 sel sel_mid vdd vdd pmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
nnsel2 sel sel_mid 0 0 nmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07

xdut vdd_bbpd 0 p0 nat sel inj_early bc_bbpd

* loads: stage 3 on p1 and n1, the select generator's gates on p0, n0, nat and refp, the divider's
* clock on n0, the trim line on ref_pd, and flops of the control logic on ref_clk and inj_early
npl_p1 l_p1 p1 vdd vdd pmos_lvt nfin=20 l=20n asej=1.836e-14 adej=1.836e-14 psej=6.08e-07 pdej=6.08e-07
nnl_p1 l_p1 p1 0 0 nmos_lvt nfin=20 l=20n asej=1.836e-14 adej=1.836e-14 psej=6.08e-07 pdej=6.08e-07
npl_n1 l_n1 n1 vdd vdd pmos_lvt nfin=20 l=20n asej=1.836e-14 adej=1.836e-14 psej=6.08e-07 pdej=6.08e-07
nnl_n1 l_n1 n1 0 0 nmos_lvt nfin=20 l=20n asej=1.836e-14 adej=1.836e-14 psej=6.08e-07 pdej=6.08e-07
npl_p0 l_p0 p0 vdd vdd pmos_lvt nfin=10 l=20n asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
nnl_p0 l_p0 p0 0 0 nmos_lvt nfin=10 l=20n asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
npl_nat l_nat nat vdd vdd pmos_lvt nfin=10 l=20n asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
nnl_nat l_nat nat 0 0 nmos_lvt nfin=10 l=20n asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
npl_n0 l_n0 n0 vdd vdd pmos_lvt nfin=10 l=20n asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
nnl_n0 l_n0 n0 0 0 nmos_lvt nfin=10 l=20n asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
npl_refp l_refp refp vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
nnl_refp l_refp refp 0 0 nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
npl_pd l_pd ref_pd vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
nnl_pd l_pd ref_pd 0 0 nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
npl_clk l_clk ref_clk vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
nnl_clk l_clk ref_clk 0 0 nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
npl_early l_early inj_early vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
nnl_early l_early inj_early 0 0 nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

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
cw_p2_gate p2_gate 0 {cwire}
cw_n2_gate n2_gate 0 {cwire}
cw_p2 p2 0 {cwire}
cw_n2 n2 0 {cwire}
cw_p3 p3 0 {cwire}
cw_n3 n3 0 {cwire}
cw_p0 p0 0 {cwire}
cw_n0 n0 0 {cwire}
cw_nat nat 0 {cwire}
cw_p1 p1 0 {cwire}
cw_n1 n1 0 {cwire}
cw_ref_source ref_source 0 {cwire}
cw_ref_in ref_in 0 {cwire}
cw_refp refp 0 {cwire}
cw_refn refn 0 {cwire}
cw_ref_pd ref_pd 0 {cwire}
cw_ref_clk ref_clk 0 {cwire}
cw_sel_source sel_source 0 {cwire}
cw_sel_gate sel_gate 0 {cwire}
cw_sel_mid sel_mid 0 {cwire}
cw_sel sel 0 {cwire}
cw_inj_early inj_early 0 {cwire}
cw_l_p1 l_p1 0 {cwire}
cw_l_n1 l_n1 0 {cwire}
cw_l_p0 l_p0 0 {cwire}
cw_l_nat l_nat 0 {cwire}
cw_l_n0 l_n0 0 {cwire}
cw_l_refp l_refp 0 {cwire}
cw_l_pd l_pd 0 {cwire}
cw_l_clk l_clk 0 {cwire}
cw_l_early l_early 0 {cwire}

* the mutex holds its decision in a latch pair whose operating point is otherwise metastable
.nodeset v(xdut.held_p0)=0 v(xdut.held_nat)={vdd} v(xdut.slave)={vdd}
* 10 GOhm shunts give the stack nodes between two off devices an operating point at -40 C
.option method=trap rshunt=1e10

* The measured injection follows 2 ns of refp high and 2 ns low, as in the loop, because the
* nat replica's disabled reference branch keeps charge from refp's last edges. Each offset is read
* at the mux output against the free p0 edge of cycle 16 plus two periods.
.control
let runs = 14
let count = 0
let lo_target = -8p
let hi_target = 8p
let lo_offset = 0
let hi_offset = 0
let lo_skew = 0
let hi_skew = 0
let lo_nat = 0
let hi_nat = 0
let trial = 0
let offset = 0
let resolve_ok = 1
let settle = 0
* first guess of the lead from ref_in to the mux output, shorter than the lead at every corner
* (52.8 ps at ff and -40 C, the shortest), so that the first run's warm-up edge lands late by more
* than its 8 ps and never inside the detector's remainder; that run then measures the lead
let lead_fix = 45p
let natural_phase = 0
let nat_free = 0
let power = 0
let half = 0
let tenth = 0
let upper = 0
let stop = 0
let after_free = 0
let after_inject = 0
let read_time = 0
let before_read = 0
let power_from = 0
let power_to = 0
let offset_ps = 0
let level_mv = 0

* natural phase
tran 1.25p 800p 0 1.25p
let half = v(vdd)[0] / 2
let tenth = half / 5
let upper = 1.8 * half
set threshold = $&half
meas tran free_edge when v(p0)=$threshold rise=1 from=440p
let natural_phase = free_edge
alterparam tfree = $&natural_phase
alterparam selected = 1
alterparam referenced = 1

* lead from ref_in to the injected edge, then the two ends and the bisection
let stop = natural_phase + 16.7 * 250p
let after_free = natural_phase + 13.7 * 250p
let after_inject = natural_phase + 15.7 * 250p
let read_time = natural_phase + 16.6 * 250p
let before_read = natural_phase + 15.5 * 250p
let power_from = natural_phase - 0.375 * 250p
let power_to = natural_phase + 15.625 * 250p
while count < runs + 1
  if count eq 0
    let trial = 0
  end
  if count eq 1
    let trial = lo_target
  end
  if count eq 2
    let trial = hi_target
  end
  if count > 2
    let trial = (lo_target + hi_target) / 2
  end
  alterparam target = $&trial
  alterparam lead = $&lead_fix
  reset
  tran 1.25p $&stop 0 1.25p
  meas tran free_p0 when v(p0)=$threshold rise=1 from=$&after_free
  meas tran free_nat when v(nat)=$threshold rise=1 from=$&after_free
  meas tran inject_edge when v(p0)=$threshold rise=1 from=$&after_inject
  meas tran natural_edge when v(nat)=$threshold rise=1 from=$&after_inject
  meas tran reference_edge when v(refp)=$threshold rise=1 from=$&after_inject
  meas tran warm_level find v(inj_early) at=$&before_read
  meas tran early_level find v(inj_early) at=$&read_time
  let offset = free_p0 + 2 * 250p - inject_edge
  if warm_level > tenth
    let resolve_ok = 0
  end
  if early_level > tenth
    if early_level < 2 * half - tenth
      let resolve_ok = 0
    end
  end
  let offset_ps = offset / 1p
  let level_mv = early_level * 1000
  echo "run $&count: target $&trial s, offset at the mux output $&offset_ps ps, inj_early $&level_mv mV"
  if count eq 0
    let lead_fix = lead_fix - offset
    let nat_free = free_nat - free_p0
    meas tran bbpd_current avg i(vbbpd) from=$&power_from to=$&power_to
    let power = -bbpd_current * 2 * half
  end
  if count eq 1
    if early_level > half
      let resolve_ok = 0
    end
    let lo_offset = offset
    let lo_skew = natural_edge - inject_edge
    let lo_nat = natural_edge - free_p0 - 2 * 250p
  end
  if count eq 2
    if early_level < half
      let resolve_ok = 0
    end
    let hi_offset = offset
    let hi_skew = natural_edge - inject_edge
    let hi_nat = natural_edge - free_p0 - 2 * 250p
    meas tran early_settled when v(inj_early)=$&upper rise=1 from=$&after_inject
    let settle = early_settled - reference_edge
  end
  if count > 2
    if early_level > half
      let hi_target = trial
      let hi_offset = offset
      let hi_skew = natural_edge - inject_edge
      let hi_nat = natural_edge - free_p0 - 2 * 250p
    else
      let lo_target = trial
      let lo_offset = offset
      let lo_skew = natural_edge - inject_edge
      let lo_nat = natural_edge - free_p0 - 2 * 250p
    end
  end
  let count = count + 1
end

let remainder = (lo_offset + hi_offset) / 2
let bbpd_remainder_ps = abs(remainder) / 1p
let bbpd_remainder_signed_ps = remainder / 1p
let bbpd_resolution_ps = (hi_offset - lo_offset) / 1p
let bbpd_offset_ps = (lo_skew + hi_skew) / 2 / 1p
let nat_injected_ps = (lo_nat + hi_nat) / 2 / 1p
let nat_free_ps = nat_free / 1p
let bbpd_settle_ps = settle / 1p
let bbpd_power_uw = power * 1e6
let bbpd_resolve_ok = resolve_ok
print bbpd_remainder_ps
print bbpd_remainder_signed_ps
print bbpd_resolution_ps
print bbpd_offset_ps
print nat_injected_ps
print nat_free_ps
print bbpd_settle_ps
print bbpd_power_uw
print bbpd_resolve_ok
.endc
.end
