bc_refbuf: reference edges, complement skew and power at 250 MHz

vdd vdd 0 {vdd}
vref vref 0 {vdd}

* slow reference from the die: 50 ps 20-80 %
.param period=4n ramp=83p
vsrc src 0 pulse(0 {vdd} 100p {ramp} {ramp} {period/2-ramp} {period})
rsrc src ref_in 2k
xdut vref 0 ref_in refp refn ref_pd ref_clk bc_refbuf

* loads as in the loop: the ring's mux and its nat replica take 20/20 fins on each output, the trim
* detector another 20/20 on each and an inverter on refp, the select generator a flop clock and a gate
.subckt refbuf_gate vdd in
NP out in vdd vdd pmos_lvt nfin=20 l=20n
NN out in 0 0 nmos_lvt nfin=20 l=20n
.ends refbuf_gate
xmux_p vdd refp refbuf_gate
xnat_p vdd refp refbuf_gate
xdet_p vdd refp refbuf_gate
xmux_n vdd refn refbuf_gate
xnat_n vdd refn refbuf_gate
xdet_n vdd refn refbuf_gate
NP_det_inv ld refp vdd vdd pmos_lvt nfin=4 l=20n
NN_det_inv ld refp 0 0 nmos_lvt nfin=3 l=20n
NP_sel ls refp vdd vdd pmos_lvt nfin=3 l=20n
NN_sel ls refp 0 0 nmos_lvt nfin=3 l=20n

* trim delay line input and the control logic's clock
NP_trim lt ref_pd vdd vdd pmos_lvt nfin=3 l=20n
NN_trim lt ref_pd 0 0 nmos_lvt nfin=3 l=20n
NP_logic lc ref_clk vdd vdd pmos_lvt nfin=10 l=20n
NN_logic lc ref_clk 0 0 nmos_lvt nfin=10 l=20n

cw_src src 0 {cwire}
cw_ref_in ref_in 0 {cwire}
cw_refp refp 0 {cwire}
cw_refn refn 0 {cwire}
cw_ref_pd ref_pd 0 {cwire}
cw_ref_clk ref_clk 0 {cwire}
cw_ld ld 0 {cwire}
cw_ls ls 0 {cwire}
cw_lt lt 0 {cwire}
cw_lc lc 0 {cwire}

.options method=trap
.tran 0.125p 12.2n 0 0.25p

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
.meas tran refbuf_edge_ps param='max(max(rise_s,fall_s),max(refn_rise_s,refn_fall_s))*1e12'

.end
