* the reference path, injection control and tracking loop: all but the ring, divider and clock output

.subckt bc_core vdd vss ref_in band0 band1 band2 band3 band4 band5 band6
+ trim0 trim1 trim2 trim3 trim4 trim5 inj_en cp_en lf_preset hold pfd_rst
+ p0 p1 p2 p3 n0 n1 n2 n3 nat tc sel refp refn vctrl
+ err_up err_dn inj_early vctrl_high vctrl_low ref_clk

* reference path
xref vdd vss ref_in refp refn ref_pd ref_clk bc_refbuf
xtrim vdd vss ref_pd ibias trim0 trim1 trim2 trim3 trim4 trim5 ref_pdd bc_trim_dly

* injection and trim detection
xsel vdd vss tc p0 p1 p2 p3 n0 n1 n2 n3 nat refp inj_en hold sel fbg bc_selgen
xbbpd vdd vss p0 nat sel inj_early bc_bbpd

* tracking loop
xpfd vdd vss ref_pdd fbg pfd_rst up upb dn dnb err_up err_dn bc_pfd
xcp vdd vss up upb dn dnb icp cp_en cp_out bc_cp
xlf vdd vss cp_out vctrl vmid lf_preset bc_lf
xbias vdd vss ref_clk icp ibias vmid bc_bias
xrange vdd vss vctrl vctrl_high vctrl_low bc_vrange

cw1 ref_pd vss {cwire}
cw2 ref_pdd vss {cwire}
cw3 fbg vss {cwire}
cw4 up vss {cwire}
cw5 upb vss {cwire}
cw6 dn vss {cwire}
cw7 dnb vss {cwire}
cw8 icp vss {cwire}
cw9 cp_out vss {cwire}
cw10 vmid vss {cwire}
cw11 ibias vss {cwire}
.ends bc_core
