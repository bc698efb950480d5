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
T {up flop: 1-fin arm pull-up and 2-fin pull-down so rst wins; 2-fin set stack, 1-fin keepers switched off by ref_pdd and arm so they never fight an edge} 0 -60 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 0 0 0 {name=NP_up_arm_rst model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=arm_up_top}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 200 0 0 0 {name=NP_up_arm_clk model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=arm_up}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=ref_pdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=arm_up_top}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 400 0 0 0 {name=NN_up_arm_rst model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=arm_up}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 0 0 0 {name=NP_up_clear model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=set_up_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=arm_up}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 800 0 0 0 {name=NN_up_clk model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=set_up_n}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=ref_pdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=set_up_foot}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1000 0 0 0 {name=NN_up_keep model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 sig_type=std_logic lab=set_up_n}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 sig_type=std_logic lab=set_up_foot}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 150 0 0 {name=NN_up_set model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 120 0 1 {name=l25 sig_type=std_logic lab=set_up_foot}
C {devices/lab_pin.sym} -20 150 0 0 {name=l26 sig_type=std_logic lab=arm_up}
C {devices/lab_pin.sym} 20 180 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 200 150 0 0 {name=NP_up_keep_clk model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 120 0 1 {name=l29 sig_type=std_logic lab=keep_up}
C {devices/lab_pin.sym} 180 150 0 0 {name=l30 sig_type=std_logic lab=ref_pdd}
C {devices/lab_pin.sym} 220 180 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 150 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 400 150 0 0 {name=NP_up_keep model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 120 0 1 {name=l33 sig_type=std_logic lab=set_up_n}
C {devices/lab_pin.sym} 380 150 0 0 {name=l34 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 420 180 0 1 {name=l35 sig_type=std_logic lab=keep_up}
C {devices/lab_pin.sym} 420 150 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {dn flop: 1-fin arm pull-up and 2-fin pull-down so rst wins; 2-fin set stack, 1-fin keepers switched off by fbg and arm so they never fight an edge} 0 390 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 450 0 0 {name=NP_dn_arm_rst model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 420 0 1 {name=l37 sig_type=std_logic lab=arm_dn_top}
C {devices/lab_pin.sym} -20 450 0 0 {name=l38 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 480 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 450 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 200 450 0 0 {name=NP_dn_arm_clk model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 420 0 1 {name=l41 sig_type=std_logic lab=arm_dn}
C {devices/lab_pin.sym} 180 450 0 0 {name=l42 sig_type=std_logic lab=fbg}
C {devices/lab_pin.sym} 220 480 0 1 {name=l43 sig_type=std_logic lab=arm_dn_top}
C {devices/lab_pin.sym} 220 450 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 400 450 0 0 {name=NN_dn_arm_rst model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 420 0 1 {name=l45 sig_type=std_logic lab=arm_dn}
C {devices/lab_pin.sym} 380 450 0 0 {name=l46 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 420 480 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 450 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 450 0 0 {name=NP_dn_clear model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 420 0 1 {name=l49 sig_type=std_logic lab=set_dn_n}
C {devices/lab_pin.sym} 580 450 0 0 {name=l50 sig_type=std_logic lab=arm_dn}
C {devices/lab_pin.sym} 620 480 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 450 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 800 450 0 0 {name=NN_dn_clk model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 420 0 1 {name=l53 sig_type=std_logic lab=set_dn_n}
C {devices/lab_pin.sym} 780 450 0 0 {name=l54 sig_type=std_logic lab=fbg}
C {devices/lab_pin.sym} 820 480 0 1 {name=l55 sig_type=std_logic lab=set_dn_foot}
C {devices/lab_pin.sym} 820 450 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1000 450 0 0 {name=NN_dn_keep model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l57 sig_type=std_logic lab=set_dn_n}
C {devices/lab_pin.sym} 980 450 0 0 {name=l58 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l59 sig_type=std_logic lab=set_dn_foot}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 600 0 0 {name=NN_dn_set model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 570 0 1 {name=l61 sig_type=std_logic lab=set_dn_foot}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 sig_type=std_logic lab=arm_dn}
C {devices/lab_pin.sym} 20 630 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 200 600 0 0 {name=NP_dn_keep_clk model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 570 0 1 {name=l65 sig_type=std_logic lab=keep_dn}
C {devices/lab_pin.sym} 180 600 0 0 {name=l66 sig_type=std_logic lab=fbg}
C {devices/lab_pin.sym} 220 630 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 400 600 0 0 {name=NP_dn_keep model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 570 0 1 {name=l69 sig_type=std_logic lab=set_dn_n}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 420 630 0 1 {name=l71 sig_type=std_logic lab=keep_dn}
C {devices/lab_pin.sym} 420 600 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {outputs: 4/3 fins drive the 8-fin pump switches in about 8 ps} 0 840 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 900 0 0 {name=NP_up_out model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 870 0 1 {name=l73 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=set_up_n}
C {devices/lab_pin.sym} 20 930 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 200 900 0 0 {name=NN_up_out model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 220 870 0 1 {name=l77 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 180 900 0 0 {name=l78 sig_type=std_logic lab=set_up_n}
C {devices/lab_pin.sym} 220 930 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 900 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 900 0 0 {name=NP_upb_out model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 420 870 0 1 {name=l81 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 380 900 0 0 {name=l82 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 420 930 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 900 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 600 900 0 0 {name=NN_upb_out model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 620 870 0 1 {name=l85 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 580 900 0 0 {name=l86 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 620 930 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 900 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 800 900 0 0 {name=NP_dn_out model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 820 870 0 1 {name=l89 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 780 900 0 0 {name=l90 sig_type=std_logic lab=set_dn_n}
C {devices/lab_pin.sym} 820 930 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 900 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1000 900 0 0 {name=NN_dn_out model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l93 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 980 900 0 0 {name=l94 sig_type=std_logic lab=set_dn_n}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 1050 0 0 {name=NP_dnb_out model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l97 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l98 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 200 1050 0 0 {name=NN_dnb_out model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 220 1020 0 1 {name=l101 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 180 1050 0 0 {name=l102 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 220 1080 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1050 0 1 {name=l104 sig_type=std_logic lab=vss}
T {reset: NOR of the set nodes, two inverters and the pfd_rst NOR give 24 ps from both to rst at tt} 0 1290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1350 0 0 {name=NP_both_up model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l105 sig_type=std_logic lab=both_top}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l106 sig_type=std_logic lab=set_up_n}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 200 1350 0 0 {name=NP_both_dn model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 1320 0 1 {name=l109 sig_type=std_logic lab=both}
C {devices/lab_pin.sym} 180 1350 0 0 {name=l110 sig_type=std_logic lab=set_dn_n}
C {devices/lab_pin.sym} 220 1380 0 1 {name=l111 sig_type=std_logic lab=both_top}
C {devices/lab_pin.sym} 220 1350 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 400 1350 0 0 {name=NN_both_up model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 1320 0 1 {name=l113 sig_type=std_logic lab=both}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l114 sig_type=std_logic lab=set_up_n}
C {devices/lab_pin.sym} 420 1380 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 1350 0 0 {name=NN_both_dn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 1320 0 1 {name=l117 sig_type=std_logic lab=both}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l118 sig_type=std_logic lab=set_dn_n}
C {devices/lab_pin.sym} 620 1380 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1350 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 800 1350 0 0 {name=NP_delay1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 1320 0 1 {name=l121 sig_type=std_logic lab=both_b}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l122 sig_type=std_logic lab=both}
C {devices/lab_pin.sym} 820 1380 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1350 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1000 1350 0 0 {name=NN_delay1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 1320 0 1 {name=l125 sig_type=std_logic lab=both_b}
C {devices/lab_pin.sym} 980 1350 0 0 {name=l126 sig_type=std_logic lab=both}
C {devices/lab_pin.sym} 1020 1380 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1350 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 1500 0 0 {name=NP_delay2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l129 sig_type=std_logic lab=both_late}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l130 sig_type=std_logic lab=both_b}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 200 1500 0 0 {name=NN_delay2 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l133 sig_type=std_logic lab=both_late}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l134 sig_type=std_logic lab=both_b}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 1500 0 0 {name=NP_rst_late model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l137 sig_type=std_logic lab=rst_top}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l138 sig_type=std_logic lab=both_late}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 600 1500 0 0 {name=NP_rst_ext model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l141 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l142 sig_type=std_logic lab=pfd_rst}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l143 sig_type=std_logic lab=rst_top}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 800 1500 0 0 {name=NN_rst_late model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l145 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l146 sig_type=std_logic lab=both_late}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1000 1500 0 0 {name=NN_rst_ext model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l149 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l150 sig_type=std_logic lab=pfd_rst}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 1650 0 0 {name=NP_rst model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l153 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l154 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 200 1650 0 0 {name=NN_rst model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 1620 0 1 {name=l157 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 180 1650 0 0 {name=l158 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 220 1680 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1650 0 1 {name=l160 sig_type=std_logic lab=vss}
T {sample clock: up delayed by three stages and 0.08 fF, so err_up needs fbg 18 ps late at tt; dn_late delays dn by one stage for err_dn} 0 1890 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1950 0 0 {name=NP_sample1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l161 sig_type=std_logic lab=sample1}
C {devices/lab_pin.sym} -20 1950 0 0 {name=l162 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 200 1950 0 0 {name=NN_sample1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 1920 0 1 {name=l165 sig_type=std_logic lab=sample1}
C {devices/lab_pin.sym} 180 1950 0 0 {name=l166 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 220 1980 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1950 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1950 0 0 {name=C_sample1 value="\{0.08f*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 400 1920 0 0 {name=l169 sig_type=std_logic lab=sample1}
C {devices/lab_pin.sym} 400 1980 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 1950 0 0 {name=NP_sample2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 1920 0 1 {name=l171 sig_type=std_logic lab=sample2}
C {devices/lab_pin.sym} 580 1950 0 0 {name=l172 sig_type=std_logic lab=sample1}
C {devices/lab_pin.sym} 620 1980 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1950 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 800 1950 0 0 {name=NN_sample2 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 1920 0 1 {name=l175 sig_type=std_logic lab=sample2}
C {devices/lab_pin.sym} 780 1950 0 0 {name=l176 sig_type=std_logic lab=sample1}
C {devices/lab_pin.sym} 820 1980 0 1 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1950 0 1 {name=l178 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 1950 0 0 {name=C_sample2 value="\{0.08f*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 1000 1920 0 0 {name=l179 sig_type=std_logic lab=sample2}
C {devices/lab_pin.sym} 1000 1980 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 2100 0 0 {name=NP_sample_clk model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l181 sig_type=std_logic lab=sample_clk}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l182 sig_type=std_logic lab=sample2}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 200 2100 0 0 {name=NN_sample_clk model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 2070 0 1 {name=l185 sig_type=std_logic lab=sample_clk}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l186 sig_type=std_logic lab=sample2}
C {devices/lab_pin.sym} 220 2130 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2100 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 2100 0 0 {name=NP_dn_late model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l189 sig_type=std_logic lab=dn_late}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l190 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 600 2100 0 0 {name=NN_dn_late model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 2070 0 1 {name=l193 sig_type=std_logic lab=dn_late}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l194 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 620 2130 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2100 0 1 {name=l196 sig_type=std_logic lab=vss}
T {clear: pfd_rst forces both error bits low} 0 2340 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 2400 0 0 {name=NP_clear_b model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l197 sig_type=std_logic lab=clear_b}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l198 sig_type=std_logic lab=pfd_rst}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 200 2400 0 0 {name=NN_clear_b model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 2370 0 1 {name=l201 sig_type=std_logic lab=clear_b}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l202 sig_type=std_logic lab=pfd_rst}
C {devices/lab_pin.sym} 220 2430 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2400 0 1 {name=l204 sig_type=std_logic lab=vss}
T {err_up: TSPC flop sampling set_dn_n on the sample clock, 1-fin keepers hold the output for a reference cycle} 0 2640 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 2700 0 0 {name=NP_err_up_in model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l205 sig_type=std_logic lab=err_up_in_top}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l206 sig_type=std_logic lab=set_dn_n}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 200 2700 0 0 {name=NP_err_up_in_clk model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 2670 0 1 {name=l209 sig_type=std_logic lab=err_up_in}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l210 sig_type=std_logic lab=sample_clk}
C {devices/lab_pin.sym} 220 2730 0 1 {name=l211 sig_type=std_logic lab=err_up_in_top}
C {devices/lab_pin.sym} 220 2700 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 400 2700 0 0 {name=NN_err_up_in model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 2670 0 1 {name=l213 sig_type=std_logic lab=err_up_in}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l214 sig_type=std_logic lab=set_dn_n}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 2700 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 2700 0 0 {name=NP_err_up_pre model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 2670 0 1 {name=l217 sig_type=std_logic lab=err_up_mid}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l218 sig_type=std_logic lab=sample_clk}
C {devices/lab_pin.sym} 620 2730 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 2700 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 800 2700 0 0 {name=NN_err_up_mid model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 2670 0 1 {name=l221 sig_type=std_logic lab=err_up_mid}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l222 sig_type=std_logic lab=err_up_in}
C {devices/lab_pin.sym} 820 2730 0 1 {name=l223 sig_type=std_logic lab=err_up_mid_foot}
C {devices/lab_pin.sym} 820 2700 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1000 2700 0 0 {name=NN_err_up_mid_clk model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1020 2670 0 1 {name=l225 sig_type=std_logic lab=err_up_mid_foot}
C {devices/lab_pin.sym} 980 2700 0 0 {name=l226 sig_type=std_logic lab=sample_clk}
C {devices/lab_pin.sym} 1020 2730 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2700 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 2850 0 0 {name=NP_err_up_q model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 2820 0 1 {name=l229 sig_type=std_logic lab=err_up_b}
C {devices/lab_pin.sym} -20 2850 0 0 {name=l230 sig_type=std_logic lab=err_up_mid}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 200 2850 0 0 {name=NN_err_up_q model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 2820 0 1 {name=l233 sig_type=std_logic lab=err_up_b}
C {devices/lab_pin.sym} 180 2850 0 0 {name=l234 sig_type=std_logic lab=err_up_mid}
C {devices/lab_pin.sym} 220 2880 0 1 {name=l235 sig_type=std_logic lab=err_up_foot}
C {devices/lab_pin.sym} 220 2850 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 400 2850 0 0 {name=NN_err_up_q_clk model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 2820 0 1 {name=l237 sig_type=std_logic lab=err_up_foot}
C {devices/lab_pin.sym} 380 2850 0 0 {name=l238 sig_type=std_logic lab=sample_clk}
C {devices/lab_pin.sym} 420 2880 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 2850 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 2850 0 0 {name=NN_err_up_keep model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 2820 0 1 {name=l241 sig_type=std_logic lab=err_up_foot}
C {devices/lab_pin.sym} 580 2850 0 0 {name=l242 sig_type=std_logic lab=err_up}
C {devices/lab_pin.sym} 620 2880 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2850 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 800 2850 0 0 {name=NP_err_up_keep_clk model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 2820 0 1 {name=l245 sig_type=std_logic lab=err_up_keep}
C {devices/lab_pin.sym} 780 2850 0 0 {name=l246 sig_type=std_logic lab=sample_clk}
C {devices/lab_pin.sym} 820 2880 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 2850 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1000 2850 0 0 {name=NP_err_up_keep model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 2820 0 1 {name=l249 sig_type=std_logic lab=err_up_b}
C {devices/lab_pin.sym} 980 2850 0 0 {name=l250 sig_type=std_logic lab=err_up}
C {devices/lab_pin.sym} 1020 2880 0 1 {name=l251 sig_type=std_logic lab=err_up_keep}
C {devices/lab_pin.sym} 1020 2850 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 0 3000 0 0 {name=NP_err_up_clear model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l253 sig_type=std_logic lab=err_up_b}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l254 sig_type=std_logic lab=clear_b}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 200 3000 0 0 {name=NP_err_up_out model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 2970 0 1 {name=l257 sig_type=std_logic lab=err_up}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l258 sig_type=std_logic lab=err_up_b}
C {devices/lab_pin.sym} 220 3030 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 3000 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 400 3000 0 0 {name=NN_err_up_out model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 2970 0 1 {name=l261 sig_type=std_logic lab=err_up}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l262 sig_type=std_logic lab=err_up_b}
C {devices/lab_pin.sym} 420 3030 0 1 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 3000 0 1 {name=l264 sig_type=std_logic lab=vss}
T {err_dn: TSPC flop sampling dn_late on ref_pdd, so fbg must lead by 19 ps at tt} 0 3240 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 3300 0 0 {name=NP_err_dn_in model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l265 sig_type=std_logic lab=err_dn_in_top}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l266 sig_type=std_logic lab=dn_late}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l268 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 200 3300 0 0 {name=NP_err_dn_in_clk model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 3270 0 1 {name=l269 sig_type=std_logic lab=err_dn_in}
C {devices/lab_pin.sym} 180 3300 0 0 {name=l270 sig_type=std_logic lab=ref_pdd}
C {devices/lab_pin.sym} 220 3330 0 1 {name=l271 sig_type=std_logic lab=err_dn_in_top}
C {devices/lab_pin.sym} 220 3300 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 400 3300 0 0 {name=NN_err_dn_in model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 3270 0 1 {name=l273 sig_type=std_logic lab=err_dn_in}
C {devices/lab_pin.sym} 380 3300 0 0 {name=l274 sig_type=std_logic lab=dn_late}
C {devices/lab_pin.sym} 420 3330 0 1 {name=l275 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 3300 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 3300 0 0 {name=NP_err_dn_pre model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 3270 0 1 {name=l277 sig_type=std_logic lab=err_dn_mid}
C {devices/lab_pin.sym} 580 3300 0 0 {name=l278 sig_type=std_logic lab=ref_pdd}
C {devices/lab_pin.sym} 620 3330 0 1 {name=l279 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 3300 0 1 {name=l280 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 800 3300 0 0 {name=NN_err_dn_mid model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 3270 0 1 {name=l281 sig_type=std_logic lab=err_dn_mid}
C {devices/lab_pin.sym} 780 3300 0 0 {name=l282 sig_type=std_logic lab=err_dn_in}
C {devices/lab_pin.sym} 820 3330 0 1 {name=l283 sig_type=std_logic lab=err_dn_mid_foot}
C {devices/lab_pin.sym} 820 3300 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1000 3300 0 0 {name=NN_err_dn_mid_clk model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1020 3270 0 1 {name=l285 sig_type=std_logic lab=err_dn_mid_foot}
C {devices/lab_pin.sym} 980 3300 0 0 {name=l286 sig_type=std_logic lab=ref_pdd}
C {devices/lab_pin.sym} 1020 3330 0 1 {name=l287 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 3300 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 3450 0 0 {name=NP_err_dn_q model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 3420 0 1 {name=l289 sig_type=std_logic lab=err_dn_b}
C {devices/lab_pin.sym} -20 3450 0 0 {name=l290 sig_type=std_logic lab=err_dn_mid}
C {devices/lab_pin.sym} 20 3480 0 1 {name=l291 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3450 0 1 {name=l292 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 200 3450 0 0 {name=NN_err_dn_q model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 3420 0 1 {name=l293 sig_type=std_logic lab=err_dn_b}
C {devices/lab_pin.sym} 180 3450 0 0 {name=l294 sig_type=std_logic lab=err_dn_mid}
C {devices/lab_pin.sym} 220 3480 0 1 {name=l295 sig_type=std_logic lab=err_dn_foot}
C {devices/lab_pin.sym} 220 3450 0 1 {name=l296 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 400 3450 0 0 {name=NN_err_dn_q_clk model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 3420 0 1 {name=l297 sig_type=std_logic lab=err_dn_foot}
C {devices/lab_pin.sym} 380 3450 0 0 {name=l298 sig_type=std_logic lab=ref_pdd}
C {devices/lab_pin.sym} 420 3480 0 1 {name=l299 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 3450 0 1 {name=l300 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 3450 0 0 {name=NN_err_dn_keep model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 3420 0 1 {name=l301 sig_type=std_logic lab=err_dn_foot}
C {devices/lab_pin.sym} 580 3450 0 0 {name=l302 sig_type=std_logic lab=err_dn}
C {devices/lab_pin.sym} 620 3480 0 1 {name=l303 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 3450 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 800 3450 0 0 {name=NP_err_dn_keep_clk model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 3420 0 1 {name=l305 sig_type=std_logic lab=err_dn_keep}
C {devices/lab_pin.sym} 780 3450 0 0 {name=l306 sig_type=std_logic lab=ref_pdd}
C {devices/lab_pin.sym} 820 3480 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 3450 0 1 {name=l308 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1000 3450 0 0 {name=NP_err_dn_keep model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 3420 0 1 {name=l309 sig_type=std_logic lab=err_dn_b}
C {devices/lab_pin.sym} 980 3450 0 0 {name=l310 sig_type=std_logic lab=err_dn}
C {devices/lab_pin.sym} 1020 3480 0 1 {name=l311 sig_type=std_logic lab=err_dn_keep}
C {devices/lab_pin.sym} 1020 3450 0 1 {name=l312 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 0 3600 0 0 {name=NP_err_dn_clear model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l313 sig_type=std_logic lab=err_dn_b}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l314 sig_type=std_logic lab=clear_b}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l315 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l316 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 200 3600 0 0 {name=NP_err_dn_out model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 3570 0 1 {name=l317 sig_type=std_logic lab=err_dn}
C {devices/lab_pin.sym} 180 3600 0 0 {name=l318 sig_type=std_logic lab=err_dn_b}
C {devices/lab_pin.sym} 220 3630 0 1 {name=l319 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 3600 0 1 {name=l320 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 400 3600 0 0 {name=NN_err_dn_out model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 3570 0 1 {name=l321 sig_type=std_logic lab=err_dn}
C {devices/lab_pin.sym} 380 3600 0 0 {name=l322 sig_type=std_logic lab=err_dn_b}
C {devices/lab_pin.sym} 420 3630 0 1 {name=l323 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 3600 0 1 {name=l324 sig_type=std_logic lab=vss}
