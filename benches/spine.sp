bc_spine: edges into the 100 fF spine load and power at 4.0 GHz

vdrive vdrive 0 {vdd}
vspine vspine 0 {vdd}

* source through 1 kOhm into a copy of the duty corrector's output inverter
.param period=250p
vsrc src 0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period})
rsrc src drive 1k
npd in drive vdrive vdrive pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
nnd in drive 0 0 nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
xdut vspine 0 in out bc_spine
cload out 0 100f

cw_drive drive 0 {cwire}
cw_in in 0 {cwire}
cw_out out 0 {cwire}

.options method=trap
.tran 0.25p 5n

* edges and duty over the last cycles
.meas tran rise_s trig v(out) val={0.2*vdd} rise=15 targ v(out) val={0.8*vdd} rise=15
.meas tran fall_s trig v(out) val={0.8*vdd} fall=15 targ v(out) val={0.2*vdd} fall=15
.meas tran out_up when v(out)={0.5*vdd} rise=15
.meas tran out_down when v(out)={0.5*vdd} fall=16
.meas tran out_next when v(out)={0.5*vdd} rise=16
.meas tran in_up when v(in)={0.5*vdd} rise=15
.meas tran in_down when v(in)={0.5*vdd} fall=16
.meas tran in_next when v(in)={0.5*vdd} rise=16
.meas tran supply avg i(vspine) from=2n to=5n

.meas tran spine_rise_ps param='rise_s*1e12'
.meas tran spine_fall_ps param='fall_s*1e12'
.meas tran spine_duty_err_pct param='100*((out_down-out_up)/(out_next-out_up)-(in_down-in_up)/(in_next-in_up))'
.meas tran spine_power_uw param='-supply*vdd*1e6'

.end
