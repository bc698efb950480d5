bc_refbuf: reference edges, complement skew and power at 250 MHz

vdd vdd 0 {vdd}
vref vref 0 {vdd}

* slow reference from the die: 50 ps 20-80 %
.param period=4n ramp=83p
vsrc src 0 pulse(0 {vdd} 100p {ramp} {ramp} {period/2-ramp} {period})
rsrc src ref_in 2k
xdut vref 0 ref_in refp refn ref_pd ref_clk bc_refbuf

* mux ref-path gates, trim detector and select generator on refp
Nmux_p_n lp refp 0 0 nmos_lvt nfin=4 l=20n
Nmux_p_p lp refp vdd vdd pmos_lvt nfin=4 l=20n
Ndet_n ld refp 0 0 nmos_lvt nfin=3 l=20n
Ndet_p ld refp vdd vdd pmos_lvt nfin=3 l=20n
Nmux_n_n ln refn 0 0 nmos_lvt nfin=4 l=20n
Nmux_n_p ln refn vdd vdd pmos_lvt nfin=4 l=20n

* trim delay line and control logic
Ntrim_n lt ref_pd 0 0 nmos_lvt nfin=2 l=20n
Ntrim_p lt ref_pd vdd vdd pmos_lvt nfin=2 l=20n
Nlogic_n lc ref_clk 0 0 nmos_lvt nfin=10 l=20n
Nlogic_p lc ref_clk vdd vdd pmos_lvt nfin=10 l=20n

cw_src src 0 {cwire}
cw_ref_in ref_in 0 {cwire}
cw_refp refp 0 {cwire}
cw_refn refn 0 {cwire}
cw_ref_pd ref_pd 0 {cwire}
cw_ref_clk ref_clk 0 {cwire}
cw_lp lp 0 {cwire}
cw_ld ld 0 {cwire}
cw_ln ln 0 {cwire}
cw_lt lt 0 {cwire}
cw_lc lc 0 {cwire}

.options method=trap
.tran 0.5p 12.2n 0 1p

* edges and skew in the third reference cycle
.meas tran in_rise_s trig v(ref_in) val={0.2*vdd} rise=3 targ v(ref_in) val={0.8*vdd} rise=3
.meas tran rise_s trig v(refp) val={0.2*vdd} rise=3 targ v(refp) val={0.8*vdd} rise=3
.meas tran fall_s trig v(refp) val={0.8*vdd} fall=3 targ v(refp) val={0.2*vdd} fall=3
.meas tran refn_rise_s trig v(refn) val={0.2*vdd} rise=3 targ v(refn) val={0.8*vdd} rise=3
.meas tran refn_fall_s trig v(refn) val={0.8*vdd} fall=3 targ v(refn) val={0.2*vdd} fall=3
.meas tran refp_up when v(refp)={0.5*vdd} rise=3
.meas tran refn_down when v(refn)={0.5*vdd} fall=3
.meas tran refp_down when v(refp)={0.5*vdd} fall=3
.meas tran refn_up when v(refn)={0.5*vdd} rise=3
.meas tran supply avg i(vref) from=4.1n to=12.1n

.meas tran ref_in_rise_ps param='in_rise_s*1e12'
.meas tran refp_rise_ps param='rise_s*1e12'
.meas tran refp_fall_ps param='fall_s*1e12'
.meas tran refn_rise_ps param='refn_rise_s*1e12'
.meas tran refn_fall_ps param='refn_fall_s*1e12'
.meas tran ref_skew_ps param='max(abs(refp_up-refn_down),abs(refp_down-refn_up))*1e12'
.meas tran refbuf_power_uw param='-supply*vdd*1e6'

.end
