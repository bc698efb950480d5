bc_trim_dly: delay of the rising reference edge over the trim codes, on ibias from bc_bias

* The trim edges run at 1 GHz so that the 66 codes fit in one short run, while bc_bias takes its
* switched-capacitor clock from a 250 MHz reference of its own through a second buffer. The first edges
* wait 150 ns for the bias to settle from the supply ramp.
.param period=1n first=2n settle=150 max_step=2p
.csparam period={period}
.csparam first={first}
.csparam settle={settle}
.csparam max_step={max_step}
.csparam supply={vdd}

vdd vdd 0 pwl(0 0 0.5n {vdd})

* reference through the buffer, as in the loop
vref ref_s 0 pulse(0 {vdd} {first-20p} 40p 40p {period/2-40p} {period})
rref ref_s ref_in 1k
xref vdd 0 ref_in refp refn ref_pd ref_clk_trim bc_refbuf

* bias on the 250 MHz reference, with the pump on icp and the line on ibias
vclk clk_s 0 pulse(0 {vdd} {first-20p} 40p 40p {2n-40p} 4n)
rclk clk_s clk_in 1k
xclk vdd 0 clk_in clkp clkn clk_pd ref_clk bc_refbuf
xbias vdd 0 ref_clk icp ibias_bias vmid bc_bias
vibias_meter ibias ibias_bias 0
xcp vdd 0 up upb dn dnb icp cp_en cp_out bc_cp
rcp_en cp_en 0 1k

* trim code counts up by one each reference cycle after the settling cycles, so code k meets edge
* settle + k, and codes 0 and 1 come again at edges 64 and 65; each bit changes a quarter period
* before the edge, while the reference is low
.param code_start={first+settle*period-period/4}
vtrim0 trim_src0 0 pulse(0 {vdd} {code_start+1*period} 20p 20p {1*period-20p} {2*period})
vtrim1 trim_src1 0 pulse(0 {vdd} {code_start+2*period} 20p 20p {2*period-20p} {4*period})
vtrim2 trim_src2 0 pulse(0 {vdd} {code_start+4*period} 20p 20p {4*period-20p} {8*period})
vtrim3 trim_src3 0 pulse(0 {vdd} {code_start+8*period} 20p 20p {8*period-20p} {16*period})
vtrim4 trim_src4 0 pulse(0 {vdd} {code_start+16*period} 20p 20p {16*period-20p} {32*period})
vtrim5 trim_src5 0 pulse(0 {vdd} {code_start+32*period} 20p 20p {32*period-20p} {64*period})
rtrim0 trim_src0 trim0 1k
rtrim1 trim_src1 trim1 1k
rtrim2 trim_src2 trim2 1k
rtrim3 trim_src3 trim3 1k
rtrim4 trim_src4 trim4 1k
rtrim5 trim_src5 trim5 1k

xdut vdd 0 ref_pd ibias trim0 trim1 trim2 trim3 trim4 trim5 ref_pdd bc_trim_dly

* the PFD with fbg low, so up rises at the first edge and each later edge clocks a set flop
xpfd vdd 0 ref_pdd fbg pfd_rst up upb dn dnb err_up err_dn bc_pfd
rfbg fbg 0 1k
rpfd_rst pfd_rst 0 1k

cw_ref_in ref_in 0 {cwire}
cw_refp refp 0 {cwire}
cw_refn refn 0 {cwire}
cw_ref_pd ref_pd 0 {cwire}
cw_ref_clk ref_clk 0 {cwire}
cw_ref_clk_trim ref_clk_trim 0 {cwire}
cw_clk_in clk_in 0 {cwire}
cw_clkp clkp 0 {cwire}
cw_clkn clkn 0 {cwire}
cw_clk_pd clk_pd 0 {cwire}
cw_icp icp 0 {cwire}
cw_ibias ibias 0 {cwire}
cw_ibias_bias ibias_bias 0 {cwire}
cw_vmid vmid 0 {cwire}
cw_cp_en cp_en 0 {cwire}
cw_cp_out cp_out 0 {cwire}
cw_ref_pdd ref_pdd 0 {cwire}
cw_fbg fbg 0 {cwire}
cw_pfd_rst pfd_rst 0 {cwire}
cw_up up 0 {cwire}
cw_upb upb 0 {cwire}
cw_dn dn 0 {cwire}
cw_dnb dnb 0 {cwire}
cw_err_up err_up 0 {cwire}
cw_err_dn err_dn 0 {cwire}
cw_trim0 trim0 0 {cwire}
cw_trim1 trim1 0 {cwire}
cw_trim2 trim2 0 {cwire}
cw_trim3 trim3 0 {cwire}
cw_trim4 trim4 0 {cwire}
cw_trim5 trim5 0 {cwire}

* The kit's devices find no operating point with the bias in reset, so the run starts from the supply
* ramp, and the shunt keeps nodes between two off devices defined.
.options method=trap rshunt=1e10

.control
set num_threads=1
set noaskquit
let tran_step = max_step
let run_end = first + (settle + 65)*period + 0.3*period
tran $&tran_step $&run_end 0 $&tran_step uic

let codes = 66
let vhalf = supply/2
let vlow = 0.2*supply
let vhigh = 0.8*supply
let delays = vector(codes)
let paths = vector(codes)
let edges = vector(codes)
let failed = 0

* each measure is preset, because a failed meas keeps the value of the one before
let index = 0
while index < codes
  let start = first + (settle + index - 0.25)*period
  let delay_s = -1
  let path_s = -1
  let edge_s = -1
  meas tran delay_s trig v(ref_pd) val=$&vhalf td=$&start rise=1 targ v(ref_pdd) val=$&vhalf td=$&start rise=1
  meas tran path_s trig v(ref_in) val=$&vhalf td=$&start rise=1 targ v(ref_pdd) val=$&vhalf td=$&start rise=1
  meas tran edge_s trig v(ref_pdd) val=$&vlow td=$&start rise=1 targ v(ref_pdd) val=$&vhigh td=$&start rise=1
  if delay_s <= 0 | path_s <= 0 | edge_s <= 0 | delay_s > 0.5*period
    let failed = failed + 1
  end
  let delays[index] = delay_s
  let paths[index] = path_s
  let edges[index] = edge_s
  let index = index + 1
end
if failed > 0
  echo "Error: $&failed of 66 trim edges not measured"
end

let before_codes = first + (settle - 0.5)*period
let at_end = run_end - 0.1*period
let ibias_start_a = -1
let ibias_end_a = -1
meas tran ibias_start_a find i(vibias_meter) at=$&before_codes
meas tran ibias_end_a find i(vibias_meter) at=$&at_end
if ibias_start_a <= 0 | ibias_end_a <= 0
  echo "Error: ibias not measured"
end

let steps = delays[1,63] - delays[0,62]
let trim_mid_ps = delays[32]*1e12
let trim_path_mid_ps = paths[32]*1e12
let trim_range_ps = (delays[63] - delays[0])*1e12
let trim_lsb_ps = trim_range_ps/63
let trim_lo_ps = (delays[0] - delays[32])*1e12
let trim_hi_ps = (delays[63] - delays[32])*1e12
let trim_step_min_ps = vecmin(steps)*1e12
let trim_step_max_ps = vecmax(steps)*1e12
let trim_repeat_ps = abs(delays[64] - delays[0])*1e12
if abs(delays[65] - delays[1])*1e12 > trim_repeat_ps
  let trim_repeat_ps = abs(delays[65] - delays[1])*1e12
end
let trim_edge_ps = vecmax(edges)*1e12
let trim_ibias_ua = ibias_start_a*1e6
let trim_ibias_drift_pct = abs(ibias_end_a/ibias_start_a - 1)*100
let trim_max_step_ps = max_step*1e12
print trim_mid_ps trim_path_mid_ps trim_lsb_ps trim_range_ps trim_lo_ps trim_hi_ps
print trim_step_min_ps trim_step_max_ps trim_repeat_ps trim_edge_ps trim_ibias_ua trim_ibias_drift_pct trim_max_step_ps
.endc

.end
