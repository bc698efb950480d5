v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -200 90 0 0 {name=p4 lab=clk_en}
C {devices/ipin.sym} -200 120 0 0 {name=p5 lab=fb}
C {devices/opin.sym} -200 150 0 0 {name=p6 lab=out}
C {sym/pfet.sym} 0 200 0 0 {name=NP_adjust1_switch model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=slow1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=adjust1_up}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {2 fins: switch next to the slow node} -20 245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 200 0 0 {name=NN_adjust1_switch model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 sig_type=std_logic lab=slow1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 230 0 1 {name=l7 sig_type=std_logic lab=adjust1_down}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 200 0 0 {name=NP_adjust1_control model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 420 170 0 1 {name=l9 sig_type=std_logic lab=adjust1_up}
C {devices/lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 420 230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {4 fins: vc trims rise against fall} 380 245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 200 0 0 {name=NN_adjust1_control model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 620 170 0 1 {name=l13 sig_type=std_logic lab=adjust1_down}
C {devices/lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 620 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 800 200 0 0 {name=NP_adjust1_fixed1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 170 0 1 {name=l17 sig_type=std_logic lab=adjust1_up}
C {devices/lab_pin.sym} 780 200 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 230 0 1 {name=l19 sig_type=std_logic lab=adjust1_upfix}
C {devices/lab_pin.sym} 820 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {stack of two: weak path keeps the stage alive at either end of vc} 780 245 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1000 200 0 0 {name=NP_adjust1_fixed2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l21 sig_type=std_logic lab=adjust1_upfix}
C {devices/lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1200 200 0 0 {name=NN_adjust1_fixed1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l25 sig_type=std_logic lab=adjust1_down}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l27 sig_type=std_logic lab=adjust1_downfix}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1400 200 0 0 {name=NN_adjust1_fixed2 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l29 sig_type=std_logic lab=adjust1_downfix}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 420 0 0 {name=C_adjust1 m=1 value="\{2f*cscale\}"}
C {devices/lab_pin.sym} 0 390 0 0 {name=l33 sig_type=std_logic lab=slow1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l34 sig_type=std_logic lab=vss}
T {2 fF: 36 to 68 % duty over vc at 3 GHz, ff} -20 465 0 0 0.15 0.15 {}
C {sym/pfet.sym} 200 420 0 0 {name=NP_restore1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 390 0 1 {name=l35 sig_type=std_logic lab=clock1}
C {devices/lab_pin.sym} 180 420 0 0 {name=l36 sig_type=std_logic lab=slow1}
C {devices/lab_pin.sym} 220 450 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 420 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {plain inverter so both stages trim the same way} 180 465 0 0 0.15 0.15 {}
C {sym/nfet.sym} 400 420 0 0 {name=NN_restore1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 390 0 1 {name=l39 sig_type=std_logic lab=clock1}
C {devices/lab_pin.sym} 380 420 0 0 {name=l40 sig_type=std_logic lab=slow1}
C {devices/lab_pin.sym} 420 450 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 420 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 420 0 0 {name=NP_adjust2_switch model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 390 0 1 {name=l43 sig_type=std_logic lab=slow2}
C {devices/lab_pin.sym} 580 420 0 0 {name=l44 sig_type=std_logic lab=clock1}
C {devices/lab_pin.sym} 620 450 0 1 {name=l45 sig_type=std_logic lab=adjust2_up}
C {devices/lab_pin.sym} 620 420 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {second stage doubles the range} 580 465 0 0 0.15 0.15 {}
C {sym/nfet.sym} 800 420 0 0 {name=NN_adjust2_switch model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 390 0 1 {name=l47 sig_type=std_logic lab=slow2}
C {devices/lab_pin.sym} 780 420 0 0 {name=l48 sig_type=std_logic lab=clock1}
C {devices/lab_pin.sym} 820 450 0 1 {name=l49 sig_type=std_logic lab=adjust2_down}
C {devices/lab_pin.sym} 820 420 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1000 420 0 0 {name=NP_adjust2_control model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l51 sig_type=std_logic lab=adjust2_up}
C {devices/lab_pin.sym} 980 420 0 0 {name=l52 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1200 420 0 0 {name=NN_adjust2_control model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l55 sig_type=std_logic lab=adjust2_down}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l56 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1400 420 0 0 {name=NP_adjust2_fixed1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l59 sig_type=std_logic lab=adjust2_up}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l61 sig_type=std_logic lab=adjust2_upfix}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 0 640 0 0 {name=NP_adjust2_fixed2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 610 0 1 {name=l63 sig_type=std_logic lab=adjust2_upfix}
C {devices/lab_pin.sym} -20 640 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 670 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 640 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 200 640 0 0 {name=NN_adjust2_fixed1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 610 0 1 {name=l67 sig_type=std_logic lab=adjust2_down}
C {devices/lab_pin.sym} 180 640 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 670 0 1 {name=l69 sig_type=std_logic lab=adjust2_downfix}
C {devices/lab_pin.sym} 220 640 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 400 640 0 0 {name=NN_adjust2_fixed2 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 610 0 1 {name=l71 sig_type=std_logic lab=adjust2_downfix}
C {devices/lab_pin.sym} 380 640 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 670 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 640 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 640 0 0 {name=C_adjust2 m=1 value="\{2f*cscale\}"}
C {devices/lab_pin.sym} 600 610 0 0 {name=l75 sig_type=std_logic lab=slow2}
C {devices/lab_pin.sym} 600 670 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 800 640 0 0 {name=NP_restore2 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 820 610 0 1 {name=l77 sig_type=std_logic lab=clock2}
C {devices/lab_pin.sym} 780 640 0 0 {name=l78 sig_type=std_logic lab=slow2}
C {devices/lab_pin.sym} 820 670 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 640 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {3 fins: clocks the gate and two flops} 780 685 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1000 640 0 0 {name=NN_restore2 model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1020 610 0 1 {name=l81 sig_type=std_logic lab=clock2}
C {devices/lab_pin.sym} 980 640 0 0 {name=l82 sig_type=std_logic lab=slow2}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sym/DFFHQNx1_ASAP7_75t_L.sym} 1200 640 0 0 {name=Xsync1}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 600 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 640 0 0 {name=l87 sig_type=std_logic lab=clock2}
C {devices/lab_pin.sym} 1140 660 0 0 {name=l88 sig_type=std_logic lab=clk_en}
C {devices/lab_pin.sym} 1260 640 0 1 {name=l89 sig_type=std_logic lab=sync1_n}
T {two flops on the ring clock take the asynchronous clk_en} 1180 685 0 0 0.15 0.15 {}
C {sym/DFFHQNx1_ASAP7_75t_L.sym} 1400 640 0 0 {name=Xsync2}
C {devices/lab_pin.sym} 1400 720 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 600 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 640 0 0 {name=l92 sig_type=std_logic lab=clock2}
C {devices/lab_pin.sym} 1340 660 0 0 {name=l93 sig_type=std_logic lab=sync1_n}
C {devices/lab_pin.sym} 1460 640 0 1 {name=l94 sig_type=std_logic lab=enable}
C {sym/ICGx1_ASAP7_75t_L.sym} 0 860 0 0 {name=Xgate}
C {devices/lab_pin.sym} 0 940 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 820 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 860 0 0 {name=l97 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} -60 880 0 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 900 0 0 {name=l99 sig_type=std_logic lab=clock2}
C {devices/lab_pin.sym} 60 860 0 1 {name=l100 sig_type=std_logic lab=out}
T {latch gate: whole pulses only, out low while disabled} -20 905 0 0 0.15 0.15 {}
C {sym/DFFHQNx1_ASAP7_75t_L.sym} 200 860 0 0 {name=Xsync3}
C {devices/lab_pin.sym} 200 940 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 820 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 860 0 0 {name=l103 sig_type=std_logic lab=clock2}
C {devices/lab_pin.sym} 140 880 0 0 {name=l104 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 260 860 0 1 {name=l105 sig_type=std_logic lab=late_n}
T {one cycle later: clears the pump flop after the last fb pulse} 180 905 0 0 0.15 0.15 {}
C {sym/pfet.sym} 400 860 0 0 {name=NP_late model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 830 0 1 {name=l106 sig_type=std_logic lab=enable_late}
C {devices/lab_pin.sym} 380 860 0 0 {name=l107 sig_type=std_logic lab=late_n}
C {devices/lab_pin.sym} 420 890 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 860 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 600 860 0 0 {name=NN_late model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 830 0 1 {name=l110 sig_type=std_logic lab=enable_late}
C {devices/lab_pin.sym} 580 860 0 0 {name=l111 sig_type=std_logic lab=late_n}
C {devices/lab_pin.sym} 620 890 0 1 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 860 0 1 {name=l113 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 800 860 0 0 {name=NP_next model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 830 0 1 {name=l114 sig_type=std_logic lab=enable_next}
C {devices/lab_pin.sym} 780 860 0 0 {name=l115 sig_type=std_logic lab=sync1_n}
C {devices/lab_pin.sym} 820 890 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 860 0 1 {name=l117 sig_type=std_logic lab=vdd}
T {gate state of the next cycle, settled before the fb edge that samples it} 780 905 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1000 860 0 0 {name=NN_next model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l118 sig_type=std_logic lab=enable_next}
C {devices/lab_pin.sym} 980 860 0 0 {name=l119 sig_type=std_logic lab=sync1_n}
C {devices/lab_pin.sym} 1020 890 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 860 0 1 {name=l121 sig_type=std_logic lab=vss}
C {sym/DFFASRHQNx1_ASAP7_75t_L.sym} 1200 860 0 0 {name=Xpump_start}
C {devices/lab_pin.sym} 1200 980 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 820 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 860 0 0 {name=l124 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1140 880 0 0 {name=l125 sig_type=std_logic lab=enable_next}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l126 sig_type=std_logic lab=enable_late}
C {devices/lab_pin.sym} 1140 920 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 860 0 1 {name=l128 sig_type=std_logic lab=pump_off}
T {pump runs from one fb rise to another: whole cycles only} 1180 905 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1400 860 0 0 {name=NP_pump_on model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l129 sig_type=std_logic lab=pump_on}
C {devices/lab_pin.sym} 1380 860 0 0 {name=l130 sig_type=std_logic lab=pump_off}
C {devices/lab_pin.sym} 1420 890 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 860 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 0 1080 0 0 {name=NN_pump_on model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l133 sig_type=std_logic lab=pump_on}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l134 sig_type=std_logic lab=pump_off}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 200 1080 0 0 {name=NP_bias1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 1050 0 1 {name=l137 sig_type=std_logic lab=bias_p1}
C {devices/lab_pin.sym} 180 1080 0 0 {name=l138 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 220 1110 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1080 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {self-biased diode stack, 3 uA at tt} 180 1125 0 0 0.15 0.15 {}
C {sym/pfet.sym} 400 1080 0 0 {name=NP_bias2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 1050 0 1 {name=l141 sig_type=std_logic lab=bias_p2}
C {devices/lab_pin.sym} 380 1080 0 0 {name=l142 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 1110 0 1 {name=l143 sig_type=std_logic lab=bias_p1}
C {devices/lab_pin.sym} 420 1080 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 600 1080 0 0 {name=NP_bias3 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l145 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 580 1080 0 0 {name=l146 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 620 1110 0 1 {name=l147 sig_type=std_logic lab=bias_p2}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 800 1080 0 0 {name=NN_bias1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 1050 0 1 {name=l149 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 780 1080 0 0 {name=l150 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 820 1110 0 1 {name=l151 sig_type=std_logic lab=bias_n1}
C {devices/lab_pin.sym} 820 1080 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1000 1080 0 0 {name=NN_bias2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1020 1050 0 1 {name=l153 sig_type=std_logic lab=bias_n1}
C {devices/lab_pin.sym} 980 1080 0 0 {name=l154 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1020 1110 0 1 {name=l155 sig_type=std_logic lab=bias_n2}
C {devices/lab_pin.sym} 1020 1080 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 1080 0 0 {name=NN_bias3 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1220 1050 0 1 {name=l157 sig_type=std_logic lab=bias_n2}
C {devices/lab_pin.sym} 1180 1080 0 0 {name=l158 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1220 1110 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1080 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 1080 0 0 {name=C_mid m=1 value="\{20f*cscale\}"}
C {devices/lab_pin.sym} 1400 1050 0 0 {name=l161 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1400 1110 0 0 {name=l162 sig_type=std_logic lab=vss}
T {holds the mirror gates against fb coupling} 1380 1125 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 1300 0 0 {name=NP_source1 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l163 sig_type=std_logic lab=source_p1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l164 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l165 sig_type=std_logic lab=pump_p}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {stacks of 4 fins: 3.6 uA at tt with high output resistance} -20 1345 0 0 0.15 0.15 {}
C {sym/pfet.sym} 200 1300 0 0 {name=NP_source2 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l167 sig_type=std_logic lab=source_p2}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l168 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l169 sig_type=std_logic lab=source_p1}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 400 1300 0 0 {name=NP_source3 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l171 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l172 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l173 sig_type=std_logic lab=source_p2}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 600 1300 0 0 {name=NN_source1 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l175 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l176 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l177 sig_type=std_logic lab=source_n1}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 800 1300 0 0 {name=NN_source2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l179 sig_type=std_logic lab=source_n1}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l180 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l181 sig_type=std_logic lab=source_n2}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1000 1300 0 0 {name=NN_source3 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1020 1270 0 1 {name=l183 sig_type=std_logic lab=source_n2}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l184 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1020 1330 0 1 {name=l185 sig_type=std_logic lab=pump_n}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1200 1300 0 0 {name=NP_pump_enable model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l187 sig_type=std_logic lab=pump_pe}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l188 sig_type=std_logic lab=pump_off}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l189 sig_type=std_logic lab=pump_pe2}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l190 sig_type=std_logic lab=vdd}
T {two in series on both sides: the gated pump leaks through at least two off devices} 1180 1345 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1400 1300 0 0 {name=NP_pump_enable2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l191 sig_type=std_logic lab=pump_pe2}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l192 sig_type=std_logic lab=pump_off}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 0 1520 0 0 {name=NN_pump_enable model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l195 sig_type=std_logic lab=pump_ne}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l196 sig_type=std_logic lab=pump_on}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l197 sig_type=std_logic lab=pump_ne2}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 200 1520 0 0 {name=NN_pump_enable2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 1490 0 1 {name=l199 sig_type=std_logic lab=pump_ne2}
C {devices/lab_pin.sym} 180 1520 0 0 {name=l200 sig_type=std_logic lab=pump_on}
C {devices/lab_pin.sym} 220 1550 0 1 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1520 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 1520 0 0 {name=NP_pump_switch model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 1490 0 1 {name=l203 sig_type=std_logic lab=pump_p}
C {devices/lab_pin.sym} 380 1520 0 0 {name=l204 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 420 1550 0 1 {name=l205 sig_type=std_logic lab=pump_pe}
C {devices/lab_pin.sym} 420 1520 0 1 {name=l206 sig_type=std_logic lab=vdd}
T {switches at the rails: thresholds symmetric about vdd/2} 380 1565 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 1520 0 0 {name=NN_pump_switch model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 1490 0 1 {name=l207 sig_type=std_logic lab=pump_n}
C {devices/lab_pin.sym} 580 1520 0 0 {name=l208 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 620 1550 0 1 {name=l209 sig_type=std_logic lab=pump_ne}
C {devices/lab_pin.sym} 620 1520 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/res.sym} 800 1520 0 0 {name=R_hold m=1 value="\{4meg*rscale\}"}
C {devices/lab_pin.sym} 800 1490 0 0 {name=l211 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 800 1550 0 0 {name=l212 sig_type=std_logic lab=mid}
T {4 MOhm: a gated vc relaxes to mid-range in 200 ns instead of leaking into the stuck region} 780 1565 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 1520 0 0 {name=C_integrator m=1 value="\{50f*cscale\}"}
C {devices/lab_pin.sym} 1000 1490 0 0 {name=l213 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1000 1550 0 0 {name=l214 sig_type=std_logic lab=vss}
T {about 70 MHz loop bandwidth at tt} 980 1565 0 0 0.15 0.15 {}
