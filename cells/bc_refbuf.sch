v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=ref_in}
C {devices/opin.sym} -200 90 0 0 {name=p4 lab=refp}
C {devices/opin.sym} -200 120 0 0 {name=p5 lab=refn}
C {devices/opin.sym} -200 150 0 0 {name=p6 lab=ref_pd}
C {devices/opin.sym} -200 180 0 0 {name=p7 lab=ref_clk}
C {sym/pfet.sym} 0 200 0 0 {name=NP_input model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=ref_bar}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {2 fins: light load on the slow reference net} -20 245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 200 0 0 {name=NN_input model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 sig_type=std_logic lab=ref_bar}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 220 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 200 0 0 {name=NP_sharp model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 420 170 0 1 {name=l9 sig_type=std_logic lab=ref_buf}
C {devices/lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=ref_bar}
C {devices/lab_pin.sym} 420 230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {6/4 fins: restores the 50 ps input edge and drives both branches} 380 245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 200 0 0 {name=NN_sharp model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 620 170 0 1 {name=l13 sig_type=std_logic lab=ref_buf}
C {devices/lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=ref_bar}
C {devices/lab_pin.sym} 620 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 800 200 0 0 {name=NN_pass model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 820 170 0 1 {name=l17 sig_type=std_logic lab=true1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 230 0 1 {name=l19 sig_type=std_logic lab=ref_buf}
C {devices/lab_pin.sym} 820 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {always-on pass gate stands for one inverter delay} 780 245 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1000 200 0 0 {name=NP_pass model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l21 sig_type=std_logic lab=true1}
C {devices/lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l23 sig_type=std_logic lab=ref_buf}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1200 200 0 0 {name=NP_comp1 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l25 sig_type=std_logic lab=comp1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l26 sig_type=std_logic lab=ref_buf}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {3 fins: same load as the pass gate} 1180 245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1400 200 0 0 {name=NN_comp1 model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l29 sig_type=std_logic lab=comp1}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l30 sig_type=std_logic lab=ref_buf}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 420 0 0 {name=NP_true2 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 390 0 1 {name=l33 sig_type=std_logic lab=true2}
C {devices/lab_pin.sym} -20 420 0 0 {name=l34 sig_type=std_logic lab=true1}
C {devices/lab_pin.sym} 20 450 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 420 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {8/6 fins: fanout of three into the output stage} -20 465 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 420 0 0 {name=NN_true2 model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 220 390 0 1 {name=l37 sig_type=std_logic lab=true2}
C {devices/lab_pin.sym} 180 420 0 0 {name=l38 sig_type=std_logic lab=true1}
C {devices/lab_pin.sym} 220 450 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 420 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 420 0 0 {name=NP_comp2 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 420 390 0 1 {name=l41 sig_type=std_logic lab=comp2}
C {devices/lab_pin.sym} 380 420 0 0 {name=l42 sig_type=std_logic lab=comp1}
C {devices/lab_pin.sym} 420 450 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 420 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 600 420 0 0 {name=NN_comp2 model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 620 390 0 1 {name=l45 sig_type=std_logic lab=comp2}
C {devices/lab_pin.sym} 580 420 0 0 {name=l46 sig_type=std_logic lab=comp1}
C {devices/lab_pin.sym} 620 450 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 420 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 800 420 0 0 {name=NP_hold_true model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 390 0 1 {name=l49 sig_type=std_logic lab=comp2}
C {devices/lab_pin.sym} 780 420 0 0 {name=l50 sig_type=std_logic lab=true2}
C {devices/lab_pin.sym} 820 450 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 420 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {2 fins: weak cross-coupled pair aligns the phases} 780 465 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1000 420 0 0 {name=NN_hold_true model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l53 sig_type=std_logic lab=comp2}
C {devices/lab_pin.sym} 980 420 0 0 {name=l54 sig_type=std_logic lab=true2}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1200 420 0 0 {name=NP_hold_comp model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l57 sig_type=std_logic lab=true2}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l58 sig_type=std_logic lab=comp2}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1400 420 0 0 {name=NN_hold_comp model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l61 sig_type=std_logic lab=true2}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l62 sig_type=std_logic lab=comp2}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 640 0 0 {name=NP_refp model=pmos_lvt nfin=24}
C {devices/lab_pin.sym} 20 610 0 1 {name=l65 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} -20 640 0 0 {name=l66 sig_type=std_logic lab=true2}
C {devices/lab_pin.sym} 20 670 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 640 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {24/18 fins: mux, nat replica and trim detector gates of 60 fins on each output} -20 685 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 640 0 0 {name=NN_refp model=nmos_lvt nfin=18}
C {devices/lab_pin.sym} 220 610 0 1 {name=l69 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 180 640 0 0 {name=l70 sig_type=std_logic lab=true2}
C {devices/lab_pin.sym} 220 670 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 640 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 640 0 0 {name=NP_refn model=pmos_lvt nfin=24}
C {devices/lab_pin.sym} 420 610 0 1 {name=l73 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 380 640 0 0 {name=l74 sig_type=std_logic lab=comp2}
C {devices/lab_pin.sym} 420 670 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 640 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {equal driver on refn} 380 685 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 640 0 0 {name=NN_refn model=nmos_lvt nfin=18}
C {devices/lab_pin.sym} 620 610 0 1 {name=l77 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 580 640 0 0 {name=l78 sig_type=std_logic lab=comp2}
C {devices/lab_pin.sym} 620 670 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 640 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 800 640 0 0 {name=NP_tie_p model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 820 610 0 1 {name=l81 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 780 640 0 0 {name=l82 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 820 670 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 640 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {3 fins: output ties hold the crossing under unequal loads} 780 685 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1000 640 0 0 {name=NN_tie_p model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1020 610 0 1 {name=l85 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 980 640 0 0 {name=l86 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1200 640 0 0 {name=NP_tie_n model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l89 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l90 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1400 640 0 0 {name=NN_tie_n model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l93 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l94 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 640 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 860 0 0 {name=NP_pd1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 830 0 1 {name=l97 sig_type=std_logic lab=pd_bar}
C {devices/lab_pin.sym} -20 860 0 0 {name=l98 sig_type=std_logic lab=ref_buf}
C {devices/lab_pin.sym} 20 890 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 860 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {trim line input of 4 fins} -20 905 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 860 0 0 {name=NN_pd1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 830 0 1 {name=l101 sig_type=std_logic lab=pd_bar}
C {devices/lab_pin.sym} 180 860 0 0 {name=l102 sig_type=std_logic lab=ref_buf}
C {devices/lab_pin.sym} 220 890 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 860 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 860 0 0 {name=NP_pd2 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 420 830 0 1 {name=l105 sig_type=std_logic lab=ref_pd}
C {devices/lab_pin.sym} 380 860 0 0 {name=l106 sig_type=std_logic lab=pd_bar}
C {devices/lab_pin.sym} 420 890 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 860 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 600 860 0 0 {name=NN_pd2 model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 620 830 0 1 {name=l109 sig_type=std_logic lab=ref_pd}
C {devices/lab_pin.sym} 580 860 0 0 {name=l110 sig_type=std_logic lab=pd_bar}
C {devices/lab_pin.sym} 620 890 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 860 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 800 860 0 0 {name=NP_clk1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 830 0 1 {name=l113 sig_type=std_logic lab=clk_bar}
C {devices/lab_pin.sym} 780 860 0 0 {name=l114 sig_type=std_logic lab=ref_buf}
C {devices/lab_pin.sym} 820 890 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 860 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {taper of 3 into 20 fins of control logic} 780 905 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1000 860 0 0 {name=NN_clk1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l117 sig_type=std_logic lab=clk_bar}
C {devices/lab_pin.sym} 980 860 0 0 {name=l118 sig_type=std_logic lab=ref_buf}
C {devices/lab_pin.sym} 1020 890 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 860 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1200 860 0 0 {name=NP_clk2 model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l121 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 1180 860 0 0 {name=l122 sig_type=std_logic lab=clk_bar}
C {devices/lab_pin.sym} 1220 890 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 860 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1400 860 0 0 {name=NN_clk2 model=nmos_lvt nfin=5}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l125 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 1380 860 0 0 {name=l126 sig_type=std_logic lab=clk_bar}
C {devices/lab_pin.sym} 1420 890 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 860 0 1 {name=l128 sig_type=std_logic lab=vss}
