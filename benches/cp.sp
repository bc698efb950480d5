bc_cp: held currents, up/down mismatch over vctrl and leakage

* Held states each on their own pump and bias from a supply ramp under uic, at a 10 ps step since
* every figure is a current averaged over three reference cycles. The 2 kOhm sources stand in for
* the PFD's outputs. ref_clk reaches every bias through 1 kOhm with 15 ps edges.
vdd vdd 0 pwl(0 0 5n {vdd})
vref_clk ref_clk_s 0 pulse(0 {vdd} 2n 15p 15p 1.985n 4n)
rref_clk ref_clk_s ref_clk 1k
cw_ref_clk ref_clk 0 {cwire}

xbias_up_03 vdd 0 ref_clk icp_up_03 ibias_up_03 vmid_up_03 bc_bias
NP_load_up_03 ibias_up_03 ibias_up_03 vdd vdd pmos_lvt nfin=8 l=20n
xcp_up_03 vdd 0 up_up_03 upb_up_03 dn_up_03 dnb_up_03 icp_up_03 en_up_03 out_up_03 bc_cp
vup_up_03 up_up_03_s 0 {1*vdd}
rup_up_03 up_up_03_s up_up_03 2k
vupb_up_03 upb_up_03_s 0 {0*vdd}
rupb_up_03 upb_up_03_s upb_up_03 2k
vdn_up_03 dn_up_03_s 0 {0*vdd}
rdn_up_03 dn_up_03_s dn_up_03 2k
vdnb_up_03 dnb_up_03_s 0 {1*vdd}
rdnb_up_03 dnb_up_03_s dnb_up_03 2k
ven_up_03 en_up_03_s 0 {1*vdd}
ren_up_03 en_up_03_s en_up_03 2k
rhold_up_03 out_up_03 hold_up_03 10
vhold_up_03 hold_up_03 0 {0.3*vdd}
cw_icp_up_03 icp_up_03 0 {cwire}
cw_ibias_up_03 ibias_up_03 0 {cwire}
cw_vmid_up_03 vmid_up_03 0 {cwire}
cw_up_up_03 up_up_03 0 {cwire}
cw_upb_up_03 upb_up_03 0 {cwire}
cw_dn_up_03 dn_up_03 0 {cwire}
cw_dnb_up_03 dnb_up_03 0 {cwire}
cw_en_up_03 en_up_03 0 {cwire}
cw_out_up_03 out_up_03 0 {cwire}
cw_hold_up_03 hold_up_03 0 {cwire}
xbias_dn_03 vdd 0 ref_clk icp_dn_03 ibias_dn_03 vmid_dn_03 bc_bias
NP_load_dn_03 ibias_dn_03 ibias_dn_03 vdd vdd pmos_lvt nfin=8 l=20n
xcp_dn_03 vdd 0 up_dn_03 upb_dn_03 dn_dn_03 dnb_dn_03 icp_dn_03 en_dn_03 out_dn_03 bc_cp
vup_dn_03 up_dn_03_s 0 {0*vdd}
rup_dn_03 up_dn_03_s up_dn_03 2k
vupb_dn_03 upb_dn_03_s 0 {1*vdd}
rupb_dn_03 upb_dn_03_s upb_dn_03 2k
vdn_dn_03 dn_dn_03_s 0 {1*vdd}
rdn_dn_03 dn_dn_03_s dn_dn_03 2k
vdnb_dn_03 dnb_dn_03_s 0 {0*vdd}
rdnb_dn_03 dnb_dn_03_s dnb_dn_03 2k
ven_dn_03 en_dn_03_s 0 {1*vdd}
ren_dn_03 en_dn_03_s en_dn_03 2k
rhold_dn_03 out_dn_03 hold_dn_03 10
vhold_dn_03 hold_dn_03 0 {0.3*vdd}
cw_icp_dn_03 icp_dn_03 0 {cwire}
cw_ibias_dn_03 ibias_dn_03 0 {cwire}
cw_vmid_dn_03 vmid_dn_03 0 {cwire}
cw_up_dn_03 up_dn_03 0 {cwire}
cw_upb_dn_03 upb_dn_03 0 {cwire}
cw_dn_dn_03 dn_dn_03 0 {cwire}
cw_dnb_dn_03 dnb_dn_03 0 {cwire}
cw_en_dn_03 en_dn_03 0 {cwire}
cw_out_dn_03 out_dn_03 0 {cwire}
cw_hold_dn_03 hold_dn_03 0 {cwire}
xbias_off_03 vdd 0 ref_clk icp_off_03 ibias_off_03 vmid_off_03 bc_bias
NP_load_off_03 ibias_off_03 ibias_off_03 vdd vdd pmos_lvt nfin=8 l=20n
xcp_off_03 vdd 0 up_off_03 upb_off_03 dn_off_03 dnb_off_03 icp_off_03 en_off_03 out_off_03 bc_cp
vup_off_03 up_off_03_s 0 {0*vdd}
rup_off_03 up_off_03_s up_off_03 2k
vupb_off_03 upb_off_03_s 0 {1*vdd}
rupb_off_03 upb_off_03_s upb_off_03 2k
vdn_off_03 dn_off_03_s 0 {0*vdd}
rdn_off_03 dn_off_03_s dn_off_03 2k
vdnb_off_03 dnb_off_03_s 0 {1*vdd}
rdnb_off_03 dnb_off_03_s dnb_off_03 2k
ven_off_03 en_off_03_s 0 {1*vdd}
ren_off_03 en_off_03_s en_off_03 2k
rhold_off_03 out_off_03 hold_off_03 10
vhold_off_03 hold_off_03 0 {0.3*vdd}
cw_icp_off_03 icp_off_03 0 {cwire}
cw_ibias_off_03 ibias_off_03 0 {cwire}
cw_vmid_off_03 vmid_off_03 0 {cwire}
cw_up_off_03 up_off_03 0 {cwire}
cw_upb_off_03 upb_off_03 0 {cwire}
cw_dn_off_03 dn_off_03 0 {cwire}
cw_dnb_off_03 dnb_off_03 0 {cwire}
cw_en_off_03 en_off_03 0 {cwire}
cw_out_off_03 out_off_03 0 {cwire}
cw_hold_off_03 hold_off_03 0 {cwire}
xbias_leak_up_03 vdd 0 ref_clk icp_leak_up_03 ibias_leak_up_03 vmid_leak_up_03 bc_bias
NP_load_leak_up_03 ibias_leak_up_03 ibias_leak_up_03 vdd vdd pmos_lvt nfin=8 l=20n
xcp_leak_up_03 vdd 0 up_leak_up_03 upb_leak_up_03 dn_leak_up_03 dnb_leak_up_03 icp_leak_up_03 en_leak_up_03 out_leak_up_03 bc_cp
vup_leak_up_03 up_leak_up_03_s 0 {1*vdd}
rup_leak_up_03 up_leak_up_03_s up_leak_up_03 2k
vupb_leak_up_03 upb_leak_up_03_s 0 {0*vdd}
rupb_leak_up_03 upb_leak_up_03_s upb_leak_up_03 2k
vdn_leak_up_03 dn_leak_up_03_s 0 {0*vdd}
rdn_leak_up_03 dn_leak_up_03_s dn_leak_up_03 2k
vdnb_leak_up_03 dnb_leak_up_03_s 0 {1*vdd}
rdnb_leak_up_03 dnb_leak_up_03_s dnb_leak_up_03 2k
ven_leak_up_03 en_leak_up_03_s 0 {0*vdd}
ren_leak_up_03 en_leak_up_03_s en_leak_up_03 2k
rhold_leak_up_03 out_leak_up_03 hold_leak_up_03 10
vhold_leak_up_03 hold_leak_up_03 0 {0.3*vdd}
cw_icp_leak_up_03 icp_leak_up_03 0 {cwire}
cw_ibias_leak_up_03 ibias_leak_up_03 0 {cwire}
cw_vmid_leak_up_03 vmid_leak_up_03 0 {cwire}
cw_up_leak_up_03 up_leak_up_03 0 {cwire}
cw_upb_leak_up_03 upb_leak_up_03 0 {cwire}
cw_dn_leak_up_03 dn_leak_up_03 0 {cwire}
cw_dnb_leak_up_03 dnb_leak_up_03 0 {cwire}
cw_en_leak_up_03 en_leak_up_03 0 {cwire}
cw_out_leak_up_03 out_leak_up_03 0 {cwire}
cw_hold_leak_up_03 hold_leak_up_03 0 {cwire}
xbias_leak_dn_03 vdd 0 ref_clk icp_leak_dn_03 ibias_leak_dn_03 vmid_leak_dn_03 bc_bias
NP_load_leak_dn_03 ibias_leak_dn_03 ibias_leak_dn_03 vdd vdd pmos_lvt nfin=8 l=20n
xcp_leak_dn_03 vdd 0 up_leak_dn_03 upb_leak_dn_03 dn_leak_dn_03 dnb_leak_dn_03 icp_leak_dn_03 en_leak_dn_03 out_leak_dn_03 bc_cp
vup_leak_dn_03 up_leak_dn_03_s 0 {0*vdd}
rup_leak_dn_03 up_leak_dn_03_s up_leak_dn_03 2k
vupb_leak_dn_03 upb_leak_dn_03_s 0 {1*vdd}
rupb_leak_dn_03 upb_leak_dn_03_s upb_leak_dn_03 2k
vdn_leak_dn_03 dn_leak_dn_03_s 0 {1*vdd}
rdn_leak_dn_03 dn_leak_dn_03_s dn_leak_dn_03 2k
vdnb_leak_dn_03 dnb_leak_dn_03_s 0 {0*vdd}
rdnb_leak_dn_03 dnb_leak_dn_03_s dnb_leak_dn_03 2k
ven_leak_dn_03 en_leak_dn_03_s 0 {0*vdd}
ren_leak_dn_03 en_leak_dn_03_s en_leak_dn_03 2k
rhold_leak_dn_03 out_leak_dn_03 hold_leak_dn_03 10
vhold_leak_dn_03 hold_leak_dn_03 0 {0.3*vdd}
cw_icp_leak_dn_03 icp_leak_dn_03 0 {cwire}
cw_ibias_leak_dn_03 ibias_leak_dn_03 0 {cwire}
cw_vmid_leak_dn_03 vmid_leak_dn_03 0 {cwire}
cw_up_leak_dn_03 up_leak_dn_03 0 {cwire}
cw_upb_leak_dn_03 upb_leak_dn_03 0 {cwire}
cw_dn_leak_dn_03 dn_leak_dn_03 0 {cwire}
cw_dnb_leak_dn_03 dnb_leak_dn_03 0 {cwire}
cw_en_leak_dn_03 en_leak_dn_03 0 {cwire}
cw_out_leak_dn_03 out_leak_dn_03 0 {cwire}
cw_hold_leak_dn_03 hold_leak_dn_03 0 {cwire}
xbias_up_05 vdd 0 ref_clk icp_up_05 ibias_up_05 vmid_up_05 bc_bias
NP_load_up_05 ibias_up_05 ibias_up_05 vdd vdd pmos_lvt nfin=8 l=20n
xcp_up_05 vdd 0 up_up_05 upb_up_05 dn_up_05 dnb_up_05 icp_up_05 en_up_05 out_up_05 bc_cp
vup_up_05 up_up_05_s 0 {1*vdd}
rup_up_05 up_up_05_s up_up_05 2k
vupb_up_05 upb_up_05_s 0 {0*vdd}
rupb_up_05 upb_up_05_s upb_up_05 2k
vdn_up_05 dn_up_05_s 0 {0*vdd}
rdn_up_05 dn_up_05_s dn_up_05 2k
vdnb_up_05 dnb_up_05_s 0 {1*vdd}
rdnb_up_05 dnb_up_05_s dnb_up_05 2k
ven_up_05 en_up_05_s 0 {1*vdd}
ren_up_05 en_up_05_s en_up_05 2k
rhold_up_05 out_up_05 hold_up_05 10
vhold_up_05 hold_up_05 0 {0.5*vdd}
cw_icp_up_05 icp_up_05 0 {cwire}
cw_ibias_up_05 ibias_up_05 0 {cwire}
cw_vmid_up_05 vmid_up_05 0 {cwire}
cw_up_up_05 up_up_05 0 {cwire}
cw_upb_up_05 upb_up_05 0 {cwire}
cw_dn_up_05 dn_up_05 0 {cwire}
cw_dnb_up_05 dnb_up_05 0 {cwire}
cw_en_up_05 en_up_05 0 {cwire}
cw_out_up_05 out_up_05 0 {cwire}
cw_hold_up_05 hold_up_05 0 {cwire}
xbias_dn_05 vdd 0 ref_clk icp_dn_05 ibias_dn_05 vmid_dn_05 bc_bias
NP_load_dn_05 ibias_dn_05 ibias_dn_05 vdd vdd pmos_lvt nfin=8 l=20n
xcp_dn_05 vdd 0 up_dn_05 upb_dn_05 dn_dn_05 dnb_dn_05 icp_dn_05 en_dn_05 out_dn_05 bc_cp
vup_dn_05 up_dn_05_s 0 {0*vdd}
rup_dn_05 up_dn_05_s up_dn_05 2k
vupb_dn_05 upb_dn_05_s 0 {1*vdd}
rupb_dn_05 upb_dn_05_s upb_dn_05 2k
vdn_dn_05 dn_dn_05_s 0 {1*vdd}
rdn_dn_05 dn_dn_05_s dn_dn_05 2k
vdnb_dn_05 dnb_dn_05_s 0 {0*vdd}
rdnb_dn_05 dnb_dn_05_s dnb_dn_05 2k
ven_dn_05 en_dn_05_s 0 {1*vdd}
ren_dn_05 en_dn_05_s en_dn_05 2k
rhold_dn_05 out_dn_05 hold_dn_05 10
vhold_dn_05 hold_dn_05 0 {0.5*vdd}
cw_icp_dn_05 icp_dn_05 0 {cwire}
cw_ibias_dn_05 ibias_dn_05 0 {cwire}
cw_vmid_dn_05 vmid_dn_05 0 {cwire}
cw_up_dn_05 up_dn_05 0 {cwire}
cw_upb_dn_05 upb_dn_05 0 {cwire}
cw_dn_dn_05 dn_dn_05 0 {cwire}
cw_dnb_dn_05 dnb_dn_05 0 {cwire}
cw_en_dn_05 en_dn_05 0 {cwire}
cw_out_dn_05 out_dn_05 0 {cwire}
cw_hold_dn_05 hold_dn_05 0 {cwire}
xbias_off_05 vdd 0 ref_clk icp_off_05 ibias_off_05 vmid_off_05 bc_bias
NP_load_off_05 ibias_off_05 ibias_off_05 vdd vdd pmos_lvt nfin=8 l=20n
xcp_off_05 vdd 0 up_off_05 upb_off_05 dn_off_05 dnb_off_05 icp_off_05 en_off_05 out_off_05 bc_cp
vup_off_05 up_off_05_s 0 {0*vdd}
rup_off_05 up_off_05_s up_off_05 2k
vupb_off_05 upb_off_05_s 0 {1*vdd}
rupb_off_05 upb_off_05_s upb_off_05 2k
vdn_off_05 dn_off_05_s 0 {0*vdd}
rdn_off_05 dn_off_05_s dn_off_05 2k
vdnb_off_05 dnb_off_05_s 0 {1*vdd}
rdnb_off_05 dnb_off_05_s dnb_off_05 2k
ven_off_05 en_off_05_s 0 {1*vdd}
ren_off_05 en_off_05_s en_off_05 2k
rhold_off_05 out_off_05 hold_off_05 10
vhold_off_05 hold_off_05 0 {0.5*vdd}
cw_icp_off_05 icp_off_05 0 {cwire}
cw_ibias_off_05 ibias_off_05 0 {cwire}
cw_vmid_off_05 vmid_off_05 0 {cwire}
cw_up_off_05 up_off_05 0 {cwire}
cw_upb_off_05 upb_off_05 0 {cwire}
cw_dn_off_05 dn_off_05 0 {cwire}
cw_dnb_off_05 dnb_off_05 0 {cwire}
cw_en_off_05 en_off_05 0 {cwire}
cw_out_off_05 out_off_05 0 {cwire}
cw_hold_off_05 hold_off_05 0 {cwire}
xbias_leak_up_05 vdd 0 ref_clk icp_leak_up_05 ibias_leak_up_05 vmid_leak_up_05 bc_bias
NP_load_leak_up_05 ibias_leak_up_05 ibias_leak_up_05 vdd vdd pmos_lvt nfin=8 l=20n
xcp_leak_up_05 vdd 0 up_leak_up_05 upb_leak_up_05 dn_leak_up_05 dnb_leak_up_05 icp_leak_up_05 en_leak_up_05 out_leak_up_05 bc_cp
vup_leak_up_05 up_leak_up_05_s 0 {1*vdd}
rup_leak_up_05 up_leak_up_05_s up_leak_up_05 2k
vupb_leak_up_05 upb_leak_up_05_s 0 {0*vdd}
rupb_leak_up_05 upb_leak_up_05_s upb_leak_up_05 2k
vdn_leak_up_05 dn_leak_up_05_s 0 {0*vdd}
rdn_leak_up_05 dn_leak_up_05_s dn_leak_up_05 2k
vdnb_leak_up_05 dnb_leak_up_05_s 0 {1*vdd}
rdnb_leak_up_05 dnb_leak_up_05_s dnb_leak_up_05 2k
ven_leak_up_05 en_leak_up_05_s 0 {0*vdd}
ren_leak_up_05 en_leak_up_05_s en_leak_up_05 2k
rhold_leak_up_05 out_leak_up_05 hold_leak_up_05 10
vhold_leak_up_05 hold_leak_up_05 0 {0.5*vdd}
cw_icp_leak_up_05 icp_leak_up_05 0 {cwire}
cw_ibias_leak_up_05 ibias_leak_up_05 0 {cwire}
cw_vmid_leak_up_05 vmid_leak_up_05 0 {cwire}
cw_up_leak_up_05 up_leak_up_05 0 {cwire}
cw_upb_leak_up_05 upb_leak_up_05 0 {cwire}
cw_dn_leak_up_05 dn_leak_up_05 0 {cwire}
cw_dnb_leak_up_05 dnb_leak_up_05 0 {cwire}
cw_en_leak_up_05 en_leak_up_05 0 {cwire}
cw_out_leak_up_05 out_leak_up_05 0 {cwire}
cw_hold_leak_up_05 hold_leak_up_05 0 {cwire}
xbias_leak_dn_05 vdd 0 ref_clk icp_leak_dn_05 ibias_leak_dn_05 vmid_leak_dn_05 bc_bias
NP_load_leak_dn_05 ibias_leak_dn_05 ibias_leak_dn_05 vdd vdd pmos_lvt nfin=8 l=20n
xcp_leak_dn_05 vdd 0 up_leak_dn_05 upb_leak_dn_05 dn_leak_dn_05 dnb_leak_dn_05 icp_leak_dn_05 en_leak_dn_05 out_leak_dn_05 bc_cp
vup_leak_dn_05 up_leak_dn_05_s 0 {0*vdd}
rup_leak_dn_05 up_leak_dn_05_s up_leak_dn_05 2k
vupb_leak_dn_05 upb_leak_dn_05_s 0 {1*vdd}
rupb_leak_dn_05 upb_leak_dn_05_s upb_leak_dn_05 2k
vdn_leak_dn_05 dn_leak_dn_05_s 0 {1*vdd}
rdn_leak_dn_05 dn_leak_dn_05_s dn_leak_dn_05 2k
vdnb_leak_dn_05 dnb_leak_dn_05_s 0 {0*vdd}
rdnb_leak_dn_05 dnb_leak_dn_05_s dnb_leak_dn_05 2k
ven_leak_dn_05 en_leak_dn_05_s 0 {0*vdd}
ren_leak_dn_05 en_leak_dn_05_s en_leak_dn_05 2k
rhold_leak_dn_05 out_leak_dn_05 hold_leak_dn_05 10
vhold_leak_dn_05 hold_leak_dn_05 0 {0.5*vdd}
cw_icp_leak_dn_05 icp_leak_dn_05 0 {cwire}
cw_ibias_leak_dn_05 ibias_leak_dn_05 0 {cwire}
cw_vmid_leak_dn_05 vmid_leak_dn_05 0 {cwire}
cw_up_leak_dn_05 up_leak_dn_05 0 {cwire}
cw_upb_leak_dn_05 upb_leak_dn_05 0 {cwire}
cw_dn_leak_dn_05 dn_leak_dn_05 0 {cwire}
cw_dnb_leak_dn_05 dnb_leak_dn_05 0 {cwire}
cw_en_leak_dn_05 en_leak_dn_05 0 {cwire}
cw_out_leak_dn_05 out_leak_dn_05 0 {cwire}
cw_hold_leak_dn_05 hold_leak_dn_05 0 {cwire}
xbias_up_07 vdd 0 ref_clk icp_up_07 ibias_up_07 vmid_up_07 bc_bias
NP_load_up_07 ibias_up_07 ibias_up_07 vdd vdd pmos_lvt nfin=8 l=20n
xcp_up_07 vdd 0 up_up_07 upb_up_07 dn_up_07 dnb_up_07 icp_up_07 en_up_07 out_up_07 bc_cp
vup_up_07 up_up_07_s 0 {1*vdd}
rup_up_07 up_up_07_s up_up_07 2k
vupb_up_07 upb_up_07_s 0 {0*vdd}
rupb_up_07 upb_up_07_s upb_up_07 2k
vdn_up_07 dn_up_07_s 0 {0*vdd}
rdn_up_07 dn_up_07_s dn_up_07 2k
vdnb_up_07 dnb_up_07_s 0 {1*vdd}
rdnb_up_07 dnb_up_07_s dnb_up_07 2k
ven_up_07 en_up_07_s 0 {1*vdd}
ren_up_07 en_up_07_s en_up_07 2k
rhold_up_07 out_up_07 hold_up_07 10
vhold_up_07 hold_up_07 0 {0.7*vdd}
cw_icp_up_07 icp_up_07 0 {cwire}
cw_ibias_up_07 ibias_up_07 0 {cwire}
cw_vmid_up_07 vmid_up_07 0 {cwire}
cw_up_up_07 up_up_07 0 {cwire}
cw_upb_up_07 upb_up_07 0 {cwire}
cw_dn_up_07 dn_up_07 0 {cwire}
cw_dnb_up_07 dnb_up_07 0 {cwire}
cw_en_up_07 en_up_07 0 {cwire}
cw_out_up_07 out_up_07 0 {cwire}
cw_hold_up_07 hold_up_07 0 {cwire}
xbias_dn_07 vdd 0 ref_clk icp_dn_07 ibias_dn_07 vmid_dn_07 bc_bias
NP_load_dn_07 ibias_dn_07 ibias_dn_07 vdd vdd pmos_lvt nfin=8 l=20n
xcp_dn_07 vdd 0 up_dn_07 upb_dn_07 dn_dn_07 dnb_dn_07 icp_dn_07 en_dn_07 out_dn_07 bc_cp
vup_dn_07 up_dn_07_s 0 {0*vdd}
rup_dn_07 up_dn_07_s up_dn_07 2k
vupb_dn_07 upb_dn_07_s 0 {1*vdd}
rupb_dn_07 upb_dn_07_s upb_dn_07 2k
vdn_dn_07 dn_dn_07_s 0 {1*vdd}
rdn_dn_07 dn_dn_07_s dn_dn_07 2k
vdnb_dn_07 dnb_dn_07_s 0 {0*vdd}
rdnb_dn_07 dnb_dn_07_s dnb_dn_07 2k
ven_dn_07 en_dn_07_s 0 {1*vdd}
ren_dn_07 en_dn_07_s en_dn_07 2k
rhold_dn_07 out_dn_07 hold_dn_07 10
vhold_dn_07 hold_dn_07 0 {0.7*vdd}
cw_icp_dn_07 icp_dn_07 0 {cwire}
cw_ibias_dn_07 ibias_dn_07 0 {cwire}
cw_vmid_dn_07 vmid_dn_07 0 {cwire}
cw_up_dn_07 up_dn_07 0 {cwire}
cw_upb_dn_07 upb_dn_07 0 {cwire}
cw_dn_dn_07 dn_dn_07 0 {cwire}
cw_dnb_dn_07 dnb_dn_07 0 {cwire}
cw_en_dn_07 en_dn_07 0 {cwire}
cw_out_dn_07 out_dn_07 0 {cwire}
cw_hold_dn_07 hold_dn_07 0 {cwire}
xbias_off_07 vdd 0 ref_clk icp_off_07 ibias_off_07 vmid_off_07 bc_bias
NP_load_off_07 ibias_off_07 ibias_off_07 vdd vdd pmos_lvt nfin=8 l=20n
xcp_off_07 vdd 0 up_off_07 upb_off_07 dn_off_07 dnb_off_07 icp_off_07 en_off_07 out_off_07 bc_cp
vup_off_07 up_off_07_s 0 {0*vdd}
rup_off_07 up_off_07_s up_off_07 2k
vupb_off_07 upb_off_07_s 0 {1*vdd}
rupb_off_07 upb_off_07_s upb_off_07 2k
vdn_off_07 dn_off_07_s 0 {0*vdd}
rdn_off_07 dn_off_07_s dn_off_07 2k
vdnb_off_07 dnb_off_07_s 0 {1*vdd}
rdnb_off_07 dnb_off_07_s dnb_off_07 2k
ven_off_07 en_off_07_s 0 {1*vdd}
ren_off_07 en_off_07_s en_off_07 2k
rhold_off_07 out_off_07 hold_off_07 10
vhold_off_07 hold_off_07 0 {0.7*vdd}
cw_icp_off_07 icp_off_07 0 {cwire}
cw_ibias_off_07 ibias_off_07 0 {cwire}
cw_vmid_off_07 vmid_off_07 0 {cwire}
cw_up_off_07 up_off_07 0 {cwire}
cw_upb_off_07 upb_off_07 0 {cwire}
cw_dn_off_07 dn_off_07 0 {cwire}
cw_dnb_off_07 dnb_off_07 0 {cwire}
cw_en_off_07 en_off_07 0 {cwire}
cw_out_off_07 out_off_07 0 {cwire}
cw_hold_off_07 hold_off_07 0 {cwire}
xbias_leak_up_07 vdd 0 ref_clk icp_leak_up_07 ibias_leak_up_07 vmid_leak_up_07 bc_bias
NP_load_leak_up_07 ibias_leak_up_07 ibias_leak_up_07 vdd vdd pmos_lvt nfin=8 l=20n
xcp_leak_up_07 vdd 0 up_leak_up_07 upb_leak_up_07 dn_leak_up_07 dnb_leak_up_07 icp_leak_up_07 en_leak_up_07 out_leak_up_07 bc_cp
vup_leak_up_07 up_leak_up_07_s 0 {1*vdd}
rup_leak_up_07 up_leak_up_07_s up_leak_up_07 2k
vupb_leak_up_07 upb_leak_up_07_s 0 {0*vdd}
rupb_leak_up_07 upb_leak_up_07_s upb_leak_up_07 2k
vdn_leak_up_07 dn_leak_up_07_s 0 {0*vdd}
rdn_leak_up_07 dn_leak_up_07_s dn_leak_up_07 2k
vdnb_leak_up_07 dnb_leak_up_07_s 0 {1*vdd}
rdnb_leak_up_07 dnb_leak_up_07_s dnb_leak_up_07 2k
ven_leak_up_07 en_leak_up_07_s 0 {0*vdd}
ren_leak_up_07 en_leak_up_07_s en_leak_up_07 2k
rhold_leak_up_07 out_leak_up_07 hold_leak_up_07 10
vhold_leak_up_07 hold_leak_up_07 0 {0.7*vdd}
cw_icp_leak_up_07 icp_leak_up_07 0 {cwire}
cw_ibias_leak_up_07 ibias_leak_up_07 0 {cwire}
cw_vmid_leak_up_07 vmid_leak_up_07 0 {cwire}
cw_up_leak_up_07 up_leak_up_07 0 {cwire}
cw_upb_leak_up_07 upb_leak_up_07 0 {cwire}
cw_dn_leak_up_07 dn_leak_up_07 0 {cwire}
cw_dnb_leak_up_07 dnb_leak_up_07 0 {cwire}
cw_en_leak_up_07 en_leak_up_07 0 {cwire}
cw_out_leak_up_07 out_leak_up_07 0 {cwire}
cw_hold_leak_up_07 hold_leak_up_07 0 {cwire}
xbias_leak_dn_07 vdd 0 ref_clk icp_leak_dn_07 ibias_leak_dn_07 vmid_leak_dn_07 bc_bias
NP_load_leak_dn_07 ibias_leak_dn_07 ibias_leak_dn_07 vdd vdd pmos_lvt nfin=8 l=20n
xcp_leak_dn_07 vdd 0 up_leak_dn_07 upb_leak_dn_07 dn_leak_dn_07 dnb_leak_dn_07 icp_leak_dn_07 en_leak_dn_07 out_leak_dn_07 bc_cp
vup_leak_dn_07 up_leak_dn_07_s 0 {0*vdd}
rup_leak_dn_07 up_leak_dn_07_s up_leak_dn_07 2k
vupb_leak_dn_07 upb_leak_dn_07_s 0 {1*vdd}
rupb_leak_dn_07 upb_leak_dn_07_s upb_leak_dn_07 2k
vdn_leak_dn_07 dn_leak_dn_07_s 0 {1*vdd}
rdn_leak_dn_07 dn_leak_dn_07_s dn_leak_dn_07 2k
vdnb_leak_dn_07 dnb_leak_dn_07_s 0 {0*vdd}
rdnb_leak_dn_07 dnb_leak_dn_07_s dnb_leak_dn_07 2k
ven_leak_dn_07 en_leak_dn_07_s 0 {0*vdd}
ren_leak_dn_07 en_leak_dn_07_s en_leak_dn_07 2k
rhold_leak_dn_07 out_leak_dn_07 hold_leak_dn_07 10
vhold_leak_dn_07 hold_leak_dn_07 0 {0.7*vdd}
cw_icp_leak_dn_07 icp_leak_dn_07 0 {cwire}
cw_ibias_leak_dn_07 ibias_leak_dn_07 0 {cwire}
cw_vmid_leak_dn_07 vmid_leak_dn_07 0 {cwire}
cw_up_leak_dn_07 up_leak_dn_07 0 {cwire}
cw_upb_leak_dn_07 upb_leak_dn_07 0 {cwire}
cw_dn_leak_dn_07 dn_leak_dn_07 0 {cwire}
cw_dnb_leak_dn_07 dnb_leak_dn_07 0 {cwire}
cw_en_leak_dn_07 en_leak_dn_07 0 {cwire}
cw_out_leak_dn_07 out_leak_dn_07 0 {cwire}
cw_hold_leak_dn_07 hold_leak_dn_07 0 {cwire}

.options method=trap
.control
set num_threads=1
let max_step = 10e-12
tran $&max_step 100n 0 $&max_step uic
let stop_time = time[length(time) - 1]
if stop_time < 99.9e-9
  echo "Error: the run stopped at $&stop_time s"
  quit 1
end

* held currents, averaged over 84 to 96 ns on a uniform grid; every current is rounded to the 1 pA
* of abstol, which is all the digits that the simulator resolves
linearize
let first = floor(84e-9 / max_step + 0.5)
let last = floor(96e-9 / max_step + 0.5)
if time[first] > 84.01e-9
  echo "Error: the uniform grid does not start at 0"
  quit 1
end
let i_up_03 = floor(mean(i(vhold_up_03)[first,last]) * 1e12 + 0.5) * 1e-12
let i_dn_03 = floor(mean(i(vhold_dn_03)[first,last]) * 1e12 + 0.5) * 1e-12
let i_off_03 = floor(mean(i(vhold_off_03)[first,last]) * 1e12 + 0.5) * 1e-12
let i_leak_up_03 = floor(mean(i(vhold_leak_up_03)[first,last]) * 1e12 + 0.5) * 1e-12
let i_leak_dn_03 = floor(mean(i(vhold_leak_dn_03)[first,last]) * 1e12 + 0.5) * 1e-12
let i_up_05 = floor(mean(i(vhold_up_05)[first,last]) * 1e12 + 0.5) * 1e-12
let i_dn_05 = floor(mean(i(vhold_dn_05)[first,last]) * 1e12 + 0.5) * 1e-12
let i_off_05 = floor(mean(i(vhold_off_05)[first,last]) * 1e12 + 0.5) * 1e-12
let i_leak_up_05 = floor(mean(i(vhold_leak_up_05)[first,last]) * 1e12 + 0.5) * 1e-12
let i_leak_dn_05 = floor(mean(i(vhold_leak_dn_05)[first,last]) * 1e12 + 0.5) * 1e-12
let i_up_07 = floor(mean(i(vhold_up_07)[first,last]) * 1e12 + 0.5) * 1e-12
let i_dn_07 = floor(mean(i(vhold_dn_07)[first,last]) * 1e12 + 0.5) * 1e-12
let i_off_07 = floor(mean(i(vhold_off_07)[first,last]) * 1e12 + 0.5) * 1e-12
let i_leak_up_07 = floor(mean(i(vhold_leak_up_07)[first,last]) * 1e12 + 0.5) * 1e-12
let i_leak_dn_07 = floor(mean(i(vhold_leak_dn_07)[first,last]) * 1e12 + 0.5) * 1e-12
let iup_03 = i_up_03 - i_off_03
let iup_05 = i_up_05 - i_off_05
let iup_07 = i_up_07 - i_off_07
let idn_03 = i_off_03 - i_dn_03
let idn_05 = i_off_05 - i_dn_05
let idn_07 = i_off_07 - i_dn_07
let icp_up_ua = iup_05 * 1e6
let icp_dn_ua = idn_05 * 1e6
let mismatch = vector(3)
let mismatch[0] = 200 * abs(iup_03 - idn_03) / (iup_03 + idn_03)
let mismatch[1] = 200 * abs(iup_05 - idn_05) / (iup_05 + idn_05)
let mismatch[2] = 200 * abs(iup_07 - idn_07) / (iup_07 + idn_07)
let cp_mismatch_pct = vecmax(mismatch)
let leaks = vector(9)
let leaks[0] = abs(i_leak_up_03)
let leaks[1] = abs(i_leak_up_05)
let leaks[2] = abs(i_leak_up_07)
let leaks[3] = abs(i_leak_dn_03)
let leaks[4] = abs(i_leak_dn_05)
let leaks[5] = abs(i_leak_dn_07)
let leaks[6] = abs(i_off_03)
let leaks[7] = abs(i_off_05)
let leaks[8] = abs(i_off_07)
let cp_off_leak_na = vecmax(leaks) * 1e9
print i_up_03 i_dn_03 i_off_03 i_leak_up_03 i_leak_dn_03 i_up_05 i_dn_05 i_off_05 i_leak_up_05 i_leak_dn_05 i_up_07 i_dn_07 i_off_07 i_leak_up_07 i_leak_dn_07
print icp_up_ua icp_dn_ua cp_mismatch_pct cp_off_leak_na
.endc

.end
