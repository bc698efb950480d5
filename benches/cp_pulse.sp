bc_cp: ripple and drift of vctrl with up and dn pulsed together, and the power of pump and bias

* the pulsed copy alone at a 1 ps step, since 40 ps pulses set its ripple and at ff and -40 C a 2 ps step
* stopped at the supply ramp's end; the bias settles by 60 ns at
* every corner, so the filter's preset ends at 80 ns and the pulses start at 86 ns
vdd vdd 0 pwl(0 0 5n {vdd})
vref_clk ref_clk_s 0 pulse(0 {vdd} 2n 15p 15p 1.985n 4n)
rref_clk ref_clk_s ref_clk 1k
cw_ref_clk ref_clk 0 {cwire}

* pump, filter and bias in a loop-like setting; up and dn pulse together for 40 ps each cycle
vcpsup cpsup 0 pwl(0 0 5n {vdd})
vbiassup biassup 0 pwl(0 0 5n {vdd})
xbias biassup 0 ref_clk icp ibias vmid bc_bias
NP_load ibias ibias biassup biassup pmos_lvt nfin=8 l=20n
xcp cpsup 0 up upb dn dnb icp en cp_out bc_cp
xlf vdd 0 cp_out vctrl vmid preset bc_lf
NN_ring vdd vctrl 0 0 nmos_lvt nfin=4 l=20n
vup up_s 0 pulse({vdd} 0 86n 15p 15p 40p 4n)
vupb upb_s 0 pulse(0 {vdd} 86n 15p 15p 40p 4n)
vdn dn_s 0 pulse({vdd} 0 86n 15p 15p 40p 4n)
vdnb dnb_s 0 pulse(0 {vdd} 86n 15p 15p 40p 4n)
ven en_s 0 0
vpreset preset_s 0 pulse({vdd} 0 80n 0.1n 0.1n 1 2)
.subckt cp_driver vdd in out
NP out in vdd vdd pmos_lvt nfin=4 l=20n
NN out in 0 0 nmos_lvt nfin=3 l=20n
.ends cp_driver
rup up_s up_i 1k
rupb upb_s upb_i 1k
rdn dn_s dn_i 1k
rdnb dnb_s dnb_i 1k
ren en_s en_i 1k
xdrv_up vdd up_i up cp_driver
xdrv_upb vdd upb_i upb cp_driver
xdrv_dn vdd dn_i dn cp_driver
xdrv_dnb vdd dnb_i dnb cp_driver
xdrv_en vdd en_i en cp_driver
rpreset preset_s preset 2k
cw1 icp 0 {cwire}
cw2 ibias 0 {cwire}
cw3 vmid 0 {cwire}
cw4 cp_out 0 {cwire}
cw5 vctrl 0 {cwire}
cw6 up 0 {cwire}
cw7 upb 0 {cwire}
cw8 dn 0 {cwire}
cw9 dnb 0 {cwire}
cw10 en 0 {cwire}
cw11 preset 0 {cwire}
cw12 up_i 0 {cwire}
cw13 upb_i 0 {cwire}
cw14 dn_i 0 {cwire}
cw15 dnb_i 0 {cwire}
cw16 en_i 0 {cwire}
cw17 up_s 0 {cwire}
cw18 upb_s 0 {cwire}
cw19 dn_s 0 {cwire}
cw20 dnb_s 0 {cwire}
cw21 en_s 0 {cwire}
cw22 preset_s 0 {cwire}
.ic v(vmid)={vdd/2}


.options method=trap
.control
set num_threads=1
let max_step = 1e-12
tran $&max_step 98n 0 $&max_step uic
let stop_time = time[length(time) - 1]
if stop_time < 97.9e-9
  echo "Error: the run stopped at $&stop_time s"
  quit 1
end

* ripple and drift of vctrl over the third cycle of pulses, and the supply of pump and bias
meas tran vctrl_max_v max v(vctrl) from=93n to=97n
meas tran vctrl_min_v min v(vctrl) from=93n to=97n
meas tran vctrl_start_v find v(vctrl) at=93n
meas tran vctrl_end_v find v(vctrl) at=97n
meas tran cp_supply_a avg i(vcpsup) from=90n to=98n
meas tran bias_supply_a avg i(vbiassup) from=90n to=98n
meas tran supply_v find v(cpsup) at=90n
let cp_ripple_mv = (vctrl_max_v - vctrl_min_v) * 1e3
let cp_drift_mv = (vctrl_end_v - vctrl_start_v) * 1e3
let cp_power_uw = -cp_supply_a * supply_v * 1e6
let bias_power_uw = -bias_supply_a * supply_v * 1e6
print cp_ripple_mv cp_drift_mv cp_power_uw bias_power_uw
.endc

.end
