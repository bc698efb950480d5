bias bench: switched-capacitor bias into the pump, started from a 0.5 ns supply ramp

vdd vdd 0 pwl(0 0 0.5n {vdd})
vload load 0 pwl(0 0 0.5n {vdd})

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

* read cscale, so that the bench can print icp against the scale of C1, and rscale, which the
* crossings set and the bias's resistors follow
ccscale vdd 0 {1p*cscale}
rrscale vdd 0 {1g*rscale}

cw1 ref_clk 0 {cwire}
cw2 icp 0 {cwire}
cw3 icp_cp 0 {cwire}
cw4 ibias 0 {cwire}
cw5 ibias_load 0 {cwire}
cw6 vmid 0 {cwire}
cw7 cp_out 0 {cwire}
cw8 hold 0 {cwire}

* reads the corner's capacitor scale, against which icp must track (Icp/C1 sets the bandwidth)
vcscale cscale_v 0 {cscale}

.options method=trap
.control
set num_threads=1
let max_step = 5e-12
let c1_scale = @ccscale[capacitance] / 1e-12
let r_scale = @rrscale[resistance] / 1e9
print c1_scale r_scale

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
meas tran cscale_read find v(cscale_v) at=196n
* Icp/C1 against its design value of 20 uA over the nominal C1
let bias_icp_track_pct = (bias_icp_ua / cscale_read / 20 - 1) * 100
let bias_ripple_pct = 100 * (pump_max_a - pump_min_a) / pump_a
let bias_start_fast_ns = start_s * 1e9
let bias_settle_ns = settle_s * 1e9
let bias_power_uw = -supply_a * supply_v * 1e6

* settled nodes, 100 ps before the rising ref_clk edge at 194 ns, for the decks that start the bias
* held at them until 100 ps before their own first ref_clk edge
meas tran preset_pg_v find v(xbias.pg) at=193.9n
meas tran preset_o1_v find v(xbias.o1) at=193.9n
meas tran preset_x_v find v(xbias.x) at=193.9n
meas tran preset_vref_v find v(xbias.vref) at=193.9n
meas tran preset_nd_v find v(xbias.nd) at=193.9n
meas tran preset_ngo_v find v(xbias.ngo) at=193.9n
meas tran preset_rp_v find v(xbias.rp) at=193.9n
meas tran preset_stn_v find v(xbias.stn) at=193.9n
meas tran preset_stb_v find v(xbias.stb) at=193.9n
meas tran preset_sc1_v find v(xbias.sc1) at=193.9n
meas tran preset_sc2_v find v(xbias.sc2) at=193.9n
print bias_icp_ua bias_pump_ua bias_ibias_ua bias_icp_c1_ua bias_ripple_pct bias_start_fast_ns bias_settle_ns bias_power_uw
print bias_icp_track_pct

.endc

.end
