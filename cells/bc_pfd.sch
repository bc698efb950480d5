v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=ref_pdd}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=fbg}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=pfd_rst}
C {devices/opin.sym} -300 150 0 0 {name=p6 lab=up}
C {devices/opin.sym} -300 180 0 0 {name=p7 lab=upb}
C {devices/opin.sym} -300 210 0 0 {name=p8 lab=dn}
C {devices/opin.sym} -300 240 0 0 {name=p9 lab=dnb}
C {devices/opin.sym} -300 270 0 0 {name=p10 lab=err_up}
C {devices/opin.sym} -300 300 0 0 {name=p11 lab=err_dn}
C {sym/DFFASRHQNx1_ASAP7_75t_L.sym} 0 0 0 0 {name=Xflop_up}
C {devices/lab_pin.sym} 0 120 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=ref_pdd}
C {devices/lab_pin.sym} -60 20 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 40 0 0 {name=l5 sig_type=std_logic lab=rst_up_n}
C {devices/lab_pin.sym} -60 60 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 0 0 1 {name=l7 sig_type=std_logic lab=qn_up}
T {kit flop with asynchronous clear} 70 -45 0 0 0.15 0.15 {}
C {sym/NOR2xp33_ASAP7_75t_L.sym} 400 0 0 0 {name=Xreset_up}
C {devices/lab_pin.sym} 400 80 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -40 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 0 0 0 {name=l10 sig_type=std_logic lab=both_late}
C {devices/lab_pin.sym} 340 20 0 0 {name=l11 sig_type=std_logic lab=pfd_rst}
C {devices/lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=rst_up_n}
T {one clear gate a flop, as in the replica} 470 -45 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 300 0 0 {name=NN_up_pass model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=qn_up}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=up_pass}
C {devices/lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {pass gate matches the delay of one inverter} 70 255 0 0 0.15 0.15 {}
C {sym/pfet.sym} 100 300 0 0 {name=NP_up_pass model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 120 270 0 1 {name=l17 sig_type=std_logic lab=qn_up}
C {devices/lab_pin.sym} 80 300 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 330 0 1 {name=l19 sig_type=std_logic lab=up_pass}
C {devices/lab_pin.sym} 120 300 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 400 300 0 0 {name=NP_up_out model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=up_pass}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {2 fins: 10 ps edge into 4 fins of pump gate} 470 255 0 0 0.15 0.15 {}
C {sym/nfet.sym} 500 300 0 0 {name=NN_up_out model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 520 270 0 1 {name=l25 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 480 300 0 0 {name=l26 sig_type=std_logic lab=up_pass}
C {devices/lab_pin.sym} 520 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 600 0 0 {name=NP_up_mid model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 570 0 1 {name=l29 sig_type=std_logic lab=up_mid}
C {devices/lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=qn_up}
C {devices/lab_pin.sym} 20 630 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {3 fins n, 2 fins p: the pair crosses within 1.5 ps} 70 555 0 0 0.15 0.15 {}
C {sym/nfet.sym} 100 600 0 0 {name=NN_up_mid model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 120 570 0 1 {name=l33 sig_type=std_logic lab=up_mid}
C {devices/lab_pin.sym} 80 600 0 0 {name=l34 sig_type=std_logic lab=qn_up}
C {devices/lab_pin.sym} 120 630 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 600 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 600 0 0 {name=NP_up_outb model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 570 0 1 {name=l37 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 380 600 0 0 {name=l38 sig_type=std_logic lab=up_mid}
C {devices/lab_pin.sym} 420 630 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 600 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 500 600 0 0 {name=NN_up_outb model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 520 570 0 1 {name=l41 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 480 600 0 0 {name=l42 sig_type=std_logic lab=up_mid}
C {devices/lab_pin.sym} 520 630 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 600 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 900 0 0 {name=NP_up_keep model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 870 0 1 {name=l45 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} -20 900 0 0 {name=l46 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 20 930 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {1 fin keepers pull the crossings of the pair together} 70 855 0 0 0.15 0.15 {}
C {sym/nfet.sym} 100 900 0 0 {name=NN_up_keep model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 120 870 0 1 {name=l49 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 80 900 0 0 {name=l50 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 120 930 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 900 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 900 0 0 {name=NP_up_keepb model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 870 0 1 {name=l53 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 380 900 0 0 {name=l54 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 420 930 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 900 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 500 900 0 0 {name=NN_up_keepb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 520 870 0 1 {name=l57 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 480 900 0 0 {name=l58 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 520 930 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 900 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sym/DFFHQNx1_ASAP7_75t_L.sym} 0 1200 0 0 {name=Xerror_up}
C {devices/lab_pin.sym} 0 1280 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 1160 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 1200 0 0 {name=l63 sig_type=std_logic lab=clk_up}
C {devices/lab_pin.sym} -60 1220 0 0 {name=l64 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l65 sig_type=std_logic lab=err_up}
T {samples the complement output at tau_win and holds for a cycle} 70 1155 0 0 0.15 0.15 {}
C {sym/DFFASRHQNx1_ASAP7_75t_L.sym} 0 1500 0 0 {name=Xreplica_up}
C {devices/lab_pin.sym} 0 1620 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 1460 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 1500 0 0 {name=l68 sig_type=std_logic lab=ref_pdd}
C {devices/lab_pin.sym} -60 1520 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 1540 0 0 {name=l70 sig_type=std_logic lab=rep_up_rst_n}
C {devices/lab_pin.sym} -60 1560 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 1500 0 1 {name=l72 sig_type=std_logic lab=rep_up_qn}
T {replica flop clears itself through a copy of the reset path} 70 1455 0 0 0.15 0.15 {}
C {sym/NOR2xp33_ASAP7_75t_L.sym} 400 1500 0 0 {name=Xreplica_up_and}
C {devices/lab_pin.sym} 400 1580 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 1460 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 1500 0 0 {name=l75 sig_type=std_logic lab=rep_up_qn}
C {devices/lab_pin.sym} 340 1520 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 1500 0 1 {name=l77 sig_type=std_logic lab=rep_up_both}
C {sym/INVx1_ASAP7_75t_L.sym} 0 1800 0 0 {name=Xrep_up_delay1}
C {devices/lab_pin.sym} 0 1860 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 1760 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 1800 0 0 {name=l80 sig_type=std_logic lab=rep_up_both}
C {devices/lab_pin.sym} 60 1800 0 1 {name=l81 sig_type=std_logic lab=rep_up_delay1}
C {sym/INVx1_ASAP7_75t_L.sym} 160 1800 0 0 {name=Xrep_up_delay2}
C {devices/lab_pin.sym} 160 1860 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 1760 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 1800 0 0 {name=l84 sig_type=std_logic lab=rep_up_delay1}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l85 sig_type=std_logic lab=rep_up_delay2}
C {sym/INVx1_ASAP7_75t_L.sym} 320 1800 0 0 {name=Xrep_up_delay3}
C {devices/lab_pin.sym} 320 1860 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1760 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 1800 0 0 {name=l88 sig_type=std_logic lab=rep_up_delay2}
C {devices/lab_pin.sym} 380 1800 0 1 {name=l89 sig_type=std_logic lab=rep_up_delay3}
C {sym/INVx1_ASAP7_75t_L.sym} 480 1800 0 0 {name=Xrep_up_delay4}
C {devices/lab_pin.sym} 480 1860 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 1760 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l92 sig_type=std_logic lab=rep_up_delay3}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l93 sig_type=std_logic lab=rep_up_late}
C {sym/NOR2xp33_ASAP7_75t_L.sym} 800 1800 0 0 {name=Xreplica_up_reset}
C {devices/lab_pin.sym} 800 1880 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1760 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 1800 0 0 {name=l96 sig_type=std_logic lab=rep_up_late}
C {devices/lab_pin.sym} 740 1820 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1800 0 1 {name=l98 sig_type=std_logic lab=rep_up_rst_n}
C {sym/NOR2xp33_ASAP7_75t_L.sym} 1100 1800 0 0 {name=Xreplica_up_fanout}
C {devices/lab_pin.sym} 1100 1880 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1760 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 1800 0 0 {name=l101 sig_type=std_logic lab=rep_up_late}
C {devices/lab_pin.sym} 1040 1820 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 1800 0 1 {name=l103 sig_type=std_logic lab=rep_up_spare}
T {the reset delay drives two clear gates} 1170 1755 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 2100 0 0 {name=NN_rep_up_pass model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l104 sig_type=std_logic lab=rep_up_qn}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l106 sig_type=std_logic lab=rep_up_pass}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 100 2100 0 0 {name=NP_rep_up_pass model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 120 2070 0 1 {name=l108 sig_type=std_logic lab=rep_up_qn}
C {devices/lab_pin.sym} 80 2100 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 2130 0 1 {name=l110 sig_type=std_logic lab=rep_up_pass}
C {devices/lab_pin.sym} 120 2100 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 400 2100 0 0 {name=NP_rep_up_out model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l112 sig_type=std_logic lab=rep_up_out}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l113 sig_type=std_logic lab=rep_up_pass}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 500 2100 0 0 {name=NN_rep_up_out model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 520 2070 0 1 {name=l116 sig_type=std_logic lab=rep_up_out}
C {devices/lab_pin.sym} 480 2100 0 0 {name=l117 sig_type=std_logic lab=rep_up_pass}
C {devices/lab_pin.sym} 520 2130 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 2100 0 1 {name=l119 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 2400 0 0 {name=NP_rep_up_mid model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l120 sig_type=std_logic lab=rep_up_mid}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l121 sig_type=std_logic lab=rep_up_qn}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 100 2400 0 0 {name=NN_rep_up_mid model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 120 2370 0 1 {name=l124 sig_type=std_logic lab=rep_up_mid}
C {devices/lab_pin.sym} 80 2400 0 0 {name=l125 sig_type=std_logic lab=rep_up_qn}
C {devices/lab_pin.sym} 120 2430 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 2400 0 1 {name=l127 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 2400 0 0 {name=NP_rep_up_outb model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l128 sig_type=std_logic lab=rep_up_outb}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l129 sig_type=std_logic lab=rep_up_mid}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 500 2400 0 0 {name=NN_rep_up_outb model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 520 2370 0 1 {name=l132 sig_type=std_logic lab=rep_up_outb}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l133 sig_type=std_logic lab=rep_up_mid}
C {devices/lab_pin.sym} 520 2430 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 2400 0 1 {name=l135 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 2700 0 0 {name=NP_rep_up_keep model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l136 sig_type=std_logic lab=rep_up_outb}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l137 sig_type=std_logic lab=rep_up_out}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 100 2700 0 0 {name=NN_rep_up_keep model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 120 2670 0 1 {name=l140 sig_type=std_logic lab=rep_up_outb}
C {devices/lab_pin.sym} 80 2700 0 0 {name=l141 sig_type=std_logic lab=rep_up_out}
C {devices/lab_pin.sym} 120 2730 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 2700 0 1 {name=l143 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 2700 0 0 {name=NP_rep_up_keepb model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 2670 0 1 {name=l144 sig_type=std_logic lab=rep_up_out}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l145 sig_type=std_logic lab=rep_up_outb}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 2700 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 500 2700 0 0 {name=NN_rep_up_keepb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 520 2670 0 1 {name=l148 sig_type=std_logic lab=rep_up_out}
C {devices/lab_pin.sym} 480 2700 0 0 {name=l149 sig_type=std_logic lab=rep_up_outb}
C {devices/lab_pin.sym} 520 2730 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 2700 0 1 {name=l151 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 3000 0 0 {name=NN_rep_up_load model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l153 sig_type=std_logic lab=rep_up_out}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l155 sig_type=std_logic lab=vss}
T {pump gate, 4 fins} 70 2955 0 0 0.15 0.15 {}
C {sym/nfet.sym} 300 3000 0 0 {name=NN_rep_up_loadb model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 320 2970 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l157 sig_type=std_logic lab=rep_up_outb}
C {devices/lab_pin.sym} 320 3030 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 3000 0 1 {name=l159 sig_type=std_logic lab=vss}
C {sym/INVx1_ASAP7_75t_L.sym} 600 3000 0 0 {name=Xreplica_up_sample}
C {devices/lab_pin.sym} 600 3060 0 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 2960 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 3000 0 0 {name=l162 sig_type=std_logic lab=rep_up_outb}
C {devices/lab_pin.sym} 660 3000 0 1 {name=l163 sig_type=std_logic lab=rep_up_sample}
T {stands in for the error flop's data input} 670 2955 0 0 0.15 0.15 {}
C {sym/INVx1_ASAP7_75t_L.sym} 0 3300 0 0 {name=Xwindow_up_delay1}
C {devices/lab_pin.sym} 0 3360 0 0 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 3260 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 3300 0 0 {name=l166 sig_type=std_logic lab=rep_up_out}
C {devices/lab_pin.sym} 60 3300 0 1 {name=l167 sig_type=std_logic lab=window_up_delay1}
T {extra inverters give the 20 ps beyond the reset} 70 3255 0 0 0.15 0.15 {}
C {sym/INVx1_ASAP7_75t_L.sym} 160 3300 0 0 {name=Xwindow_up_delay2}
C {devices/lab_pin.sym} 160 3360 0 0 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 3260 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 3300 0 0 {name=l170 sig_type=std_logic lab=window_up_delay1}
C {devices/lab_pin.sym} 220 3300 0 1 {name=l171 sig_type=std_logic lab=window_up_delay2}
C {sym/INVx1_ASAP7_75t_L.sym} 320 3300 0 0 {name=Xwindow_up_delay3}
C {devices/lab_pin.sym} 320 3360 0 0 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 3260 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 3300 0 0 {name=l174 sig_type=std_logic lab=window_up_delay2}
C {devices/lab_pin.sym} 380 3300 0 1 {name=l175 sig_type=std_logic lab=clk_up}
C {sym/DFFASRHQNx1_ASAP7_75t_L.sym} 0 3600 0 0 {name=Xflop_dn}
C {devices/lab_pin.sym} 0 3720 0 0 {name=l176 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 3560 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 3600 0 0 {name=l178 sig_type=std_logic lab=fbg}
C {devices/lab_pin.sym} -60 3620 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 3640 0 0 {name=l180 sig_type=std_logic lab=rst_dn_n}
C {devices/lab_pin.sym} -60 3660 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 3600 0 1 {name=l182 sig_type=std_logic lab=qn_dn}
T {kit flop with asynchronous clear} 70 3555 0 0 0.15 0.15 {}
C {sym/NOR2xp33_ASAP7_75t_L.sym} 400 3600 0 0 {name=Xreset_dn}
C {devices/lab_pin.sym} 400 3680 0 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 3560 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 3600 0 0 {name=l185 sig_type=std_logic lab=both_late}
C {devices/lab_pin.sym} 340 3620 0 0 {name=l186 sig_type=std_logic lab=pfd_rst}
C {devices/lab_pin.sym} 460 3600 0 1 {name=l187 sig_type=std_logic lab=rst_dn_n}
T {one clear gate a flop, as in the replica} 470 3555 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 3900 0 0 {name=NN_dn_pass model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l188 sig_type=std_logic lab=qn_dn}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3930 0 1 {name=l190 sig_type=std_logic lab=dn_pass}
C {devices/lab_pin.sym} 20 3900 0 1 {name=l191 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 100 3900 0 0 {name=NP_dn_pass model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 120 3870 0 1 {name=l192 sig_type=std_logic lab=qn_dn}
C {devices/lab_pin.sym} 80 3900 0 0 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 3930 0 1 {name=l194 sig_type=std_logic lab=dn_pass}
C {devices/lab_pin.sym} 120 3900 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 400 3900 0 0 {name=NP_dn_out model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 3870 0 1 {name=l196 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 380 3900 0 0 {name=l197 sig_type=std_logic lab=dn_pass}
C {devices/lab_pin.sym} 420 3930 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 3900 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 500 3900 0 0 {name=NN_dn_out model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 520 3870 0 1 {name=l200 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 480 3900 0 0 {name=l201 sig_type=std_logic lab=dn_pass}
C {devices/lab_pin.sym} 520 3930 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 3900 0 1 {name=l203 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 4200 0 0 {name=NP_dn_mid model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 4170 0 1 {name=l204 sig_type=std_logic lab=dn_mid}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l205 sig_type=std_logic lab=qn_dn}
C {devices/lab_pin.sym} 20 4230 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 4200 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 100 4200 0 0 {name=NN_dn_mid model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 120 4170 0 1 {name=l208 sig_type=std_logic lab=dn_mid}
C {devices/lab_pin.sym} 80 4200 0 0 {name=l209 sig_type=std_logic lab=qn_dn}
C {devices/lab_pin.sym} 120 4230 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 4200 0 1 {name=l211 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 4200 0 0 {name=NP_dn_outb model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 4170 0 1 {name=l212 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 380 4200 0 0 {name=l213 sig_type=std_logic lab=dn_mid}
C {devices/lab_pin.sym} 420 4230 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 4200 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 500 4200 0 0 {name=NN_dn_outb model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 520 4170 0 1 {name=l216 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 480 4200 0 0 {name=l217 sig_type=std_logic lab=dn_mid}
C {devices/lab_pin.sym} 520 4230 0 1 {name=l218 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 4200 0 1 {name=l219 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 4500 0 0 {name=NP_dn_keep model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 4470 0 1 {name=l220 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} -20 4500 0 0 {name=l221 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 20 4530 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 4500 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 100 4500 0 0 {name=NN_dn_keep model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 120 4470 0 1 {name=l224 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 80 4500 0 0 {name=l225 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 120 4530 0 1 {name=l226 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 4500 0 1 {name=l227 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 4500 0 0 {name=NP_dn_keepb model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 4470 0 1 {name=l228 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 380 4500 0 0 {name=l229 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 420 4530 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 4500 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 500 4500 0 0 {name=NN_dn_keepb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 520 4470 0 1 {name=l232 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 480 4500 0 0 {name=l233 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 520 4530 0 1 {name=l234 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 4500 0 1 {name=l235 sig_type=std_logic lab=vss}
C {sym/DFFHQNx1_ASAP7_75t_L.sym} 0 4800 0 0 {name=Xerror_dn}
C {devices/lab_pin.sym} 0 4880 0 0 {name=l236 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 4760 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 4800 0 0 {name=l238 sig_type=std_logic lab=clk_dn}
C {devices/lab_pin.sym} -60 4820 0 0 {name=l239 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 60 4800 0 1 {name=l240 sig_type=std_logic lab=err_dn}
T {samples the complement output at tau_win and holds for a cycle} 70 4755 0 0 0.15 0.15 {}
C {sym/DFFASRHQNx1_ASAP7_75t_L.sym} 0 5100 0 0 {name=Xreplica_dn}
C {devices/lab_pin.sym} 0 5220 0 0 {name=l241 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 5060 0 0 {name=l242 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 5100 0 0 {name=l243 sig_type=std_logic lab=fbg}
C {devices/lab_pin.sym} -60 5120 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 5140 0 0 {name=l245 sig_type=std_logic lab=rep_dn_rst_n}
C {devices/lab_pin.sym} -60 5160 0 0 {name=l246 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 5100 0 1 {name=l247 sig_type=std_logic lab=rep_dn_qn}
T {replica flop clears itself through a copy of the reset path} 70 5055 0 0 0.15 0.15 {}
C {sym/NOR2xp33_ASAP7_75t_L.sym} 400 5100 0 0 {name=Xreplica_dn_and}
C {devices/lab_pin.sym} 400 5180 0 0 {name=l248 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 5060 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 5120 0 0 {name=l250 sig_type=std_logic lab=rep_dn_qn}
C {devices/lab_pin.sym} 340 5100 0 0 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 5100 0 1 {name=l252 sig_type=std_logic lab=rep_dn_both}
C {sym/INVx1_ASAP7_75t_L.sym} 0 5400 0 0 {name=Xrep_dn_delay1}
C {devices/lab_pin.sym} 0 5460 0 0 {name=l253 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 5360 0 0 {name=l254 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 5400 0 0 {name=l255 sig_type=std_logic lab=rep_dn_both}
C {devices/lab_pin.sym} 60 5400 0 1 {name=l256 sig_type=std_logic lab=rep_dn_delay1}
C {sym/INVx1_ASAP7_75t_L.sym} 160 5400 0 0 {name=Xrep_dn_delay2}
C {devices/lab_pin.sym} 160 5460 0 0 {name=l257 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 5360 0 0 {name=l258 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 5400 0 0 {name=l259 sig_type=std_logic lab=rep_dn_delay1}
C {devices/lab_pin.sym} 220 5400 0 1 {name=l260 sig_type=std_logic lab=rep_dn_delay2}
C {sym/INVx1_ASAP7_75t_L.sym} 320 5400 0 0 {name=Xrep_dn_delay3}
C {devices/lab_pin.sym} 320 5460 0 0 {name=l261 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 5360 0 0 {name=l262 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 5400 0 0 {name=l263 sig_type=std_logic lab=rep_dn_delay2}
C {devices/lab_pin.sym} 380 5400 0 1 {name=l264 sig_type=std_logic lab=rep_dn_delay3}
C {sym/INVx1_ASAP7_75t_L.sym} 480 5400 0 0 {name=Xrep_dn_delay4}
C {devices/lab_pin.sym} 480 5460 0 0 {name=l265 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 5360 0 0 {name=l266 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 5400 0 0 {name=l267 sig_type=std_logic lab=rep_dn_delay3}
C {devices/lab_pin.sym} 540 5400 0 1 {name=l268 sig_type=std_logic lab=rep_dn_late}
C {sym/NOR2xp33_ASAP7_75t_L.sym} 800 5400 0 0 {name=Xreplica_dn_reset}
C {devices/lab_pin.sym} 800 5480 0 0 {name=l269 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 5360 0 0 {name=l270 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 5400 0 0 {name=l271 sig_type=std_logic lab=rep_dn_late}
C {devices/lab_pin.sym} 740 5420 0 0 {name=l272 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 5400 0 1 {name=l273 sig_type=std_logic lab=rep_dn_rst_n}
C {sym/NOR2xp33_ASAP7_75t_L.sym} 1100 5400 0 0 {name=Xreplica_dn_fanout}
C {devices/lab_pin.sym} 1100 5480 0 0 {name=l274 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 5360 0 0 {name=l275 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 5400 0 0 {name=l276 sig_type=std_logic lab=rep_dn_late}
C {devices/lab_pin.sym} 1040 5420 0 0 {name=l277 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 5400 0 1 {name=l278 sig_type=std_logic lab=rep_dn_spare}
T {the reset delay drives two clear gates} 1170 5355 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 5700 0 0 {name=NN_rep_dn_pass model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 5670 0 1 {name=l279 sig_type=std_logic lab=rep_dn_qn}
C {devices/lab_pin.sym} -20 5700 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 5730 0 1 {name=l281 sig_type=std_logic lab=rep_dn_pass}
C {devices/lab_pin.sym} 20 5700 0 1 {name=l282 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 100 5700 0 0 {name=NP_rep_dn_pass model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 120 5670 0 1 {name=l283 sig_type=std_logic lab=rep_dn_qn}
C {devices/lab_pin.sym} 80 5700 0 0 {name=l284 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 5730 0 1 {name=l285 sig_type=std_logic lab=rep_dn_pass}
C {devices/lab_pin.sym} 120 5700 0 1 {name=l286 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 400 5700 0 0 {name=NP_rep_dn_out model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 5670 0 1 {name=l287 sig_type=std_logic lab=rep_dn_out}
C {devices/lab_pin.sym} 380 5700 0 0 {name=l288 sig_type=std_logic lab=rep_dn_pass}
C {devices/lab_pin.sym} 420 5730 0 1 {name=l289 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 5700 0 1 {name=l290 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 500 5700 0 0 {name=NN_rep_dn_out model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 520 5670 0 1 {name=l291 sig_type=std_logic lab=rep_dn_out}
C {devices/lab_pin.sym} 480 5700 0 0 {name=l292 sig_type=std_logic lab=rep_dn_pass}
C {devices/lab_pin.sym} 520 5730 0 1 {name=l293 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 5700 0 1 {name=l294 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 6000 0 0 {name=NP_rep_dn_mid model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 5970 0 1 {name=l295 sig_type=std_logic lab=rep_dn_mid}
C {devices/lab_pin.sym} -20 6000 0 0 {name=l296 sig_type=std_logic lab=rep_dn_qn}
C {devices/lab_pin.sym} 20 6030 0 1 {name=l297 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 6000 0 1 {name=l298 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 100 6000 0 0 {name=NN_rep_dn_mid model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 120 5970 0 1 {name=l299 sig_type=std_logic lab=rep_dn_mid}
C {devices/lab_pin.sym} 80 6000 0 0 {name=l300 sig_type=std_logic lab=rep_dn_qn}
C {devices/lab_pin.sym} 120 6030 0 1 {name=l301 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 6000 0 1 {name=l302 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 6000 0 0 {name=NP_rep_dn_outb model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 5970 0 1 {name=l303 sig_type=std_logic lab=rep_dn_outb}
C {devices/lab_pin.sym} 380 6000 0 0 {name=l304 sig_type=std_logic lab=rep_dn_mid}
C {devices/lab_pin.sym} 420 6030 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 6000 0 1 {name=l306 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 500 6000 0 0 {name=NN_rep_dn_outb model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 520 5970 0 1 {name=l307 sig_type=std_logic lab=rep_dn_outb}
C {devices/lab_pin.sym} 480 6000 0 0 {name=l308 sig_type=std_logic lab=rep_dn_mid}
C {devices/lab_pin.sym} 520 6030 0 1 {name=l309 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 6000 0 1 {name=l310 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 6300 0 0 {name=NP_rep_dn_keep model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 6270 0 1 {name=l311 sig_type=std_logic lab=rep_dn_outb}
C {devices/lab_pin.sym} -20 6300 0 0 {name=l312 sig_type=std_logic lab=rep_dn_out}
C {devices/lab_pin.sym} 20 6330 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 6300 0 1 {name=l314 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 100 6300 0 0 {name=NN_rep_dn_keep model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 120 6270 0 1 {name=l315 sig_type=std_logic lab=rep_dn_outb}
C {devices/lab_pin.sym} 80 6300 0 0 {name=l316 sig_type=std_logic lab=rep_dn_out}
C {devices/lab_pin.sym} 120 6330 0 1 {name=l317 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 6300 0 1 {name=l318 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 6300 0 0 {name=NP_rep_dn_keepb model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 6270 0 1 {name=l319 sig_type=std_logic lab=rep_dn_out}
C {devices/lab_pin.sym} 380 6300 0 0 {name=l320 sig_type=std_logic lab=rep_dn_outb}
C {devices/lab_pin.sym} 420 6330 0 1 {name=l321 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 6300 0 1 {name=l322 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 500 6300 0 0 {name=NN_rep_dn_keepb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 520 6270 0 1 {name=l323 sig_type=std_logic lab=rep_dn_out}
C {devices/lab_pin.sym} 480 6300 0 0 {name=l324 sig_type=std_logic lab=rep_dn_outb}
C {devices/lab_pin.sym} 520 6330 0 1 {name=l325 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 6300 0 1 {name=l326 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 6600 0 0 {name=NN_rep_dn_load model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 6570 0 1 {name=l327 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 6600 0 0 {name=l328 sig_type=std_logic lab=rep_dn_out}
C {devices/lab_pin.sym} 20 6630 0 1 {name=l329 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 6600 0 1 {name=l330 sig_type=std_logic lab=vss}
T {pump gate, 4 fins} 70 6555 0 0 0.15 0.15 {}
C {sym/nfet.sym} 300 6600 0 0 {name=NN_rep_dn_loadb model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 320 6570 0 1 {name=l331 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 6600 0 0 {name=l332 sig_type=std_logic lab=rep_dn_outb}
C {devices/lab_pin.sym} 320 6630 0 1 {name=l333 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 6600 0 1 {name=l334 sig_type=std_logic lab=vss}
C {sym/INVx1_ASAP7_75t_L.sym} 600 6600 0 0 {name=Xreplica_dn_sample}
C {devices/lab_pin.sym} 600 6660 0 0 {name=l335 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 6560 0 0 {name=l336 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 6600 0 0 {name=l337 sig_type=std_logic lab=rep_dn_outb}
C {devices/lab_pin.sym} 660 6600 0 1 {name=l338 sig_type=std_logic lab=rep_dn_sample}
T {stands in for the error flop's data input} 670 6555 0 0 0.15 0.15 {}
C {sym/INVx1_ASAP7_75t_L.sym} 0 6900 0 0 {name=Xwindow_dn_delay1}
C {devices/lab_pin.sym} 0 6960 0 0 {name=l339 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 6860 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 6900 0 0 {name=l341 sig_type=std_logic lab=rep_dn_out}
C {devices/lab_pin.sym} 60 6900 0 1 {name=l342 sig_type=std_logic lab=window_dn_delay1}
T {extra inverters give the 20 ps beyond the reset} 70 6855 0 0 0.15 0.15 {}
C {sym/INVx1_ASAP7_75t_L.sym} 160 6900 0 0 {name=Xwindow_dn_delay2}
C {devices/lab_pin.sym} 160 6960 0 0 {name=l343 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 6860 0 0 {name=l344 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 6900 0 0 {name=l345 sig_type=std_logic lab=window_dn_delay1}
C {devices/lab_pin.sym} 220 6900 0 1 {name=l346 sig_type=std_logic lab=window_dn_delay2}
C {sym/INVx1_ASAP7_75t_L.sym} 320 6900 0 0 {name=Xwindow_dn_delay3}
C {devices/lab_pin.sym} 320 6960 0 0 {name=l347 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 6860 0 0 {name=l348 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 6900 0 0 {name=l349 sig_type=std_logic lab=window_dn_delay2}
C {devices/lab_pin.sym} 380 6900 0 1 {name=l350 sig_type=std_logic lab=clk_dn}
C {sym/NOR2xp33_ASAP7_75t_L.sym} 0 7200 0 0 {name=Xboth}
C {devices/lab_pin.sym} 0 7280 0 0 {name=l351 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 7160 0 0 {name=l352 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 7200 0 0 {name=l353 sig_type=std_logic lab=qn_up}
C {devices/lab_pin.sym} -60 7220 0 0 {name=l354 sig_type=std_logic lab=qn_dn}
C {devices/lab_pin.sym} 60 7200 0 1 {name=l355 sig_type=std_logic lab=both}
T {both outputs high} 70 7155 0 0 0.15 0.15 {}
C {sym/INVx1_ASAP7_75t_L.sym} 0 7500 0 0 {name=Xreset_delay1}
C {devices/lab_pin.sym} 0 7560 0 0 {name=l356 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 7460 0 0 {name=l357 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 7500 0 0 {name=l358 sig_type=std_logic lab=both}
C {devices/lab_pin.sym} 60 7500 0 1 {name=l359 sig_type=std_logic lab=reset_delay1}
T {inserted reset delay, about 25 ps} 70 7455 0 0 0.15 0.15 {}
C {sym/INVx1_ASAP7_75t_L.sym} 160 7500 0 0 {name=Xreset_delay2}
C {devices/lab_pin.sym} 160 7560 0 0 {name=l360 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 7460 0 0 {name=l361 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 7500 0 0 {name=l362 sig_type=std_logic lab=reset_delay1}
C {devices/lab_pin.sym} 220 7500 0 1 {name=l363 sig_type=std_logic lab=reset_delay2}
C {sym/INVx1_ASAP7_75t_L.sym} 320 7500 0 0 {name=Xreset_delay3}
C {devices/lab_pin.sym} 320 7560 0 0 {name=l364 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 7460 0 0 {name=l365 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 7500 0 0 {name=l366 sig_type=std_logic lab=reset_delay2}
C {devices/lab_pin.sym} 380 7500 0 1 {name=l367 sig_type=std_logic lab=reset_delay3}
C {sym/INVx1_ASAP7_75t_L.sym} 480 7500 0 0 {name=Xreset_delay4}
C {devices/lab_pin.sym} 480 7560 0 0 {name=l368 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 7460 0 0 {name=l369 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 7500 0 0 {name=l370 sig_type=std_logic lab=reset_delay3}
C {devices/lab_pin.sym} 540 7500 0 1 {name=l371 sig_type=std_logic lab=both_late}
