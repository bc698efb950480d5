bc_vrange: range flags on vctrl, thresholds, input load and power

vdd vdd 0 {vdd}

* vctrl is swept up and down through the filter's 40 kOhm; the same source gives the input load by ac
vsweep sweep 0 dc {vdd/2} ac 1 pwl(0 {0.5*vdd} 0.1u {0.5*vdd} 0.5u {0.85*vdd} 0.6u {0.85*vdd} 1.4u {0.15*vdd}
+ 1.5u {0.15*vdd} 1.9u {0.5*vdd})
rsweep sweep vctrl_r {40k*rscale}
vmeter vctrl_r vctrl 0
xdut vdd 0 vctrl vctrl_high vctrl_low bc_vrange

* each flag drives a 2-fin inverter, as the input of the logic's first synchronising flop
npl_high l_high vctrl_high vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
nnl_high l_high vctrl_high 0 0 nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
npl_low l_low vctrl_low vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
nnl_low l_low vctrl_low 0 0 nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

cw1 sweep 0 {cwire}
cw2 vctrl_r 0 {cwire}
cw3 vctrl 0 {cwire}
cw4 vctrl_high 0 {cwire}
cw5 vctrl_low 0 {cwire}
cw6 l_high 0 {cwire}
cw7 l_low 0 {cwire}

.option method=trap
.control
set num_threads=1
op
let vrange_power_uw = -i(vdd) * v(vdd) * 1e6
print vrange_power_uw
ac lin 1 10meg 10meg
let vrange_cin_ff = imag(i(vmeter)) / (2 * 3.14159265 * 10e6) * 1e15
print vrange_cin_ff

tran 10p 1.9u 0 20p
let end_time = time[length(time) - 1]
if end_time < 1.89e-6
  echo "Error: sweep stopped early"
  quit 1
end
let half = 0.5 * v(vdd)[0]

* a failed meas keeps the sentinel, which the checks below reject
let high_on = -1
let high_off = -1
let low_on = -1
let low_off = -1
meas tran high_on when v(vctrl_high)=$&half rise=1
meas tran high_off when v(vctrl_high)=$&half fall=1
meas tran low_on when v(vctrl_low)=$&half rise=1
meas tran low_off when v(vctrl_low)=$&half fall=1
if high_on < 0 or high_off < 0 or low_on < 0 or low_off < 0
  echo "Error: a range flag did not switch both ways"
  quit 1
end
meas tran high_on_v find v(vctrl) at=$&high_on
meas tran high_off_v find v(vctrl) at=$&high_off
meas tran low_on_v find v(vctrl) at=$&low_on
meas tran low_off_v find v(vctrl) at=$&low_off

* both flags low at vmid, each at its rail at the ends of the sweep
meas tran mid_high find v(vctrl_high) at=0.09u
meas tran mid_low find v(vctrl_low) at=0.09u
meas tran top_high find v(vctrl_high) at=0.59u
meas tran top_low find v(vctrl_low) at=0.59u
meas tran bottom_high find v(vctrl_high) at=1.49u
meas tran bottom_low find v(vctrl_low) at=1.49u
let vrange_wrong_levels = 0
if mid_high > 0.1 * half or mid_low > 0.1 * half or top_low > 0.1 * half or bottom_high > 0.1 * half
  let vrange_wrong_levels = vrange_wrong_levels + 1
end
if top_high < 1.9 * half or bottom_low < 1.9 * half
  let vrange_wrong_levels = vrange_wrong_levels + 1
end

let vrange_high_on = high_on_v / (2 * half)
let vrange_high_off = high_off_v / (2 * half)
let vrange_low_on = low_on_v / (2 * half)
let vrange_low_off = low_off_v / (2 * half)
let vrange_high_mv = high_on_v * 1e3
let vrange_low_mv = low_on_v * 1e3
print vrange_high_on
print vrange_high_off
print vrange_low_on
print vrange_low_off
print vrange_high_mv
print vrange_low_mv
print vrange_wrong_levels
.endc
.end
