bias bench: switched-capacitor bias started from a 1 us supply ramp

vdd vdd 0 pwl(0 0 1u {vdd})
vload load 0 pwl(0 0 1u {vdd})

* ref_clk swings to the supply, as the reference buffer's output would, through 1 kOhm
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
* a 20 ps step stopped on a runaway iterate at 882 ns of the ramp at tt; 5 ps ran to the end at every corner
let max_step = 5e-12
tran $&max_step 1.3u 0 $&max_step uic
let end_time = time[length(time) - 1]
if end_time < 1.2999e-6
  echo "Error: ramp run stopped at $&end_time s"
  quit 1
end

* time from the ramp's start to icp at 90 % of its final value
meas tran icp_a avg i(vicp_meter) from=1.25u to=1.29u
let icp_90 = 0.9 * icp_a
meas tran start_s when i(vicp_meter)=$&icp_90 cross=1
if start_s < 1e-9
  echo "Error: start time not measured"
  quit 1
end
let bias_start_ns = start_s * 1e9
let bias_final_ua = icp_a * 1e6
print bias_start_ns bias_final_ua
.endc

.end
