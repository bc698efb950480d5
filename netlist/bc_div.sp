* the divider: TSPC divide-by-2, then a Johnson count of 6 or 8 on the half-rate clock, which also times tc
.subckt bc_div vdd vss clk n16 div_rst_n tc div_out
xprescale vdd vss clk div_rst_n half half_bar bc_div2_tspc
xcount vdd vss clk half n16 div_rst_n tc div_out bc_div_mod
cw_half half vss {cwire}
cw_half_bar half_bar vss {cwire}
.ends bc_div
