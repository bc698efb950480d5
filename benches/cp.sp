charge pump bench: currents, matching, leakage and ripple

* Every run starts from zero (uic) on a supply ramp, and each held state is a run of its own.
* The operating point does not converge at ff, -40 C, and a switch change at 0.1 ns steps can
* stall the time step, while a ramp into a static state runs at every corner.
vdd vdd 0 pwl(0 0 5n {vdd})

* pump held at 0.3, 0.5 and 0.7 vdd
xbias_dc vdd 0 icp_dc ibias_dc vmid_dc bc_bias
nload_dc ibias_dc ibias_dc vdd vdd pmos_lvt nfin=8 l=20n
xcp_dc vdd 0 up_dc upb_dc dn_dc dnb_dc icp_dc en_dc cp_dc bc_cp
rhold cp_dc hold 10
vhold hold 0 {0.3*vdd}
vup_dc up_dc_s 0 {vdd}
vupb_dc upb_dc_s 0 0
vdn_dc dn_dc_s 0 0
vdnb_dc dnb_dc_s 0 {vdd}
ven_dc en_dc_s 0 {vdd}

* static states go through 2 kOhm
rdrv_up_dc up_dc_s up_dc 2k
rdrv_upb_dc upb_dc_s upb_dc 2k
rdrv_dn_dc dn_dc_s dn_dc 2k
rdrv_dnb_dc dnb_dc_s dnb_dc 2k
rdrv_en_dc en_dc_s en_dc 2k

* pump with filter, preset until 30 ns; the pulse train is set before the second run
xbias vdd 0 icp ibias vmid bc_bias
nload ibias ibias vdd vdd pmos_lvt nfin=8 l=20n
xcp vdd 0 up upb dn dnb icp en cp_out bc_cp
xlf vdd 0 cp_out vctrl vmid preset bc_lf
nring vdd vctrl 0 0 nmos_lvt nfin=4 l=20n
.ic v(vmid)={vdd/2}

vup up_s 0 pulse(0 {vdd} 1 15p 15p 40p 4n)
vupb upb_s 0 pulse({vdd} 0 1 15p 15p 40p 4n)
vdn dn_s 0 pulse(0 {vdd} 1 15p 15p 40p 4n)
vdnb dnb_s 0 pulse({vdd} 0 1 15p 15p 40p 4n)
ven en_s 0 {vdd}
vpreset preset_s 0 pulse({vdd} 0 30n 0.1n 0.1n 1 2)
xdrv_up 0 vdd up_s up_i INVx1_ASAP7_75t_L
xdrv_up2 0 vdd up_i up INVx2_ASAP7_75t_L
xdrv_upb 0 vdd upb_s upb_i INVx1_ASAP7_75t_L
xdrv_upb2 0 vdd upb_i upb INVx2_ASAP7_75t_L
xdrv_dn 0 vdd dn_s dn_i INVx1_ASAP7_75t_L
xdrv_dn2 0 vdd dn_i dn INVx2_ASAP7_75t_L
xdrv_dnb 0 vdd dnb_s dnb_i INVx1_ASAP7_75t_L
xdrv_dnb2 0 vdd dnb_i dnb INVx2_ASAP7_75t_L
xdrv_en 0 vdd en_s en_i INVx1_ASAP7_75t_L
xdrv_en2 0 vdd en_i en INVx2_ASAP7_75t_L
rdrv_preset preset_s preset 2k

* wire load on the bench nets
cw1 icp_dc 0 {cwire}
cw2 ibias_dc 0 {cwire}
cw3 vmid_dc 0 {cwire}
cw4 cp_dc 0 {cwire}
cw5 up_dc 0 {cwire}
cw6 upb_dc 0 {cwire}
cw7 dn_dc 0 {cwire}
cw8 dnb_dc 0 {cwire}
cw9 en_dc 0 {cwire}
cw10 icp 0 {cwire}
cw11 ibias 0 {cwire}
cw12 vmid 0 {cwire}
cw13 cp_out 0 {cwire}
cw14 vctrl 0 {cwire}
cw15 up 0 {cwire}
cw16 upb 0 {cwire}
cw17 dn 0 {cwire}
cw18 dnb 0 {cwire}
cw19 en 0 {cwire}
cw20 preset 0 {cwire}
cw21 up_i 0 {cwire}
cw22 upb_i 0 {cwire}
cw23 dn_i 0 {cwire}
cw24 dnb_i 0 {cwire}
cw25 en_i 0 {cwire}
cw26 hold 0 {cwire}

.option method=trap
.control
set num_threads=1

* held currents, averaged over 60 to 70 ns after the supply ramp
tran 0.1n 70n 0 0.1n uic
let end_time = time[length(time) - 1]
if end_time < 69.9e-9
  echo "Error: held-current run stopped early"
  quit 1
end
meas tran i_up_03_a avg i(vhold) from=60n to=70n
meas tran supply_v find v(vdd) at=60n
set supply_v = "$&supply_v"
set i_up_03_a = "$&i_up_03_a"

let level = 0.5 * $supply_v
alter ven_dc dc = $supply_v
alter vup_dc dc = $supply_v
alter vupb_dc dc = 0
alter vdn_dc dc = 0
alter vdnb_dc dc = $supply_v
alter vhold dc = $&level
tran 0.1n 70n 0 0.1n uic
let end_time = time[length(time) - 1]
if end_time < 69.9e-9
  echo "Error: held-current run stopped early"
  quit 1
end
meas tran i_up_05_a avg i(vhold) from=60n to=70n
set i_up_05_a = "$&i_up_05_a"

let level = 0.7 * $supply_v
alter ven_dc dc = $supply_v
alter vup_dc dc = $supply_v
alter vupb_dc dc = 0
alter vdn_dc dc = 0
alter vdnb_dc dc = $supply_v
alter vhold dc = $&level
tran 0.1n 70n 0 0.1n uic
let end_time = time[length(time) - 1]
if end_time < 69.9e-9
  echo "Error: held-current run stopped early"
  quit 1
end
meas tran i_up_07_a avg i(vhold) from=60n to=70n
set i_up_07_a = "$&i_up_07_a"

let level = 0.3 * $supply_v
alter ven_dc dc = $supply_v
alter vup_dc dc = 0
alter vupb_dc dc = $supply_v
alter vdn_dc dc = $supply_v
alter vdnb_dc dc = 0
alter vhold dc = $&level
tran 0.1n 70n 0 0.1n uic
let end_time = time[length(time) - 1]
if end_time < 69.9e-9
  echo "Error: held-current run stopped early"
  quit 1
end
meas tran i_dn_03_a avg i(vhold) from=60n to=70n
set i_dn_03_a = "$&i_dn_03_a"

let level = 0.5 * $supply_v
alter ven_dc dc = $supply_v
alter vup_dc dc = 0
alter vupb_dc dc = $supply_v
alter vdn_dc dc = $supply_v
alter vdnb_dc dc = 0
alter vhold dc = $&level
tran 0.1n 70n 0 0.1n uic
let end_time = time[length(time) - 1]
if end_time < 69.9e-9
  echo "Error: held-current run stopped early"
  quit 1
end
meas tran i_dn_05_a avg i(vhold) from=60n to=70n
set i_dn_05_a = "$&i_dn_05_a"

let level = 0.7 * $supply_v
alter ven_dc dc = $supply_v
alter vup_dc dc = 0
alter vupb_dc dc = $supply_v
alter vdn_dc dc = $supply_v
alter vdnb_dc dc = 0
alter vhold dc = $&level
tran 0.1n 70n 0 0.1n uic
let end_time = time[length(time) - 1]
if end_time < 69.9e-9
  echo "Error: held-current run stopped early"
  quit 1
end
meas tran i_dn_07_a avg i(vhold) from=60n to=70n
set i_dn_07_a = "$&i_dn_07_a"

let level = 0.3 * $supply_v
alter ven_dc dc = 0
alter vup_dc dc = $supply_v
alter vupb_dc dc = 0
alter vdn_dc dc = 0
alter vdnb_dc dc = $supply_v
alter vhold dc = $&level
tran 0.1n 70n 0 0.1n uic
let end_time = time[length(time) - 1]
if end_time < 69.9e-9
  echo "Error: held-current run stopped early"
  quit 1
end
meas tran i_leak_up_03_a avg i(vhold) from=60n to=70n
set i_leak_up_03_a = "$&i_leak_up_03_a"

let level = 0.5 * $supply_v
alter ven_dc dc = 0
alter vup_dc dc = $supply_v
alter vupb_dc dc = 0
alter vdn_dc dc = 0
alter vdnb_dc dc = $supply_v
alter vhold dc = $&level
tran 0.1n 70n 0 0.1n uic
let end_time = time[length(time) - 1]
if end_time < 69.9e-9
  echo "Error: held-current run stopped early"
  quit 1
end
meas tran i_leak_up_05_a avg i(vhold) from=60n to=70n
set i_leak_up_05_a = "$&i_leak_up_05_a"

let level = 0.7 * $supply_v
alter ven_dc dc = 0
alter vup_dc dc = $supply_v
alter vupb_dc dc = 0
alter vdn_dc dc = 0
alter vdnb_dc dc = $supply_v
alter vhold dc = $&level
tran 0.1n 70n 0 0.1n uic
let end_time = time[length(time) - 1]
if end_time < 69.9e-9
  echo "Error: held-current run stopped early"
  quit 1
end
meas tran i_leak_up_07_a avg i(vhold) from=60n to=70n
set i_leak_up_07_a = "$&i_leak_up_07_a"

let level = 0.3 * $supply_v
alter ven_dc dc = 0
alter vup_dc dc = 0
alter vupb_dc dc = $supply_v
alter vdn_dc dc = $supply_v
alter vdnb_dc dc = 0
alter vhold dc = $&level
tran 0.1n 70n 0 0.1n uic
let end_time = time[length(time) - 1]
if end_time < 69.9e-9
  echo "Error: held-current run stopped early"
  quit 1
end
meas tran i_leak_dn_03_a avg i(vhold) from=60n to=70n
set i_leak_dn_03_a = "$&i_leak_dn_03_a"

let level = 0.5 * $supply_v
alter ven_dc dc = 0
alter vup_dc dc = 0
alter vupb_dc dc = $supply_v
alter vdn_dc dc = $supply_v
alter vdnb_dc dc = 0
alter vhold dc = $&level
tran 0.1n 70n 0 0.1n uic
let end_time = time[length(time) - 1]
if end_time < 69.9e-9
  echo "Error: held-current run stopped early"
  quit 1
end
meas tran i_leak_dn_05_a avg i(vhold) from=60n to=70n
set i_leak_dn_05_a = "$&i_leak_dn_05_a"

let level = 0.7 * $supply_v
alter ven_dc dc = 0
alter vup_dc dc = 0
alter vupb_dc dc = $supply_v
alter vdn_dc dc = $supply_v
alter vdnb_dc dc = 0
alter vhold dc = $&level
tran 0.1n 70n 0 0.1n uic
let end_time = time[length(time) - 1]
if end_time < 69.9e-9
  echo "Error: held-current run stopped early"
  quit 1
end
meas tran i_leak_dn_07_a avg i(vhold) from=60n to=70n
set i_leak_dn_07_a = "$&i_leak_dn_07_a"

let level = 0.3 * $supply_v
alter ven_dc dc = 0
alter vup_dc dc = 0
alter vupb_dc dc = $supply_v
alter vdn_dc dc = 0
alter vdnb_dc dc = $supply_v
alter vhold dc = $&level
tran 0.1n 70n 0 0.1n uic
let end_time = time[length(time) - 1]
if end_time < 69.9e-9
  echo "Error: held-current run stopped early"
  quit 1
end
meas tran i_leak_off_03_a avg i(vhold) from=60n to=70n
set i_leak_off_03_a = "$&i_leak_off_03_a"

let level = 0.5 * $supply_v
alter ven_dc dc = 0
alter vup_dc dc = 0
alter vupb_dc dc = $supply_v
alter vdn_dc dc = 0
alter vdnb_dc dc = $supply_v
alter vhold dc = $&level
tran 0.1n 70n 0 0.1n uic
let end_time = time[length(time) - 1]
if end_time < 69.9e-9
  echo "Error: held-current run stopped early"
  quit 1
end
meas tran i_leak_off_05_a avg i(vhold) from=60n to=70n
set i_leak_off_05_a = "$&i_leak_off_05_a"

let level = 0.7 * $supply_v
alter ven_dc dc = 0
alter vup_dc dc = 0
alter vupb_dc dc = $supply_v
alter vdn_dc dc = 0
alter vdnb_dc dc = $supply_v
alter vhold dc = $&level
tran 0.1n 70n 0 0.1n uic
let end_time = time[length(time) - 1]
if end_time < 69.9e-9
  echo "Error: held-current run stopped early"
  quit 1
end
meas tran i_leak_off_07_a avg i(vhold) from=60n to=70n
set i_leak_off_07_a = "$&i_leak_off_07_a"

let icp_up_ua = ($i_up_05_a) * 1e6
let icp_dn_ua = -1e6 * ($i_dn_05_a)
let mismatch_03 = 200 * abs($i_up_03_a + ($i_dn_03_a)) / ($i_up_03_a - ($i_dn_03_a))
let mismatch_05 = 200 * abs($i_up_05_a + ($i_dn_05_a)) / ($i_up_05_a - ($i_dn_05_a))
let mismatch_07 = 200 * abs($i_up_07_a + ($i_dn_07_a)) / ($i_up_07_a - ($i_dn_07_a))
let cp_mismatch_pct = mismatch_03
if mismatch_05 > cp_mismatch_pct
  let cp_mismatch_pct = mismatch_05
end
if mismatch_07 > cp_mismatch_pct
  let cp_mismatch_pct = mismatch_07
end
let cp_off_leak_na = abs($i_leak_up_03_a)
if abs($i_leak_up_05_a) > cp_off_leak_na
  let cp_off_leak_na = abs($i_leak_up_05_a)
end
if abs($i_leak_up_07_a) > cp_off_leak_na
  let cp_off_leak_na = abs($i_leak_up_07_a)
end
if abs($i_leak_dn_03_a) > cp_off_leak_na
  let cp_off_leak_na = abs($i_leak_dn_03_a)
end
if abs($i_leak_dn_05_a) > cp_off_leak_na
  let cp_off_leak_na = abs($i_leak_dn_05_a)
end
if abs($i_leak_dn_07_a) > cp_off_leak_na
  let cp_off_leak_na = abs($i_leak_dn_07_a)
end
if abs($i_leak_off_03_a) > cp_off_leak_na
  let cp_off_leak_na = abs($i_leak_off_03_a)
end
if abs($i_leak_off_05_a) > cp_off_leak_na
  let cp_off_leak_na = abs($i_leak_off_05_a)
end
if abs($i_leak_off_07_a) > cp_off_leak_na
  let cp_off_leak_na = abs($i_leak_off_07_a)
end
let cp_off_leak_na = cp_off_leak_na * 1e9
set icp_up_ua = "$&icp_up_ua"
set icp_dn_ua = "$&icp_dn_ua"
set cp_mismatch_pct = "$&cp_mismatch_pct"
set cp_off_leak_na = "$&cp_off_leak_na"

* ripple on vctrl in the third reference cycle of up and dn both pulsing 40 ps
alter @vup[pulse] = [ 0 $supply_v 36n 15p 15p 40p 4n ]
alter @vupb[pulse] = [ $supply_v 0 36n 15p 15p 40p 4n ]
alter @vdn[pulse] = [ 0 $supply_v 36n 15p 15p 40p 4n ]
alter @vdnb[pulse] = [ $supply_v 0 36n 15p 15p 40p 4n ]
tran 1p 48n 0 2p uic
let end_time = time[length(time) - 1]
if end_time < 47.9e-9
  echo "Error: ripple run stopped early"
  quit 1
end
meas tran vctrl_max_v max v(vctrl) from=43n to=47n
meas tran vctrl_min_v min v(vctrl) from=43n to=47n
meas tran vctrl_start_v find v(vctrl) at=43n
meas tran vctrl_end_v find v(vctrl) at=47n
let cp_ripple_mv = (vctrl_max_v - vctrl_min_v) * 1e3
let cp_drift_mv = (vctrl_end_v - vctrl_start_v) * 1e3

echo "icp_up_ua = $icp_up_ua"
echo "icp_dn_ua = $icp_dn_ua"
echo "cp_mismatch_pct = $cp_mismatch_pct"
echo "cp_off_leak_na = $cp_off_leak_na"
print cp_ripple_mv
print cp_drift_mv
.endc
.end
