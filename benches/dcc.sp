bc_dcc: spine duty correction, settling and enable gate at 4.0 and 3.0 GHz

vdd vdd 0 {vdd}
vdcc vdcc 0 {vdd}

* ring phase: one clock per input duty, each running only around its own phase
* the inverter after the mux turns a 60 % source into a 40 % input
.param p4=250p p3={1n/3}
vin40_4g0 src_in40_4g0 0 pulse(0 {vdd} 0 15p 15p {0.6*p4-15p} {p4} 78)
vin60_4g0 src_in60_4g0 0 pulse(0 {vdd} 19n 15p 15p {0.4*p4-15p} {p4} 58)
vin50_4g0 src_in50_4g0 0 pulse(0 {vdd} 33n 15p 15p {0.5*p4-15p} {p4} 82)
vin40_3g0 src_in40_3g0 0 pulse(0 {vdd} 53n 15p 15p {0.6*p3-15p} {p3} 44)
vin60_3g0 src_in60_3g0 0 pulse(0 {vdd} 67n 15p 15p {0.4*p3-15p} {p3})

* selects switch while every running clock is low
vsel_a sel_a 0 pwl(0 {vdd} 19.225n {vdd} 19.245n 0)
vsel_b sel_b 0 pwl(0 0 19.225n 0 19.245n {vdd} 33.225n {vdd} 33.245n 0)
vsel_c sel_c 0 pwl(0 0 33.225n 0 33.245n {vdd} 53.225n {vdd} 53.245n 0)
vsel_d sel_d 0 pwl(0 0 53.225n 0 53.245n {vdd} 67.225n {vdd} 67.245n 0)
vsel_e sel_e 0 pwl(0 0 67.225n 0 67.245n {vdd})
xmux4 0 vdd sel_c src_in50_4g0 sel_b src_in60_4g0 src_in40_4g0 sel_a ring4 AO222x2_ASAP7_75t_L
xmux3 0 vdd src_in40_3g0 sel_d sel_e src_in60_3g0 ring3 AO22x1_ASAP7_75t_L
xmux 0 vdd ring3 ring4 ring OR2x2_ASAP7_75t_L
xring 0 vdd ring in INVx2_ASAP7_75t_L

* enable from the control logic, toggled at scattered ring phases
ven en_src 0 pwl(0 0 1.013n 0 1.033n {vdd} 43.387n {vdd} 43.407n 0 45.539n 0 45.559n {vdd}
+ 47.662n {vdd} 47.682n 0 49.871n 0 49.891n {vdd})
xen1 0 vdd en_src en_n INVx1_ASAP7_75t_L
xen2 0 vdd en_n clk_en INVx1_ASAP7_75t_L

xdut vdcc 0 in clk_en fb out bc_dcc
xspine vdd 0 out fb bc_spine
cload fb 0 100f

cw_src_in40_4g0 src_in40_4g0 0 {cwire}
cw_src_in60_4g0 src_in60_4g0 0 {cwire}
cw_src_in50_4g0 src_in50_4g0 0 {cwire}
cw_src_in40_3g0 src_in40_3g0 0 {cwire}
cw_src_in60_3g0 src_in60_3g0 0 {cwire}
cw_sel_a sel_a 0 {cwire}
cw_sel_b sel_b 0 {cwire}
cw_sel_c sel_c 0 {cwire}
cw_sel_d sel_d 0 {cwire}
cw_sel_e sel_e 0 {cwire}
cw_ring4 ring4 0 {cwire}
cw_ring3 ring3 0 {cwire}
cw_ring ring 0 {cwire}
cw_in in 0 {cwire}
cw_en_src en_src 0 {cwire}
cw_en_n en_n 0 {cwire}
cw_clk_en clk_en 0 {cwire}
cw_out out 0 {cwire}
cw_fb fb 0 {cwire}

* the kit cells have no operating point at ff, -40 C, so every corner starts from power-up;
* vc starts at the mid-range level that its bleeder sets while clk_en is low
.options method=trap
.ic v(xdut.vc)=0.33

* every cycle of fb is measured and assigned to the phase in which it began:
* 40, 60 and 50 % in at 4 GHz, the gate test at 50 %, then 40 and 60 % in at 3 GHz
.control
tran 1p 81.5n 0 2p uic
compose starts values 1.023e-9 19.235e-9 33.235e-9 43.387e-9 53.235e-9 67.235e-9
compose ends values 19.225e-9 33.225e-9 43.387e-9 53.225e-9 67.225e-9 81e-9
let phases = length(starts)
let last_bad = starts
let sums = vector(phases) * 0
let counts = vector(phases) * 0
let hold_sum = 0
let hold_count = 0
let step_large = 0
let step_small = 0
let runts = 0
let cycles = 0
let half = 0.5 * v(vdd)[0]

meas tran edge_rise when v(fb)=$&half rise=1 from=1e-9 > /dev/null
let rise = edge_rise
while rise lt 80.9e-9
  meas tran edge_fall when v(fb)=$&half fall=1 from=$&rise > /dev/null
  meas tran edge_next when v(fb)=$&half rise=1 from=$&edge_fall > /dev/null
  let fall = edge_fall
  let next = edge_next
  if (fall le rise) or (next le fall)
    echo "Error: the spine output stopped toggling after $&rise s"
    break
  end
  let duty = (fall - rise) / (next - rise)
  let error = abs(duty - 0.5)
  let cycles = cycles + 1

  * runts: a high or low time under 40 % of a 4 GHz period during the gate test
  if (rise ge starts[3]) and (rise lt ends[3])
    if (fall - rise lt 0.1e-9) or (next - fall lt 0.1e-9)
      let runts = runts + 1
    end
  end

  * settling, the settled duty at the end of each phase, and the step decay
  let p = 0
  while p lt phases
    if (rise ge starts[p]) and (rise lt ends[p])
      if error gt 0.01
        let last_bad[p] = next
      end
      if (rise ge ends[p] - 1.05e-9) and (next le ends[p] - 0.02e-9)
        let sums[p] = sums[p] + duty
        let counts[p] = counts[p] + 1
      end
    end
    let p = p + 1
  end
  if (rise ge 50.6e-9) and (rise lt 51.6e-9)
    let hold_sum = hold_sum + duty
    let hold_count = hold_count + 1
  end
  if (rise ge starts[1]) and (rise lt ends[1])
    if error gt 0.04
      let step_large = next
    end
    if error gt 0.015
      let step_small = next
    end
  end
  let rise = next
end

meas tran supply avg i(vdcc) from=39e-9 to=43e-9 > /dev/null
let power = -1e6 * supply * v(vdd)[0]

if (counts[0] eq 0) or (counts[1] eq 0) or (counts[2] eq 0) or (counts[4] eq 0) or (counts[5] eq 0) or (hold_count eq 0) or (step_small le step_large)
  echo "Error: the spine output has no settled cycles to measure"
end
let err_4g0_in40 = 100 * (sums[0] / counts[0] - 0.5)
let err_4g0_in60 = 100 * (sums[1] / counts[1] - 0.5)
let err_4g0_in50 = 100 * (sums[2] / counts[2] - 0.5)
let err_3g0_in40 = 100 * (sums[4] / counts[4] - 0.5)
let err_3g0_in60 = 100 * (sums[5] / counts[5] - 0.5)
compose magnitudes values 0 0 0 0 0
let magnitudes[0] = abs(err_4g0_in40)
let magnitudes[1] = abs(err_4g0_in60)
let magnitudes[2] = abs(err_4g0_in50)
let magnitudes[3] = abs(err_3g0_in40)
let magnitudes[4] = abs(err_3g0_in60)
let worst = vecmax(magnitudes)
let waits = 1e9 * (last_bad - starts)
let waits[3] = 0
let settle = vecmax(waits)
let settle_4g0_in40 = waits[0]
let settle_4g0_in60 = waits[1]
let settle_4g0_in50 = waits[2]
let settle_3g0_in40 = waits[4]
let settle_3g0_in60 = waits[5]
let bandwidth = 1e-6 * ln(0.04 / 0.015) / (2 * pi * (step_small - step_large))
let hold_error = 100 * (hold_sum / hold_count - 0.5)
echo "dcc_err_4g0_in40_pct = $&err_4g0_in40"
echo "dcc_err_4g0_in60_pct = $&err_4g0_in60"
echo "dcc_err_4g0_in50_pct = $&err_4g0_in50"
echo "dcc_err_3g0_in40_pct = $&err_3g0_in40"
echo "dcc_err_3g0_in60_pct = $&err_3g0_in60"
echo "dcc_duty_err_pct = $&worst"
echo "dcc_settle_4g0_in40_ns = $&settle_4g0_in40"
echo "dcc_settle_4g0_in60_ns = $&settle_4g0_in60"
echo "dcc_settle_4g0_in50_ns = $&settle_4g0_in50"
echo "dcc_settle_3g0_in40_ns = $&settle_3g0_in40"
echo "dcc_settle_3g0_in60_ns = $&settle_3g0_in60"
echo "dcc_settle_ns = $&settle"
echo "dcc_bw_mhz = $&bandwidth"
echo "dcc_hold_err_pct = $&hold_error"
echo "dcc_power_uw = $&power"
echo "gate_runt = $&runts"
echo "dcc_cycles = $&cycles"
.endc

.end
