* behavioural divider for the settling run: tc is high for the count N-1 of a mod-N count of rising clk
* ports as bc_div; n16 high gives N = 16, low gives N = 12

.subckt bc_div_beh vdd vss clk n16 div_rst_n tc div_out params: tdig=1p tedge=5p

* to events
aclk [clk n16 div_rst_n vdd] [dclk dn16 drstn one] adc_in
.model adc_in adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
ainv drstn drst dinv
.model dinv d_inverter(rise_delay={tdig} fall_delay={tdig})

* mod-N count; at 11 with n16 low the next edge clears it
ax0 [q0 one] d0 dxor
ax1 [q1 t1] d1 dxor
ax2 [q2 t2] d2 dxor
ax3 [q3 t3] d3 dxor
.model dxor d_xor(rise_delay={tdig} fall_delay={tdig})
aq0 d0 dclk zero drst q0 nq0 dff
aq1 d1 dclk zero drst q1 nq1 dff
aq2 d2 dclk zero drst q2 nq2 dff
aq3 d3 dclk zero drst q3 nq3 dff
.model dff d_dff(clk_delay={tdig} set_delay={tdig} reset_delay={tdig} rise_delay={tdig} fall_delay={tdig})
azero one zero dinv
a01 [q0 q1] q01 dand
a012 [q0 q1 q2] q012 dand
.model dand d_and(rise_delay={tdig} fall_delay={tdig})
an16 dn16 n12 dinv
aeleven [q0 q1 nq2 q3 n12] at11 dand
ana11 at11 nat11 dinv
at1 q0 t1 dbuf
.model dbuf d_buffer(rise_delay={tdig} fall_delay={tdig})
at2 [q01 nat11] t2 dand
at3 [q012 at11] t3 dor
.model dor d_or(rise_delay={tdig} fall_delay={tdig})

* terminal count and divided clock
a15 [q0 q1 q2 q3] at15 dand
atc [at15 at11] dtc dor
adac [dtc q3] [tc div_out] dac_out
.model dac_out dac_bridge(out_low=0 out_high=0.7 t_rise={tedge} t_fall={tedge})
.ends bc_div_beh
