div: count, first edge, delay and power of the divider from 1.5 to 8 GHz
.param freq=4e9 divide16=1 tedge=15p tlaunch=300p
.option method=trap
.include netlist/bc_div.sp

* supplies, the divider on its own source for its power
vdd vdd 0 {vdd}
vdiv vdd_div 0 {vdd}

* ring phase: stopped high, then falls at the launch and rises half a cycle later
vclock clock_source 0 pulse({vdd} 0 {tlaunch} {tedge} {tedge} {0.5/freq-tedge} {1/freq})
xclock1 0 vdd clock_source clock_mid INVx2_ASAP7_75t_L
xclock2 0 vdd clock_mid clk INVx2_ASAP7_75t_L

* reset released while the clock is stopped, n16 static
vreset reset_source 0 pwl(0 0 150p 0 165p {vdd})
rreset reset_source div_rst_n 5k
vratio ratio_source 0 {vdd*divide16}
rratio ratio_source n16 5k

xdut vdd_div 0 clk n16 div_rst_n tc div_out bc_div

* loads: a gate on tc as in the select generator, a gate on the monitor output
xtc_load 0 vdd tc tc_load INVx1_ASAP7_75t_L
xout_load 0 vdd div_out out_load INVx1_ASAP7_75t_L

cw_clock_source clock_source 0 {cwire}
cw_clock_mid clock_mid 0 {cwire}
cw_clk clk 0 {cwire}
cw_reset_source reset_source 0 {cwire}
cw_div_rst_n div_rst_n 0 {cwire}
cw_ratio_source ratio_source 0 {cwire}
cw_n16 n16 0 {cwire}
cw_tc tc 0 {cwire}
cw_div_out div_out 0 {cwire}
cw_tc_load tc_load 0 {cwire}
cw_out_load out_load 0 {cwire}

.control
* Each run starts with uic under reset, because the operating point fails at -40 C: stack nodes
* between two off devices leave the matrix singular there. The divider settles within 100 ps.

* n16 = 1, 8e9 Hz
alterparam freq=8e9
alterparam divide16=1
reset
tran 0.5p 4.4n 0 1p uic
let half = v(vdd)[0] / 2
set threshold = $&half
meas tran edge0_16_8g0 when v(clk)=$threshold rise=1 td=200p
meas tran tc_rise1_16_8g0 when v(tc)=$threshold rise=1 td=200p
meas tran tc_rise2_16_8g0 when v(tc)=$threshold rise=2 td=200p
meas tran tc_fall1_16_8g0 when v(tc)=$threshold fall=1 td=200p
let div_count_16_8g0 = floor((tc_rise2_16_8g0 - tc_rise1_16_8g0) * 8e9 + 0.5)
let div_first_16_8g0 = floor((tc_rise1_16_8g0 - edge0_16_8g0) * 8e9)
let div_high_16_8g0 = floor((tc_fall1_16_8g0 - tc_rise1_16_8g0) * 8e9 + 0.5)
print div_count_16_8g0
print div_first_16_8g0
print div_high_16_8g0

* n16 = 1, 1.5e9 Hz, the clock held stopped for 4.8 ns after reset: the counter's flops are dynamic
* and must hold their state through a long stop at every corner
alterparam freq=1.5e9
alterparam divide16=1
alterparam tlaunch=5n
reset
tran 0.5p 26.2n 0 3p uic
meas tran edge0_16_1g5 when v(clk)=$threshold rise=1 td=200p
meas tran tc_rise1_16_1g5 when v(tc)=$threshold rise=1 td=200p
meas tran tc_rise2_16_1g5 when v(tc)=$threshold rise=2 td=200p
meas tran tc_fall1_16_1g5 when v(tc)=$threshold fall=1 td=200p
let div_count_16_1g5 = floor((tc_rise2_16_1g5 - tc_rise1_16_1g5) * 1.5e9 + 0.5)
let div_first_16_1g5 = floor((tc_rise1_16_1g5 - edge0_16_1g5) * 1.5e9)
let div_high_16_1g5 = floor((tc_fall1_16_1g5 - tc_rise1_16_1g5) * 1.5e9 + 0.5)
print div_count_16_1g5
print div_first_16_1g5
print div_high_16_1g5

* n16 = 1, 4e9 Hz
alterparam freq=4e9
alterparam divide16=1
alterparam tlaunch=300p
reset
tran 0.5p 8.4n 0 1.25p uic
meas tran edge0_16_4g0 when v(clk)=$threshold rise=1 td=200p
meas tran tc_rise1_16_4g0 when v(tc)=$threshold rise=1 td=200p
meas tran tc_rise2_16_4g0 when v(tc)=$threshold rise=2 td=200p
meas tran tc_fall1_16_4g0 when v(tc)=$threshold fall=1 td=200p
let div_count_16_4g0 = floor((tc_rise2_16_4g0 - tc_rise1_16_4g0) * 4e9 + 0.5)
let div_first_16 = floor((tc_rise1_16_4g0 - edge0_16_4g0) * 4e9)
let div_high_16_4g0 = floor((tc_fall1_16_4g0 - tc_rise1_16_4g0) * 4e9 + 0.5)
print div_count_16_4g0
print div_first_16
print div_high_16_4g0
let tc_delay_4g0_ps = (tc_rise1_16_4g0 - edge0_16_4g0 - div_first_16 / 4e9) * 1e12
print tc_delay_4g0_ps
meas tran div_current_4g0 avg i(vdiv) from=$&tc_rise1_16_4g0 to=$&tc_rise2_16_4g0
let div_power_4g0_uw = -div_current_4g0 * v(vdd)[0] * 1e6
print div_power_4g0_uw

* n16 = 0, 3e9 Hz
alterparam freq=3e9
alterparam divide16=0
reset
tran 0.5p 8.3n 0 1.25p uic
meas tran edge0_12_3g0 when v(clk)=$threshold rise=1 td=200p
meas tran tc_rise1_12_3g0 when v(tc)=$threshold rise=1 td=200p
meas tran tc_rise2_12_3g0 when v(tc)=$threshold rise=2 td=200p
meas tran tc_fall1_12_3g0 when v(tc)=$threshold fall=1 td=200p
let div_count_12_3g0 = floor((tc_rise2_12_3g0 - tc_rise1_12_3g0) * 3e9 + 0.5)
let div_first_12 = floor((tc_rise1_12_3g0 - edge0_12_3g0) * 3e9)
let div_high_12_3g0 = floor((tc_fall1_12_3g0 - tc_rise1_12_3g0) * 3e9 + 0.5)
print div_count_12_3g0
print div_first_12
print div_high_12_3g0
let tc_delay_3g0_ps = (tc_rise1_12_3g0 - edge0_12_3g0 - div_first_12 / 3e9) * 1e12
print tc_delay_3g0_ps
.endc
.end
