bias bench: start-up from a supply ramp and filter preset

vdd vdd 0 pwl(0 0 1u {vdd})

* the 0 V sources only read the two bias currents
xbias vdd 0 icp ibias vmid bc_bias
vicp_meter icp_cp icp 0
xcp vdd 0 up upb dn dnb icp_cp cp_en cp_out bc_cp
vibias_meter ibias_load ibias 0
nload ibias_load ibias_load vdd vdd pmos_lvt nfin=8 l=20n
xlf vdd 0 cp_out vctrl vmid preset bc_lf
nring vdd vctrl 0 0 nmos_lvt nfin=4 l=20n

* pump idle and disabled, filter nodes left at 0 V until the preset rises at 5 us
xdrv_up 0 vdd vdd up INVx1_ASAP7_75t_L
xdrv_upb 0 vdd 0 upb INVx1_ASAP7_75t_L
xdrv_dn 0 vdd vdd dn INVx1_ASAP7_75t_L
xdrv_dnb 0 vdd 0 dnb INVx1_ASAP7_75t_L
xdrv_en 0 vdd vdd cp_en INVx1_ASAP7_75t_L
vpreset preset_s 0 pulse(0 {vdd} 5u 15p 15p 1 2)
xdrv_preset 0 vdd preset_s preset_i INVx1_ASAP7_75t_L
xdrv_preset2 0 vdd preset_i preset INVx2_ASAP7_75t_L

cw1 icp 0 {cwire}
cw2 icp_cp 0 {cwire}
cw3 ibias 0 {cwire}
cw4 ibias_load 0 {cwire}
cw5 vmid 0 {cwire}
cw6 cp_out 0 {cwire}
cw7 vctrl 0 {cwire}
cw8 up 0 {cwire}
cw9 upb 0 {cwire}
cw10 dn 0 {cwire}
cw11 dnb 0 {cwire}
cw12 cp_en 0 {cwire}
cw13 preset_i 0 {cwire}
cw14 preset 0 {cwire}

* reads the corner's capacitor scale, against which icp must track (Icp/C1 sets the bandwidth)
vcscale cscale_v 0 {cscale}

.option method=trap
.control
set num_threads=1
tran 10p 5.03u 0 0.2n
let end_time = time[length(time) - 1]
if end_time < 5.029e-6
  echo "Error: ramp run stopped early"
  quit 1
end
meas tran bias_icp_a find i(vicp_meter) at=4.9u
meas tran bias_ibias_a find i(vibias_meter) at=4.9u
meas tran vmid_v find v(vmid) at=4.99u
meas tran supply_v find v(vdd) at=4.9u
meas tran supply_a avg i(vdd) from=4.8u to=4.9u
let icp_90 = 0.9 * bias_icp_a
meas tran bias_start_s when i(vicp_meter)=$&icp_90 cross=1
meas tran cp_out_start_v find v(cp_out) at=4.99u
meas tran vctrl_start_v find v(vctrl) at=4.99u
let half = 0.5 * supply_v
meas tran preset_s when v(preset)=$&half rise=1
* preset time: both filter nodes within 2 % of vdd of vmid as it was before the preset; vmid
* itself droops by charge sharing with c1 and recovers through the divider in about 0.5 us
let target = vmid_v - 0.02 * supply_v
meas tran cp_out_settle_s when v(cp_out)=$&target rise=1
meas tran vctrl_settle_s when v(vctrl)=$&target rise=1
meas tran vmid_low_v min v(vmid) from=5u to=5.03u
let bias_icp_ua = bias_icp_a * 1e6
meas tran cscale_read find v(cscale_v) at=4.9u
* Icp/C1 against its design value of 20 uA over the nominal C1
let bias_icp_track_pct = (bias_icp_ua / cscale_read / 20 - 1) * 100
let bias_ibias_ua = bias_ibias_a * 1e6
let bias_start_ns = bias_start_s * 1e9
let lf_preset_ns = (cp_out_settle_s - preset_s) * 1e9
if vctrl_settle_s > cp_out_settle_s
  let lf_preset_ns = (vctrl_settle_s - preset_s) * 1e9
end
print bias_icp_ua
print bias_ibias_ua
print vmid_v
print bias_start_ns
print bias_icp_track_pct
print lf_preset_ns
let bias_cp_power_uw = -supply_a * supply_v * 1e6
print bias_cp_power_uw
let lf_vmid_droop_mv = (vmid_v - vmid_low_v) * 1e3
print lf_vmid_droop_mv
.endc
.end
