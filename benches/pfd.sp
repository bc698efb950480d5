bc_pfd: error bits about the 20 ps window, reset delay, pfd_rst, output edges at 250 MHz

vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
vmid vmid 0 {vdd/2}
iicp icp 0 20u

* reference edges every 4 ns from 1 ns, a 70 ps fbg pulse at each case's offset; sources are inverted
* by the drivers. Cases by cycle: 0 tie, 1-4 fbg -30 +30 -10 +10 ps, 5-8 -100 +100 -1000 +1000 ps,
* 9 no fbg, 10 fbg with up still set, 11 tie, 12 pfd_rst held through the edge, 13 +5 ps after it,
* 14 +1000 ps with a pfd_rst pulse while up is set, 15 dn left set from 14, 16-19 -150 +150 -60 +60 ps
vref ref_src 0 pwl(0 {vdd}
+ 992.5p {vdd} 1007.5p 0 2992.5p 0 3007.5p {vdd}
+ 4992.5p {vdd} 5007.5p 0 6992.5p 0 7007.5p {vdd}
+ 8992.5p {vdd} 9007.5p 0 10992.5p 0 11007.5p {vdd}
+ 12992.5p {vdd} 13007.5p 0 14992.5p 0 15007.5p {vdd}
+ 16992.5p {vdd} 17007.5p 0 18992.5p 0 19007.5p {vdd}
+ 20992.5p {vdd} 21007.5p 0 22992.5p 0 23007.5p {vdd}
+ 24992.5p {vdd} 25007.5p 0 26992.5p 0 27007.5p {vdd}
+ 28992.5p {vdd} 29007.5p 0 30992.5p 0 31007.5p {vdd}
+ 32992.5p {vdd} 33007.5p 0 34992.5p 0 35007.5p {vdd}
+ 36992.5p {vdd} 37007.5p 0 38992.5p 0 39007.5p {vdd}
+ 40992.5p {vdd} 41007.5p 0 42992.5p 0 43007.5p {vdd}
+ 44992.5p {vdd} 45007.5p 0 46992.5p 0 47007.5p {vdd}
+ 48992.5p {vdd} 49007.5p 0 50992.5p 0 51007.5p {vdd}
+ 52992.5p {vdd} 53007.5p 0 54992.5p 0 55007.5p {vdd}
+ 56992.5p {vdd} 57007.5p 0 58992.5p 0 59007.5p {vdd}
+ 60992.5p {vdd} 61007.5p 0 62992.5p 0 63007.5p {vdd}
+ 64992.5p {vdd} 65007.5p 0 66992.5p 0 67007.5p {vdd}
+ 68992.5p {vdd} 69007.5p 0 70992.5p 0 71007.5p {vdd}
+ 72992.5p {vdd} 73007.5p 0 74992.5p 0 75007.5p {vdd}
+ 76992.5p {vdd} 77007.5p 0 78992.5p 0 79007.5p {vdd}
+ 80992.5p {vdd} 81007.5p 0 82992.5p 0 83007.5p {vdd}
+ 84992.5p {vdd} 85007.5p 0 86992.5p 0 87007.5p {vdd})
vfb fb_src 0 pwl(0 {vdd}
+ 992.5p {vdd} 1007.5p 0 1062.5p 0 1077.5p {vdd}
+ 4962.5p {vdd} 4977.5p 0 5032.5p 0 5047.5p {vdd}
+ 9022.5p {vdd} 9037.5p 0 9092.5p 0 9107.5p {vdd}
+ 12982.5p {vdd} 12997.5p 0 13052.5p 0 13067.5p {vdd}
+ 17002.5p {vdd} 17017.5p 0 17072.5p 0 17087.5p {vdd}
+ 20892.5p {vdd} 20907.5p 0 20962.5p 0 20977.5p {vdd}
+ 25092.5p {vdd} 25107.5p 0 25162.5p 0 25177.5p {vdd}
+ 27992.5p {vdd} 28007.5p 0 28062.5p 0 28077.5p {vdd}
+ 33992.5p {vdd} 34007.5p 0 34062.5p 0 34077.5p {vdd}
+ 40992.5p {vdd} 41007.5p 0 41062.5p 0 41077.5p {vdd}
+ 44992.5p {vdd} 45007.5p 0 45062.5p 0 45077.5p {vdd}
+ 52997.5p {vdd} 53012.5p 0 53067.5p 0 53082.5p {vdd}
+ 57992.5p {vdd} 58007.5p 0 58062.5p 0 58077.5p {vdd}
+ 64842.5p {vdd} 64857.5p 0 64912.5p 0 64927.5p {vdd}
+ 69142.5p {vdd} 69157.5p 0 69212.5p 0 69227.5p {vdd}
+ 72932.5p {vdd} 72947.5p 0 73002.5p 0 73017.5p {vdd}
+ 77052.5p {vdd} 77067.5p 0 77122.5p 0 77137.5p {vdd}
+ 80992.5p {vdd} 81007.5p 0 81062.5p 0 81077.5p {vdd})
vrst rst_src 0 pwl(0 {vdd} 48692.5p {vdd} 48707.5p 0 49992.5p 0 50007.5p {vdd}
+ 57392.5p {vdd} 57407.5p 0 57492.5p 0 57507.5p {vdd})

* drivers of own devices behind 1 kOhm, as the trim line and select generator outputs
.subckt pfd_driver vdd in out
NP out in vdd vdd pmos_lvt nfin=3 l=20n
NN out in 0 0 nmos_lvt nfin=3 l=20n
.ends pfd_driver
rref ref_src ref_in 1k
rfb fb_src fb_in 1k
rrst rst_src rst_in 1k
xref_drive vdd ref_in ref_pdd pfd_driver
xfb_drive vdd fb_in fbg pfd_driver
xrst_drive vdd rst_in pfd_rst pfd_driver

xdut vsup 0 ref_pdd fbg pfd_rst up upb dn dnb err_up err_dn bc_pfd

* the pump as the load of up, upb, dn and dnb, and the logic's input inverters on the error bits
xpump vdd 0 up upb dn dnb icp vdd cp_load bc_cp
rload vmid cp_load {1meg*rscale}
cload cp_load 0 {0.5p*cscale}
NP_err_up_load err_up_sync err_up vdd vdd pmos_lvt nfin=2 l=20n
NN_err_up_load err_up_sync err_up 0 0 nmos_lvt nfin=2 l=20n
NP_err_dn_load err_dn_sync err_dn vdd vdd pmos_lvt nfin=2 l=20n
NN_err_dn_load err_dn_sync err_dn 0 0 nmos_lvt nfin=2 l=20n

cw_ref_src ref_src 0 {cwire}
cw_fb_src fb_src 0 {cwire}
cw_rst_src rst_src 0 {cwire}
cw_ref_in ref_in 0 {cwire}
cw_fb_in fb_in 0 {cwire}
cw_rst_in rst_in 0 {cwire}
cw_ref_pdd ref_pdd 0 {cwire}
cw_fbg fbg 0 {cwire}
cw_pfd_rst pfd_rst 0 {cwire}
cw_up up 0 {cwire}
cw_upb upb 0 {cwire}
cw_dn dn 0 {cwire}
cw_dnb dnb 0 {cwire}
cw_err_up err_up 0 {cwire}
cw_err_dn err_dn 0 {cwire}
cw_err_up_sync err_up_sync 0 {cwire}
cw_err_dn_sync err_dn_sync 0 {cwire}
cw_icp icp 0 {cwire}
cw_cp_load cp_load 0 {cwire}

* The flops' dynamic nodes have no DC path, so the run starts from power-up states under uic. At ff
* the step collapses on a reference edge without a shunt on every node; 10 GOhm draws under 0.1 nA.
.ic v(xdut.arm_up)={vdd} v(xdut.arm_dn)={vdd} v(xdut.set_up_n)={vdd} v(xdut.set_dn_n)={vdd}
+ v(xdut.err_up_b)={vdd} v(xdut.err_dn_b)={vdd} v(xdut.rst_n)={vdd} v(xdut.clear_b)={vdd} v(cp_load)={vdd/2}
.options method=trap rshunt=1e10

.control
set num_threads=1
tran 0.25p 86n 0 0.5p uic
let stop_time = time[length(time) - 1]
if stop_time < 85.9e-9
  echo "Error: the run stopped at $&stop_time s"
  quit 1
end
meas tran vsupply find v(vsup) at=1n
let vhalf = vsupply/2

* error bits 1 ns after each reference edge and just before the next one
meas tran u0_10 find v(err_up) at=2.0000n
meas tran d0_10 find v(err_dn) at=2.0000n
meas tran u0_39 find v(err_up) at=4.9000n
meas tran d0_39 find v(err_dn) at=4.9000n
meas tran u1_10 find v(err_up) at=6.0000n
meas tran d1_10 find v(err_dn) at=6.0000n
meas tran u1_39 find v(err_up) at=8.9000n
meas tran d1_39 find v(err_dn) at=8.9000n
meas tran u2_10 find v(err_up) at=10.0000n
meas tran d2_10 find v(err_dn) at=10.0000n
meas tran u2_39 find v(err_up) at=12.9000n
meas tran d2_39 find v(err_dn) at=12.9000n
meas tran u3_10 find v(err_up) at=14.0000n
meas tran d3_10 find v(err_dn) at=14.0000n
meas tran u3_39 find v(err_up) at=16.9000n
meas tran d3_39 find v(err_dn) at=16.9000n
meas tran u4_10 find v(err_up) at=18.0000n
meas tran d4_10 find v(err_dn) at=18.0000n
meas tran u4_39 find v(err_up) at=20.9000n
meas tran d4_39 find v(err_dn) at=20.9000n
meas tran u5_10 find v(err_up) at=22.0000n
meas tran d5_10 find v(err_dn) at=22.0000n
meas tran u5_39 find v(err_up) at=24.9000n
meas tran d5_39 find v(err_dn) at=24.9000n
meas tran u6_10 find v(err_up) at=26.0000n
meas tran d6_10 find v(err_dn) at=26.0000n
meas tran u6_39 find v(err_up) at=28.9000n
meas tran d6_39 find v(err_dn) at=28.9000n
meas tran u7_10 find v(err_up) at=30.0000n
meas tran d7_10 find v(err_dn) at=30.0000n
meas tran u7_39 find v(err_up) at=32.9000n
meas tran d7_39 find v(err_dn) at=32.9000n
meas tran u8_10 find v(err_up) at=34.0000n
meas tran d8_10 find v(err_dn) at=34.0000n
meas tran u8_39 find v(err_up) at=36.9000n
meas tran d8_39 find v(err_dn) at=36.9000n
meas tran u9_10 find v(err_up) at=38.0000n
meas tran d9_10 find v(err_dn) at=38.0000n
meas tran u9_39 find v(err_up) at=40.9000n
meas tran d9_39 find v(err_dn) at=40.9000n
meas tran u10_10 find v(err_up) at=42.0000n
meas tran d10_10 find v(err_dn) at=42.0000n
meas tran u10_39 find v(err_up) at=44.9000n
meas tran d10_39 find v(err_dn) at=44.9000n
meas tran u11_10 find v(err_up) at=46.0000n
meas tran d11_10 find v(err_dn) at=46.0000n
meas tran u11_39 find v(err_up) at=48.9000n
meas tran d11_39 find v(err_dn) at=48.9000n
meas tran u12_12 find v(err_up) at=50.2000n
meas tran d12_12 find v(err_dn) at=50.2000n
meas tran u12_39 find v(err_up) at=52.9000n
meas tran d12_39 find v(err_dn) at=52.9000n
meas tran u13_10 find v(err_up) at=54.0000n
meas tran d13_10 find v(err_dn) at=54.0000n
meas tran u13_39 find v(err_up) at=56.9000n
meas tran d13_39 find v(err_dn) at=56.9000n
meas tran u14_10 find v(err_up) at=58.0000n
meas tran d14_10 find v(err_dn) at=58.0000n
meas tran u14_39 find v(err_up) at=60.9000n
meas tran d14_39 find v(err_dn) at=60.9000n
meas tran u15_10 find v(err_up) at=62.0000n
meas tran d15_10 find v(err_dn) at=62.0000n
meas tran u15_39 find v(err_up) at=64.9000n
meas tran d15_39 find v(err_dn) at=64.9000n
meas tran u16_10 find v(err_up) at=66.0000n
meas tran d16_10 find v(err_dn) at=66.0000n
meas tran u16_39 find v(err_up) at=68.9000n
meas tran d16_39 find v(err_dn) at=68.9000n
meas tran u17_10 find v(err_up) at=70.0000n
meas tran d17_10 find v(err_dn) at=70.0000n
meas tran u17_39 find v(err_up) at=72.9000n
meas tran d17_39 find v(err_dn) at=72.9000n
meas tran u18_10 find v(err_up) at=74.0000n
meas tran d18_10 find v(err_dn) at=74.0000n
meas tran u18_39 find v(err_up) at=76.9000n
meas tran d18_39 find v(err_dn) at=76.9000n
meas tran u19_10 find v(err_up) at=78.0000n
meas tran d19_10 find v(err_dn) at=78.0000n
meas tran u19_39 find v(err_up) at=80.9000n
meas tran d19_39 find v(err_dn) at=80.9000n
meas tran u20_10 find v(err_up) at=82.0000n
meas tran d20_10 find v(err_dn) at=82.0000n
meas tran u20_39 find v(err_up) at=84.9000n
meas tran d20_39 find v(err_dn) at=84.9000n
let pfd_wrong_bits = 0
let pfd_wrong_bits = pfd_wrong_bits + (u0_10 gt vhalf) + (d0_10 gt vhalf) + (u0_39 gt vhalf) + (d0_39 gt vhalf) + (u1_10 gt vhalf) + (d1_10 lt vhalf)
let pfd_wrong_bits = pfd_wrong_bits + (u1_39 gt vhalf) + (d1_39 lt vhalf) + (u2_10 lt vhalf) + (d2_10 gt vhalf) + (u2_39 lt vhalf) + (d2_39 gt vhalf)
let pfd_wrong_bits = pfd_wrong_bits + (u3_10 gt vhalf) + (d3_10 gt vhalf) + (u3_39 gt vhalf) + (d3_39 gt vhalf) + (u4_10 gt vhalf) + (d4_10 gt vhalf)
let pfd_wrong_bits = pfd_wrong_bits + (u4_39 gt vhalf) + (d4_39 gt vhalf) + (u5_10 gt vhalf) + (d5_10 lt vhalf) + (u5_39 gt vhalf) + (d5_39 lt vhalf)
let pfd_wrong_bits = pfd_wrong_bits + (u6_10 lt vhalf) + (d6_10 gt vhalf) + (u6_39 lt vhalf) + (d6_39 gt vhalf) + (u7_10 gt vhalf) + (d7_10 lt vhalf)
let pfd_wrong_bits = pfd_wrong_bits + (u7_39 gt vhalf) + (d7_39 lt vhalf) + (u8_10 lt vhalf) + (d8_10 gt vhalf) + (u8_39 lt vhalf) + (d8_39 gt vhalf)
let pfd_wrong_bits = pfd_wrong_bits + (u9_10 lt vhalf) + (d9_10 gt vhalf) + (u9_39 lt vhalf) + (d9_39 gt vhalf) + (u10_10 lt vhalf) + (d10_10 gt vhalf)
let pfd_wrong_bits = pfd_wrong_bits + (u10_39 lt vhalf) + (d10_39 gt vhalf) + (u11_10 gt vhalf) + (d11_10 gt vhalf) + (u11_39 gt vhalf) + (d11_39 gt vhalf)
let pfd_wrong_bits = pfd_wrong_bits + (u12_12 gt vhalf) + (d12_12 gt vhalf) + (u12_39 gt vhalf) + (d12_39 gt vhalf) + (u13_10 gt vhalf) + (d13_10 gt vhalf)
let pfd_wrong_bits = pfd_wrong_bits + (u13_39 gt vhalf) + (d13_39 gt vhalf) + (u14_10 gt vhalf) + (d14_10 gt vhalf) + (u14_39 gt vhalf) + (d14_39 gt vhalf)
let pfd_wrong_bits = pfd_wrong_bits + (u15_10 gt vhalf) + (d15_10 lt vhalf) + (u15_39 gt vhalf) + (d15_39 lt vhalf) + (u16_10 gt vhalf) + (d16_10 lt vhalf)
let pfd_wrong_bits = pfd_wrong_bits + (u16_39 gt vhalf) + (d16_39 lt vhalf) + (u17_10 lt vhalf) + (d17_10 gt vhalf) + (u17_39 lt vhalf) + (d17_39 gt vhalf)
let pfd_wrong_bits = pfd_wrong_bits + (u18_10 gt vhalf) + (d18_10 lt vhalf) + (u18_39 gt vhalf) + (d18_39 lt vhalf) + (u19_10 lt vhalf) + (d19_10 gt vhalf)
let pfd_wrong_bits = pfd_wrong_bits + (u19_39 lt vhalf) + (d19_39 gt vhalf) + (u20_10 gt vhalf) + (d20_10 gt vhalf) + (u20_39 gt vhalf) + (d20_39 gt vhalf)
print pfd_wrong_bits

* up and dn stay low after pfd_rst is released: cycle 12 held through the edge, cycle 14 in mid-cycle
meas tran up_after_hold max v(up) from=50.05n to=52.9n
meas tran dn_after_hold max v(dn) from=50.05n to=52.9n
meas tran up_after_pulse max v(up) from=57.55n to=57.95n
let pfd_rst_glitches = (up_after_hold gt vhalf) + (dn_after_hold gt vhalf) + (up_after_pulse gt vhalf)
print pfd_rst_glitches

* reset time and delay with fbg 100 ps ahead (cycle 5), pulses at a tie (cycle 11)
meas tran reset_s trig v(ref_pdd) val=$&vhalf rise=6 targ v(dn) val=$&vhalf fall=6
meas tran delay_s trig v(xdut.both) val=$&vhalf rise=6 targ v(xdut.rst) val=$&vhalf rise=6
meas tran clock_s trig v(ref_pdd) val=$&vhalf rise=6 targ v(up) val=$&vhalf rise=6
meas tran pulse_s trig v(up) val=$&vhalf rise=1 td=44n targ v(up) val=$&vhalf fall=1 td=44n
meas tran up_rise_s when v(up)=$&vhalf rise=1 td=44n
meas tran upb_fall_s when v(upb)=$&vhalf fall=1 td=44n
meas tran dn_rise_s when v(dn)=$&vhalf rise=1 td=44n
meas tran dnb_fall_s when v(dnb)=$&vhalf fall=1 td=44n
let vlow = 0.2*vsupply
let vhigh = 0.8*vsupply
meas tran edge_s trig v(up) val=$&vlow rise=1 td=44n targ v(up) val=$&vhigh rise=1 td=44n
let pfd_reset_ps = reset_s*1e12
let pfd_reset_delay_ps = delay_s*1e12
let pfd_clock_to_up_ps = clock_s*1e12
let pfd_min_pulse_ps = pulse_s*1e12
let skews = vector(2)
let skews[0] = abs(up_rise_s - upb_fall_s)
let skews[1] = abs(dn_rise_s - dnb_fall_s)
let pfd_skew_ps = vecmax(skews)*1e12
let pfd_edge_ps = edge_s*1e12
print pfd_reset_ps pfd_reset_delay_ps pfd_clock_to_up_ps pfd_min_pulse_ps pfd_skew_ps pfd_edge_ps

* supply of the PFD alone over cycles 0 to 11
meas tran supply_a avg i(vsup) from=1n to=49n
let pfd_power_uw = -supply_a*vsupply*1e6
print pfd_power_uw
.endc

.end
