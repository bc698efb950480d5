bias bench: switched-capacitor bias into the pump, started from a 0.5 ns and a 10 us supply ramp

vdd vdd 0 pwl(0 0 0.5n {vdd})
vload load 0 pwl(0 0 0.5n {vdd})

* ref_clk swings to the ramping supply, as the reference buffer's output would, through 1 kOhm
vclock clock 0 pulse(0 1 2n 15p 15p 1.985n 4n)
bref_clk ref_clk_s 0 v = v(vdd) * v(clock)
rref_clk ref_clk_s ref_clk 1k
xbias vdd 0 ref_clk icp ibias vmid bc_bias

* pump enabled with up held on and cp_out held at vdd/2 on its own supply, so that vdd carries the
* bias alone; the 0 V sources read the two bias currents
vicp_meter icp_cp icp 0
xcp load 0 load 0 0 load icp_cp load cp_out bc_cp
rhold cp_out hold 10
vhold hold 0 {vdd/2}
vibias_meter ibias_load ibias 0
nload ibias_load ibias_load load load pmos_lvt nfin=8 l=20n

* reads cscale, so that the bench can print icp against the scale of C1
ccscale vdd 0 {1p*cscale}

cw1 ref_clk 0 {cwire}
cw2 icp 0 {cwire}
cw3 icp_cp 0 {cwire}
cw4 ibias 0 {cwire}
cw5 ibias_load 0 {cwire}
cw6 vmid 0 {cwire}
cw7 cp_out 0 {cwire}
cw8 hold 0 {cwire}

.options method=trap
.control
set num_threads=1
let max_step = 5e-12
let slow_step = 20e-12
let c1_scale = @ccscale[capacitance] / 1e-12

* fast ramp
tran $&max_step 200n 0 $&max_step uic
let end_time = time[length(time) - 1]
if end_time < 199.9e-9
  echo "Error: fast ramp run stopped at $&end_time s"
  quit 1
end
meas tran icp_a avg i(vicp_meter) from=192n to=196n
meas tran pump_a avg i(vhold) from=192n to=196n
meas tran pump_max_a max i(vhold) from=192n to=196n
meas tran pump_min_a min i(vhold) from=192n to=196n
meas tran ibias_a avg i(vibias_meter) from=192n to=196n
meas tran supply_v find v(vdd) at=196n
meas tran supply_a avg i(vdd) from=192n to=196n
let icp_90 = 0.9 * icp_a
meas tran start_s when i(vicp_meter)=$&icp_90 cross=1
let deviation = abs(i(vicp_meter) / icp_a - 1)
meas tran settle_s when deviation=0.1 cross=last
if start_s < 1e-9
  echo "Error: start time not measured"
  quit 1
end
let bias_icp_ua = icp_a * 1e6
let bias_pump_ua = pump_a * 1e6
let bias_ibias_ua = ibias_a * 1e6
let bias_icp_c1_ua = bias_icp_ua / c1_scale
let bias_ripple_pct = 100 * (pump_max_a - pump_min_a) / pump_a
let bias_start_ns = start_s * 1e9
let bias_settle_ns = settle_s * 1e9
let bias_power_uw = -supply_a * supply_v * 1e6

* settled internal nodes, for the loop decks that start the bias from preset voltages under uic
meas tran preset_pg_v avg v(xbias.pg) from=192n to=196n
meas tran preset_x_v avg v(xbias.x) from=192n to=196n
meas tran preset_nd_v avg v(xbias.nd) from=192n to=196n
meas tran preset_ngo_v avg v(xbias.ngo) from=192n to=196n
meas tran preset_o1_v avg v(xbias.o1) from=192n to=196n
meas tran preset_vref_v avg v(xbias.vref) from=192n to=196n
meas tran preset_stn_v avg v(xbias.stn) from=192n to=196n
meas tran preset_rp_v avg v(xbias.rp) from=192n to=196n
print bias_icp_ua bias_pump_ua bias_ibias_ua bias_icp_c1_ua bias_ripple_pct bias_start_ns bias_settle_ns bias_power_uw

* slow ramp
let ramp_end = 10e-6
alter @vdd[pwl] = [ 0 0 $&ramp_end $&supply_v ]
alter @vload[pwl] = [ 0 0 $&ramp_end $&supply_v ]
tran $&slow_step 10.2u 0 $&slow_step uic
let end_time = time[length(time) - 1]
if end_time < 10.199e-6
  echo "Error: slow ramp run stopped at $&end_time s"
  quit 1
end
meas tran slow_icp_a avg i(vicp_meter) from=10.192u to=10.196u
let slow_icp_90 = 0.9 * slow_icp_a
meas tran slow_start_s when i(vicp_meter)=$&slow_icp_90 cross=1
meas tran vmid_v avg v(vmid) from=10.192u to=10.196u
if slow_start_s < 1e-9
  echo "Error: slow start time not measured"
  quit 1
end
let bias_slow_icp_ua = slow_icp_a * 1e6
let bias_start_slow_us = slow_start_s * 1e6
print bias_slow_icp_ua bias_start_slow_us vmid_v
.endc

.end
