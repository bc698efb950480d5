selgen: select window, reference gating, launch after hold and the feedback gate at 4 GHz
.param period=250p tedge=17p tfirst=100p tinject=2.1n tdivider=50p refp_lead=30p hold_after=150p
.param nat_late_offset={0.375*period}

* supplies
vdd vdd 0 {vdd}

* ring phases: a pulse and a kit inverter each, p0 rises at tfirst + k period
vp0 p0_source 0 pulse({vdd} 0 {tfirst} {tedge} {tedge} {period/2-tedge} {period})
vn1 n1_source 0 pulse({vdd} 0 {tfirst+period/8} {tedge} {tedge} {period/2-tedge} {period})
vp2 p2_source 0 pulse({vdd} 0 {tfirst+2*period/8} {tedge} {tedge} {period/2-tedge} {period})
vn3 n3_source 0 pulse({vdd} 0 {tfirst+3*period/8} {tedge} {tedge} {period/2-tedge} {period})
vn0 n0_source 0 pulse({vdd} 0 {tfirst+4*period/8} {tedge} {tedge} {period/2-tedge} {period})
vp1 p1_source 0 pulse({vdd} 0 {tfirst+5*period/8} {tedge} {tedge} {period/2-tedge} {period})
vn2 n2_source 0 pulse({vdd} 0 {tfirst+6*period/8} {tedge} {tedge} {period/2-tedge} {period})
vp3 p3_source 0 pulse({vdd} 0 {tfirst+7*period/8} {tedge} {tedge} {period/2-tedge} {period})
xp0 0 vdd p0_source p0 INVx2_ASAP7_75t_L
xn1 0 vdd n1_source n1 INVx2_ASAP7_75t_L
xp2 0 vdd p2_source p2 INVx2_ASAP7_75t_L
xn3 0 vdd n3_source n3 INVx2_ASAP7_75t_L
xn0 0 vdd n0_source n0 INVx2_ASAP7_75t_L
xp1 0 vdd p1_source p1 INVx2_ASAP7_75t_L
xn2 0 vdd n2_source n2 INVx2_ASAP7_75t_L
xp3 0 vdd p3_source p3 INVx2_ASAP7_75t_L

* tc as the divider gives it: high for one cycle from tdivider after the rising n0 edge 1.5 cycles
* ahead of each injected edge, which comes every 16 cycles
vtc tc_source 0 pulse({vdd} 0 {tinject-1.5*period+tdivider} {tedge} {tedge} {period-tedge} 4n)
xtc 0 vdd tc_source tc INVx1_ASAP7_75t_L

* natural edges: in step with p0 for the launch, 10 ps before the window closes for the other
vnat nat_source 0 pulse({vdd} 0 {tfirst} {tedge} {tedge} {period/2-tedge} {period})
xnat 0 vdd nat_source nat INVx2_ASAP7_75t_L
vnat_late nat_late_source 0 pulse({vdd} 0 {tfirst+nat_late_offset} {tedge} {tedge} {period/2-tedge} {period})
xnat_late 0 vdd nat_late_source nat_late INVx2_ASAP7_75t_L

* reference: one early pulse clears the hold flops, then 250 MHz rising refp_lead ahead of the injected edges
vrefp refp_source 0 pwl(0 {vdd} 300p {vdd} {300p+tedge} 0 800p 0 {800p+tedge} {vdd}
+ {tinject-refp_lead} {vdd} {tinject-refp_lead+tedge} 0 {tinject-refp_lead+2n} 0 {tinject-refp_lead+2n+tedge} {vdd}
+ {tinject-refp_lead+4n} {vdd} {tinject-refp_lead+4n+tedge} 0 {tinject-refp_lead+6n} 0 {tinject-refp_lead+6n+tedge} {vdd}
+ {tinject-refp_lead+8n} {vdd} {tinject-refp_lead+8n+tedge} 0 {tinject-refp_lead+10n} 0 {tinject-refp_lead+10n+tedge} {vdd}
+ {tinject-refp_lead+12n} {vdd} {tinject-refp_lead+12n+tedge} 0)
xrefp 0 vdd refp_source refp INVx2_ASAP7_75t_L

* a reference whose falling edge sits inside the window at -T/4, 0 and +T/4 in the second to fourth cycles
vwalk walk_source 0 pwl(0 {vdd} 300p {vdd} {300p+tedge} 0 800p 0 {800p+tedge} {vdd}
+ {tinject-refp_lead} {vdd} {tinject-refp_lead+tedge} 0 {tinject-refp_lead+2n} 0 {tinject-refp_lead+2n+tedge} {vdd}
+ {tinject+3n} {vdd} {tinject+3n+tedge} 0 {tinject+4n-period/4} 0 {tinject+4n-period/4+tedge} {vdd}
+ {tinject+7n} {vdd} {tinject+7n+tedge} 0 {tinject+8n} 0 {tinject+8n+tedge} {vdd}
+ {tinject+11n} {vdd} {tinject+11n+tedge} 0 {tinject+12n+period/4} 0 {tinject+12n+period/4+tedge} {vdd})
xwalk 0 vdd walk_source refp_walk INVx2_ASAP7_75t_L

* mode inputs from the control logic through 5 kOhm: hold falls just after a rising refp edge
vinj inj_source 0 {vdd}
rinj inj_source inj_en 5k
vidle idle_source 0 0
ridle idle_source idle 5k
vhold hold_source 0 pwl(0 {vdd} {tinject-refp_lead+hold_after} {vdd} {tinject-refp_lead+hold_after+20p} 0)
rhold hold_source hold 5k

* select generators: injecting with the walking reference and the late natural edge, and a launch
* after hold with inj_en low
xinject vdd 0 tc p0 p1 p2 p3 n0 n1 n2 n3 nat_late refp_walk inj_en idle sel_inject fbg_inject bc_selgen
xlaunch vdd 0 tc p0 p1 p2 p3 n0 n1 n2 n3 nat refp idle hold sel_launch fbg_launch bc_selgen

* loads: the mux's select inverter (8 + 8 fins) on sel, a gate as large as a kit flop's clock on fbg
.subckt select_load vdd sel
Nload_p sel_b sel vdd vdd pmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nload_n sel_b sel 0 0 nmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
cload sel_b 0 {2f*cscale}
cw_sel_b sel_b 0 {cwire}
.ends select_load
xload_inject vdd sel_inject select_load
xload_launch vdd sel_launch select_load
xpfd_inject 0 vdd fbg_inject pfd_inject INVx1_ASAP7_75t_L
xpfd_launch 0 vdd fbg_launch pfd_launch INVx1_ASAP7_75t_L

* wire load on every net of the deck
cw_p0_source p0_source 0 {cwire}
cw_n1_source n1_source 0 {cwire}
cw_p2_source p2_source 0 {cwire}
cw_n3_source n3_source 0 {cwire}
cw_n0_source n0_source 0 {cwire}
cw_p1_source p1_source 0 {cwire}
cw_n2_source n2_source 0 {cwire}
cw_p3_source p3_source 0 {cwire}
cw_p0 p0 0 {cwire}
cw_p1 p1 0 {cwire}
cw_p2 p2 0 {cwire}
cw_p3 p3 0 {cwire}
cw_n0 n0 0 {cwire}
cw_n1 n1 0 {cwire}
cw_n2 n2 0 {cwire}
cw_n3 n3 0 {cwire}
cw_tc_source tc_source 0 {cwire}
cw_tc tc 0 {cwire}
cw_nat_source nat_source 0 {cwire}
cw_nat nat 0 {cwire}
cw_nat_late_source nat_late_source 0 {cwire}
cw_nat_late nat_late 0 {cwire}
cw_refp_source refp_source 0 {cwire}
cw_refp refp 0 {cwire}
cw_walk_source walk_source 0 {cwire}
cw_refp_walk refp_walk 0 {cwire}
cw_inj_source inj_source 0 {cwire}
cw_inj_en inj_en 0 {cwire}
cw_idle_source idle_source 0 {cwire}
cw_idle idle 0 {cwire}
cw_hold_source hold_source 0 {cwire}
cw_hold hold 0 {cwire}
cw_sel_inject sel_inject 0 {cwire}
cw_sel_launch sel_launch 0 {cwire}
cw_fbg_inject fbg_inject 0 {cwire}
cw_fbg_launch fbg_launch 0 {cwire}
cw_pfd_inject pfd_inject 0 {cwire}
cw_pfd_launch pfd_launch 0 {cwire}

* 1 GOhm shunts let the kit flops find an operating point at -40 C, and abstol of 10 pA cuts the
* Newton iterations fourfold with the same edges
.option method=trap abstol=1e-11 klu rshunt=1e9

.control
* first pass: the window of the first injection, to place the late natural edge
tran 0.5p 2.6n 0 1.25p
let half = v(vdd)[0] / 2
set threshold = $&half
meas tran first_edge when v(p0)=$threshold rise=1 from=2n
meas tran first_close when v(sel_inject)=$threshold fall=1 from=2n
meas tran first_nat when v(nat)=$threshold rise=1 from=2n
let late = first_close - first_nat - 10p
alterparam nat_late_offset = $&late
reset

* second pass: four reference cycles
tran 0.5p 14.6n 0 1.25p
let half = v(vdd)[0] / 2

* window of the first injection, the reference low throughout
meas tran inject_edge when v(p0)=$threshold rise=1 from=2n
meas tran open_edge when v(sel_inject)=$threshold rise=1 from=1.5n
meas tran close_edge when v(sel_inject)=$threshold fall=1 from=2n
let win_open_t = (open_edge - inject_edge) / 250p
let win_close_t = (close_edge - inject_edge) / 250p
let win_half_min_t = abs(win_open_t)
if abs(win_close_t) < win_half_min_t
  let win_half_min_t = abs(win_close_t)
end

* walking reference: sel high at a falling refp edge counts as a passed pulse
let falling_pass = 0
let index = 2
while index <= 4
  meas tran walk_sel find v(sel_inject) when v(refp_walk)=$threshold fall=$&index from=1n
  if walk_sel > half
    let falling_pass = falling_pass + 1
  end
  let index = index + 1
end
meas tran walk_low_max max v(sel_inject) from=2.6n to=5.9n

* late natural edge 10 ps before the window closes, in each of the four cycles
meas tran late_nat when v(nat_late)=$threshold rise=1 from=2n
let nat_before_close_ps = (close_edge - late_nat) / 1p
let fbg_min_pulse_ps = 1
let index = 1
while index <= 4
  let start = 2n + 4n * (index - 1)
  meas tran late_rise when v(fbg_inject)=$threshold rise=1 from=$&start
  meas tran late_fall when v(fbg_inject)=$threshold fall=1 from=$&start
  let width = (late_fall - late_rise) / 1p
  if index eq 1
    let fbg_min_pulse_ps = width
  end
  if width < fbg_min_pulse_ps
    let fbg_min_pulse_ps = width
  end
  let index = index + 1
end

* feedback gate: one rising edge a reference cycle, injecting and with inj_en low after the launch
let points = length(time)
let high_inject = (v(fbg_inject) gt half) * (time gt 1.8n)
let rise_inject = (high_inject[1,points-1] - high_inject[0,points-2]) gt 0
let fbg_per_cycle = mean(rise_inject) * length(rise_inject) / 4
let high_launch = (v(fbg_launch) gt half) * (time gt 6.6n)
let rise_launch = (high_launch[1,points-1] - high_launch[0,points-2]) gt 0
let fbg_per_cycle_idle = mean(rise_launch) * length(rise_launch) / 2

* launch after hold: sel high through the launch edge, low with p3 3T/8 later, then idle
meas tran launch_edge when v(p0)=$threshold rise=1 from=6n
meas tran launch_sel find v(sel_launch) when v(p0)=$threshold rise=1 from=6n
meas tran launch_fall when v(sel_launch)=$threshold fall=1 from=5.5n
meas tran launch_idle_max max v(sel_launch) from=6.6n to=14.6n
let launch_close_t = (launch_fall - launch_edge) / 250p
let hold_launch_ok = 0
if launch_sel > half
  if launch_close_t > 0.3
    if launch_close_t < 0.5
      if launch_idle_max < half
        let hold_launch_ok = 1
      end
    end
  end
end

print win_open_t
print win_close_t
print win_half_min_t
print falling_pass
print fbg_min_pulse_ps
print nat_before_close_ps
print hold_launch_ok
print launch_close_t
print fbg_per_cycle
print fbg_per_cycle_idle
.endc
.end
