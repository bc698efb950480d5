* the clock generator: core, ring, divider and clock output

.subckt bc_mdll vdd vss ref_in band0 band1 band2 band3 band4 band5 band6
+ trim0 trim1 trim2 trim3 trim4 trim5 n16 inj_en cp_en lf_preset hold pfd_rst div_rst_n clk_en
+ err_up err_dn inj_early vctrl_high vctrl_low ref_clk div_out out

xcore vdd vss ref_in band0 band1 band2 band3 band4 band5 band6
+ trim0 trim1 trim2 trim3 trim4 trim5 inj_en cp_en lf_preset hold pfd_rst
+ p0 p1 p2 p3 n0 n1 n2 n3 nat tc sel refp refn vctrl
+ err_up err_dn inj_early vctrl_high vctrl_low ref_clk bc_core
xring vdd vss vctrl band0 band1 band2 band3 band4 band5 band6 n16 sel refp refn
+ p0 p1 p2 p3 n0 n1 n2 n3 nat bc_ring
xdiv vdd vss n0 n16 div_rst_n tc div_out bc_div
xdcc vdd vss p2 clk_en out spine_in bc_dcc
xspine vdd vss spine_in out bc_spine

cw1 p0 vss {cwire}
cw2 p1 vss {cwire}
cw3 p2 vss {cwire}
cw4 p3 vss {cwire}
cw5 n0 vss {cwire}
cw6 n1 vss {cwire}
cw7 n2 vss {cwire}
cw8 n3 vss {cwire}
cw9 nat vss {cwire}
cw10 tc vss {cwire}
cw11 sel vss {cwire}
cw12 refp vss {cwire}
cw13 refn vss {cwire}
cw14 vctrl vss {cwire}
cw15 spine_in vss {cwire}
.ends bc_mdll
