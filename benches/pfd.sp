bc_pfd: reset delay, sampling window, error bits around tau_win and pfd_rst at 250 MHz

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* reference edges at 0.3 ns + k*4 ns and the fbg offset of each cycle: cycle 0 fbg leads by 100 ps,
* cycle 1 zero offset, cycles 2-5 the four cases about tau_win, cycle 6 with pfd_rst high
.param tau=190p ramp=15p half=2n
.param t0=0.3n t1=4.3n t2=8.3n t3=12.3n t4=16.3n t5=20.3n t6=24.3n
.param f0=-100p f1=0 f2={-(tau-10p)} f3={tau-10p} f4={-(tau+10p)} f5={tau+10p} f6=100p

* the kit inverters invert, so the sources fall where the pfd inputs rise
vref ref_src 0 pwl(0 {vdd}
+ {t0-ramp/2} {vdd} {t0+ramp/2} 0 {t0+half-ramp/2} 0 {t0+half+ramp/2} {vdd}
+ {t1-ramp/2} {vdd} {t1+ramp/2} 0 {t1+half-ramp/2} 0 {t1+half+ramp/2} {vdd}
+ {t2-ramp/2} {vdd} {t2+ramp/2} 0 {t2+half-ramp/2} 0 {t2+half+ramp/2} {vdd}
+ {t3-ramp/2} {vdd} {t3+ramp/2} 0 {t3+half-ramp/2} 0 {t3+half+ramp/2} {vdd}
+ {t4-ramp/2} {vdd} {t4+ramp/2} 0 {t4+half-ramp/2} 0 {t4+half+ramp/2} {vdd}
+ {t5-ramp/2} {vdd} {t5+ramp/2} 0 {t5+half-ramp/2} 0 {t5+half+ramp/2} {vdd}
+ {t6-ramp/2} {vdd} {t6+ramp/2} 0)
vfb fb_src 0 pwl(0 {vdd}
+ {t0+f0-ramp/2} {vdd} {t0+f0+ramp/2} 0 {t0+f0+half-ramp/2} 0 {t0+f0+half+ramp/2} {vdd}
+ {t1+f1-ramp/2} {vdd} {t1+f1+ramp/2} 0 {t1+f1+half-ramp/2} 0 {t1+f1+half+ramp/2} {vdd}
+ {t2+f2-ramp/2} {vdd} {t2+f2+ramp/2} 0 {t2+f2+half-ramp/2} 0 {t2+f2+half+ramp/2} {vdd}
+ {t3+f3-ramp/2} {vdd} {t3+f3+ramp/2} 0 {t3+f3+half-ramp/2} 0 {t3+f3+half+ramp/2} {vdd}
+ {t4+f4-ramp/2} {vdd} {t4+f4+ramp/2} 0 {t4+f4+half-ramp/2} 0 {t4+f4+half+ramp/2} {vdd}
+ {t5+f5-ramp/2} {vdd} {t5+f5+ramp/2} 0 {t5+f5+half-ramp/2} 0 {t5+f5+half+ramp/2} {vdd}
+ {t6+f6-ramp/2} {vdd} {t6+f6+ramp/2} 0)
vrst rst_src 0 pwl(0 0 100p 0 {100p+ramp} {vdd} {t5+half} {vdd} {t5+half+ramp} 0)

xref_drive 0 vdd ref_src ref_pdd INVx2_ASAP7_75t_L
xfb_drive 0 vdd fb_src fbg INVx2_ASAP7_75t_L
xrst_drive 0 vdd rst_src pfd_rst INVx2_ASAP7_75t_L

xdut vdd 0 ref_pdd fbg pfd_rst up upb dn dnb err_up err_dn bc_pfd

* pump switch gates, 4 fins each, and the control flops' inputs
Nload_up vcm up vcm 0 nmos_lvt nfin=4 l=20n
Nload_upb vcm upb vcm 0 nmos_lvt nfin=4 l=20n
Nload_dn vcm dn vcm 0 nmos_lvt nfin=4 l=20n
Nload_dnb vcm dnb vcm 0 nmos_lvt nfin=4 l=20n
xerr_up_load 0 vdd err_up err_up_sync INVx1_ASAP7_75t_L
xerr_dn_load 0 vdd err_dn err_dn_sync INVx1_ASAP7_75t_L

cw_ref_src ref_src 0 {cwire}
cw_fb_src fb_src 0 {cwire}
cw_rst_src rst_src 0 {cwire}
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
cw_vcm vcm 0 {cwire}

* The kit's flops find no operating point at -40 C without a shunt on every node. At 10 GOhm it
* draws under 0.1 nA and moves an edge by less than 0.3 ps at tt.
.options method=trap noinit rshunt=1e10

.control
set noaskquit

* reset delay and window on the first edges
tran 0.5p 0.8n 0 2p
meas tran vsupply find v(vdd) at=0.2n
let vhalf = vsupply/2
meas tran rst_s trig v(ref_pdd) val=$&vhalf rise=1 targ v(dn) val=$&vhalf fall=1
meas tran win_s trig v(ref_pdd) val=$&vhalf rise=1 targ v(xdut.clk_up) val=$&vhalf rise=1
meas tran win_dn_s trig v(fbg) val=$&vhalf rise=1 targ v(xdut.clk_dn) val=$&vhalf rise=1
meas tran chain_s trig v(xdut.both) val=$&vhalf rise=1 targ v(xdut.both_late) val=$&vhalf rise=1
let pfd_reset_ps = rst_s*1e12
let pfd_tauwin_ps = win_s*1e12
let pfd_tauwin_dn_ps = win_dn_s*1e12
let pfd_reset_chain_ps = chain_s*1e12
print pfd_reset_ps pfd_tauwin_ps pfd_tauwin_dn_ps pfd_reset_chain_ps

* the cases at the measured window, with the offsets read back at the inputs
alterparam tau = $&win_s
reset
tran 0.5p 25n 0 2p
meas tran vsupply find v(vdd) at=0.2n
let vhalf = vsupply/2
meas tran win_again_s trig v(ref_pdd) val=$&vhalf rise=1 targ v(xdut.clk_up) val=$&vhalf rise=1

meas tran pulse_s trig v(up) val=$&vhalf rise=1 td=4n targ v(up) val=$&vhalf fall=1 td=4n
let pfd_min_pulse_ps = pulse_s*1e12
meas tran up_rise_s when v(up)=$&vhalf rise=1 td=4n
meas tran upb_fall_s when v(upb)=$&vhalf fall=1 td=4n
meas tran up_fall_s when v(up)=$&vhalf fall=1 td=4n
meas tran upb_rise_s when v(upb)=$&vhalf rise=1 td=4n
let vlow = 0.2*vsupply
let vhigh = 0.8*vsupply
meas tran edge_s trig v(up) val=$&vlow rise=1 td=4n targ v(up) val=$&vhigh rise=1 td=4n
let skews = vector(2)
let skews[0] = abs(up_rise_s - upb_fall_s)
let skews[1] = abs(up_fall_s - upb_rise_s)
let pfd_skew_ps = vecmax(skews)*1e12
let pfd_edge_ps = edge_s*1e12
print pfd_min_pulse_ps pfd_skew_ps pfd_edge_ps

meas tran lead2_s trig v(fbg) val=$&vhalf rise=1 td=8n targ v(ref_pdd) val=$&vhalf rise=1 td=8n
meas tran lag3_s trig v(ref_pdd) val=$&vhalf rise=1 td=12n targ v(fbg) val=$&vhalf rise=1 td=12n
meas tran lead4_s trig v(fbg) val=$&vhalf rise=1 td=16n targ v(ref_pdd) val=$&vhalf rise=1 td=16n
meas tran lag5_s trig v(ref_pdd) val=$&vhalf rise=1 td=20n targ v(fbg) val=$&vhalf rise=1 td=20n
let offsets = vector(4)
let offsets[0] = abs(lead2_s - win_again_s + 10e-12)
let offsets[1] = abs(lag3_s - win_again_s + 10e-12)
let offsets[2] = abs(lead4_s - win_again_s - 10e-12)
let offsets[3] = abs(lag5_s - win_again_s - 10e-12)
let pfd_offset_error_ps = vecmax(offsets)*1e12
print pfd_offset_error_ps

* each bit read just before the next edge, so it has held through the cycle
meas tran up2 find v(err_up) at=12n
meas tran dn2 find v(err_dn) at=12n
meas tran up3 find v(err_up) at=16n
meas tran dn3 find v(err_dn) at=16n
meas tran up4 find v(err_up) at=20n
meas tran dn4 find v(err_dn) at=20n
meas tran up5 find v(err_up) at=24n
meas tran dn5 find v(err_dn) at=24n
let pfd_wrong_bits = (up2 gt vhalf) + (dn2 lt vhalf) + (up3 lt vhalf) + (dn3 gt vhalf) + (up4 gt vhalf) + (dn4 lt vhalf) + (up5 lt vhalf) + (dn5 gt vhalf)
print pfd_wrong_bits

meas tran up6 max v(up) from=24n to=25n
meas tran dn6 max v(dn) from=24n to=25n
let pfd_rst_leak = (up6 gt vhalf) + (dn6 gt vhalf)
print pfd_rst_leak
.endc

.end
