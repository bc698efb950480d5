bc_trim_dly: delay of the rising reference edge over the trim codes

vdd vdd 0 {vdd}

.param code=32 ramp=15p
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}

* 250 MHz reference through a kit inverter, so the source falls where ref_pd rises
vref ref_src 0 pulse({vdd} 0 {0.2n-ramp/2} {ramp} {ramp} {2n-ramp} 4n)
xref_drive 0 vdd ref_src ref_pd INVx2_ASAP7_75t_L

* trim code from the control flops
vtrim0 trim_src0 0 {vdd*(1-bit0)}
vtrim1 trim_src1 0 {vdd*(1-bit1)}
vtrim2 trim_src2 0 {vdd*(1-bit2)}
vtrim3 trim_src3 0 {vdd*(1-bit3)}
vtrim4 trim_src4 0 {vdd*(1-bit4)}
vtrim5 trim_src5 0 {vdd*(1-bit5)}
xtrim_drive0 0 vdd trim_src0 trim0 INVx1_ASAP7_75t_L
xtrim_drive1 0 vdd trim_src1 trim1 INVx1_ASAP7_75t_L
xtrim_drive2 0 vdd trim_src2 trim2 INVx1_ASAP7_75t_L
xtrim_drive3 0 vdd trim_src3 trim3 INVx1_ASAP7_75t_L
xtrim_drive4 0 vdd trim_src4 trim4 INVx1_ASAP7_75t_L
xtrim_drive5 0 vdd trim_src5 trim5 INVx1_ASAP7_75t_L

xdut vdd 0 ref_pd trim0 trim1 trim2 trim3 trim4 trim5 ref_pdd bc_trim_dly

* the pfd's up flop and its replica clocked by ref_pdd
xpfd_flop 0 vdd ref_pdd vdd vdd vdd pfd_q DFFASRHQNx1_ASAP7_75t_L
xpfd_replica 0 vdd ref_pdd vdd vdd vdd replica_q DFFASRHQNx1_ASAP7_75t_L

cw_ref_src ref_src 0 {cwire}
cw_ref_pd ref_pd 0 {cwire}
cw_ref_pdd ref_pdd 0 {cwire}
cw_pfd_q pfd_q 0 {cwire}
cw_replica_q replica_q 0 {cwire}
cw_trim_src0 trim_src0 0 {cwire}
cw_trim_src1 trim_src1 0 {cwire}
cw_trim_src2 trim_src2 0 {cwire}
cw_trim_src3 trim_src3 0 {cwire}
cw_trim_src4 trim_src4 0 {cwire}
cw_trim_src5 trim_src5 0 {cwire}
cw_trim0 trim0 0 {cwire}
cw_trim1 trim1 0 {cwire}
cw_trim2 trim2 0 {cwire}
cw_trim3 trim3 0 {cwire}
cw_trim4 trim4 0 {cwire}
cw_trim5 trim5 0 {cwire}

* The kit's flops find no operating point at -40 C without a shunt on every node. At 10 GOhm it
* draws under 0.1 nA and moves an edge by less than 0.3 ps at tt.
.options method=trap noinit rshunt=1e10

.control
set noaskquit
let delays = vector(64)
let cycle_error = vector(2)
let edges = vector(2)

* The first edge stands for every cycle: the operating point has every plate discharged, as a low half
* cycle leaves it. Codes 0 and 63 check this on the edge one cycle later.
let index = 0
while index < 64
  alterparam code = $&index
  reset
  tran 0.2p 0.6n 0 1p
  meas tran vsupply find v(vdd) at=0.1n
  let vhalf = vsupply/2
  meas tran delay_s trig v(ref_pd) val=$&vhalf rise=1 targ v(ref_pdd) val=$&vhalf rise=1
  let delays[$&index] = delay_s
  let index = index + 1
end

let index = 0
while index < 2
  let code_value = index*63
  alterparam code = $&code_value
  reset
  tran 0.2p 4.6n 0 1p
  meas tran vsupply find v(vdd) at=0.1n
  let vhalf = vsupply/2
  let vlow = 0.2*vsupply
  let vhigh = 0.8*vsupply
  meas tran first_s trig v(ref_pd) val=$&vhalf rise=1 targ v(ref_pdd) val=$&vhalf rise=1
  meas tran second_s trig v(ref_pd) val=$&vhalf rise=2 targ v(ref_pdd) val=$&vhalf rise=2
  let cycle_error[$&index] = abs(second_s - first_s)
  meas tran edge_s trig v(ref_pdd) val=$&vlow rise=2 targ v(ref_pdd) val=$&vhigh rise=2
  let edges[$&index] = edge_s
  let index = index + 1
end

let steps = delays[1,63] - delays[0,62]
let trim_mid_ps = delays[32]*1e12
let trim_range_ps = (delays[63] - delays[0])*1e12
let trim_lsb_ps = trim_range_ps/63
let trim_lo_ps = (delays[0] - delays[32])*1e12
let trim_hi_ps = (delays[63] - delays[32])*1e12
let trim_step_min_ps = vecmin(steps)*1e12
let trim_step_max_ps = vecmax(steps)*1e12
let trim_cycle_error_ps = vecmax(cycle_error)*1e12
let trim_edge_ps = vecmax(edges)*1e12
print trim_mid_ps trim_lsb_ps trim_range_ps trim_lo_ps trim_hi_ps trim_step_min_ps trim_step_max_ps trim_cycle_error_ps trim_edge_ps
.endc

.end
