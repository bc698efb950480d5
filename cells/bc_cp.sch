v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=icp}
C {devices/ipin.sym} -300 210 0 0 {name=p8 lab=cp_en}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=cp_out}
T {icp diode and up source: 2 x 24 fins in series, 1:1 from icp, saturated down to 0.13 V across them} 0 -60 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 0 0 0 {name=NP_ref_top model=pmos_lvt nfin=24}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 200 0 0 0 {name=NP_ref model=pmos_lvt nfin=24}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 400 0 0 0 {name=NP_src_top model=pmos_lvt nfin=24}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=src_mid}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 600 0 0 0 {name=NP_src model=pmos_lvt nfin=24}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=src_mid}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {up switches: 8 fins; the dump path repeats the out path's two devices so src sits at the same voltage in both states} 0 240 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 300 0 0 {name=NP_up_out model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=up_x}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 200 300 0 0 {name=NP_up_en model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 220 270 0 1 {name=l21 sig_type=std_logic lab=cp_out}
C {devices/lab_pin.sym} 180 300 0 0 {name=l22 sig_type=std_logic lab=cp_enb}
C {devices/lab_pin.sym} 220 330 0 1 {name=l23 sig_type=std_logic lab=up_x}
C {devices/lab_pin.sym} 220 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 400 300 0 0 {name=NP_up_dump model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 420 270 0 1 {name=l25 sig_type=std_logic lab=up_y}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 420 330 0 1 {name=l27 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 420 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 600 300 0 0 {name=NP_up_dump_on model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 620 270 0 1 {name=l29 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 330 0 1 {name=l31 sig_type=std_logic lab=up_y}
C {devices/lab_pin.sym} 620 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 800 300 0 0 {name=NP_up_idle model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 820 270 0 1 {name=l33 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=cp_en}
C {devices/lab_pin.sym} 820 330 0 1 {name=l35 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 820 300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {dn switches: as the up side} 0 540 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 600 0 0 {name=NN_dn_out model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 570 0 1 {name=l37 sig_type=std_logic lab=dn_x}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=snk}
C {devices/lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 200 600 0 0 {name=NN_dn_en model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 220 570 0 1 {name=l41 sig_type=std_logic lab=cp_out}
C {devices/lab_pin.sym} 180 600 0 0 {name=l42 sig_type=std_logic lab=cp_en}
C {devices/lab_pin.sym} 220 630 0 1 {name=l43 sig_type=std_logic lab=dn_x}
C {devices/lab_pin.sym} 220 600 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 400 600 0 0 {name=NN_dn_dump model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 420 570 0 1 {name=l45 sig_type=std_logic lab=dn_y}
C {devices/lab_pin.sym} 380 600 0 0 {name=l46 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 420 630 0 1 {name=l47 sig_type=std_logic lab=snk}
C {devices/lab_pin.sym} 420 600 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 600 0 0 {name=NN_dn_dump_on model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 620 570 0 1 {name=l49 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 580 600 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 630 0 1 {name=l51 sig_type=std_logic lab=dn_y}
C {devices/lab_pin.sym} 620 600 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 800 600 0 0 {name=NN_dn_idle model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 820 570 0 1 {name=l53 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 780 600 0 0 {name=l54 sig_type=std_logic lab=cp_enb}
C {devices/lab_pin.sym} 820 630 0 1 {name=l55 sig_type=std_logic lab=snk}
C {devices/lab_pin.sym} 820 600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {sink: 2 x 24 fins in series, gate set by the replica loop} 0 840 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 900 0 0 {name=NN_snk model=nmos_lvt nfin=24}
C {devices/lab_pin.sym} 20 870 0 1 {name=l57 sig_type=std_logic lab=snk}
C {devices/lab_pin.sym} -20 900 0 0 {name=l58 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 930 0 1 {name=l59 sig_type=std_logic lab=snk_mid}
C {devices/lab_pin.sym} 20 900 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 200 900 0 0 {name=NN_snk_bot model=nmos_lvt nfin=24}
C {devices/lab_pin.sym} 220 870 0 1 {name=l61 sig_type=std_logic lab=snk_mid}
C {devices/lab_pin.sym} 180 900 0 0 {name=l62 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 930 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 900 0 1 {name=l64 sig_type=std_logic lab=vss}
T {replica: an eighth of source, sink and switches (3 and 1 fins), always on} 0 1140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1200 0 0 {name=NP_rep_top model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l65 sig_type=std_logic lab=rep_src_mid}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l66 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 200 1200 0 0 {name=NP_rep model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l69 sig_type=std_logic lab=rep_src}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l70 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l71 sig_type=std_logic lab=rep_src_mid}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 400 1200 0 0 {name=NP_rep_sw model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l73 sig_type=std_logic lab=rep_x}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l75 sig_type=std_logic lab=rep_src}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 600 1200 0 0 {name=NP_rep_sw_en model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l77 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l79 sig_type=std_logic lab=rep_x}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 800 1200 0 0 {name=NN_rep_sw_en model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l81 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l83 sig_type=std_logic lab=rep_y}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1000 1200 0 0 {name=NN_rep_sw model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l85 sig_type=std_logic lab=rep_y}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l87 sig_type=std_logic lab=rep_snk}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 1350 0 0 {name=NN_rep model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l89 sig_type=std_logic lab=rep_snk}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l90 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l91 sig_type=std_logic lab=rep_snk_mid}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 200 1350 0 0 {name=NN_rep_bot model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 220 1320 0 1 {name=l93 sig_type=std_logic lab=rep_snk_mid}
C {devices/lab_pin.sym} 180 1350 0 0 {name=l94 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 1380 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1350 0 1 {name=l96 sig_type=std_logic lab=vss}
T {replica amplifier: holds rep at cp_out through the sink gate; 0.8 uA tail, 1-fin loads stacked to cut the offset, 30 fF from nbias to rep} 0 1590 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1650 0 0 {name=NP_mtail_top model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l97 sig_type=std_logic lab=mtail_mid}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l98 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 200 1650 0 0 {name=NP_mtail model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 1620 0 1 {name=l101 sig_type=std_logic lab=mtail}
C {devices/lab_pin.sym} 180 1650 0 0 {name=l102 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} 220 1680 0 1 {name=l103 sig_type=std_logic lab=mtail_mid}
C {devices/lab_pin.sym} 220 1650 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 400 1650 0 0 {name=NP_match_rep model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 1620 0 1 {name=l105 sig_type=std_logic lab=match_diode}
C {devices/lab_pin.sym} 380 1650 0 0 {name=l106 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 420 1680 0 1 {name=l107 sig_type=std_logic lab=mtail}
C {devices/lab_pin.sym} 420 1650 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 600 1650 0 0 {name=NP_match_out model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 1620 0 1 {name=l109 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 580 1650 0 0 {name=l110 sig_type=std_logic lab=cp_out}
C {devices/lab_pin.sym} 620 1680 0 1 {name=l111 sig_type=std_logic lab=mtail}
C {devices/lab_pin.sym} 620 1650 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 800 1650 0 0 {name=NN_match_diode model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 1620 0 1 {name=l113 sig_type=std_logic lab=match_diode}
C {devices/lab_pin.sym} 780 1650 0 0 {name=l114 sig_type=std_logic lab=match_diode}
C {devices/lab_pin.sym} 820 1680 0 1 {name=l115 sig_type=std_logic lab=match_diode_mid}
C {devices/lab_pin.sym} 820 1650 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1000 1650 0 0 {name=NN_match_diode_bot model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 1620 0 1 {name=l117 sig_type=std_logic lab=match_diode_mid}
C {devices/lab_pin.sym} 980 1650 0 0 {name=l118 sig_type=std_logic lab=match_diode}
C {devices/lab_pin.sym} 1020 1680 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1650 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 1800 0 0 {name=NN_match_mirror model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l121 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l122 sig_type=std_logic lab=match_diode}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l123 sig_type=std_logic lab=match_mirror_mid}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 200 1800 0 0 {name=NN_match_mirror_bot model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l125 sig_type=std_logic lab=match_mirror_mid}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l126 sig_type=std_logic lab=match_diode}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1800 0 0 {name=C_comp value="\{30f*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l129 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l130 sig_type=std_logic lab=rep}
T {dump buffer: unity-gain follower of cp_out, 3.3 uA tail, 200 fF holds dump through a one-sided pulse} 0 2040 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 2100 0 0 {name=NP_btail_top model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l131 sig_type=std_logic lab=btail_mid}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l132 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 200 2100 0 0 {name=NP_btail model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 220 2070 0 1 {name=l135 sig_type=std_logic lab=btail}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l136 sig_type=std_logic lab=icp}
C {devices/lab_pin.sym} 220 2130 0 1 {name=l137 sig_type=std_logic lab=btail_mid}
C {devices/lab_pin.sym} 220 2100 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 400 2100 0 0 {name=NP_buf_in model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l139 sig_type=std_logic lab=buf_diode}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l140 sig_type=std_logic lab=cp_out}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l141 sig_type=std_logic lab=btail}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 600 2100 0 0 {name=NP_buf_fb model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 2070 0 1 {name=l143 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l144 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 620 2130 0 1 {name=l145 sig_type=std_logic lab=btail}
C {devices/lab_pin.sym} 620 2100 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 800 2100 0 0 {name=NN_buf_diode model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l147 sig_type=std_logic lab=buf_diode}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l148 sig_type=std_logic lab=buf_diode}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1000 2100 0 0 {name=NN_buf_mirror model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 2070 0 1 {name=l151 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l152 sig_type=std_logic lab=buf_diode}
C {devices/lab_pin.sym} 1020 2130 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2100 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2250 0 0 {name=C_dump value="\{200f*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 0 2220 0 0 {name=l155 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 0 2280 0 0 {name=l156 sig_type=std_logic lab=vss}
T {enable} 0 2490 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 2550 0 0 {name=NP_enable model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 2520 0 1 {name=l157 sig_type=std_logic lab=cp_enb}
C {devices/lab_pin.sym} -20 2550 0 0 {name=l158 sig_type=std_logic lab=cp_en}
C {devices/lab_pin.sym} 20 2580 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2550 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 200 2550 0 0 {name=NN_enable model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 2520 0 1 {name=l161 sig_type=std_logic lab=cp_enb}
C {devices/lab_pin.sym} 180 2550 0 0 {name=l162 sig_type=std_logic lab=cp_en}
C {devices/lab_pin.sym} 220 2580 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2550 0 1 {name=l164 sig_type=std_logic lab=vss}
