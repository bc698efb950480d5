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
C {sym/pfet.sym} 0 200 0 0 {name=NP_in model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {2 fins: clocks the flop and the latch, and in carries 9 fins of gate in all} -20 245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 200 0 0 {name=NN_in model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 200 0 0 {name=NP_sync_data model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l9 sig_type=std_logic lab=sync_stack}
C {devices/lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=clk_en}
C {devices/lab_pin.sym} 420 230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {single-phase flop on the falling edge of in, so en_b moves only while in is low} 380 245 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 200 0 0 {name=NP_sync_clock model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l13 sig_type=std_logic lab=sync_first}
C {devices/lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 620 230 0 1 {name=l15 sig_type=std_logic lab=sync_stack}
C {devices/lab_pin.sym} 620 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 800 200 0 0 {name=NN_sync_data model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 170 0 1 {name=l17 sig_type=std_logic lab=sync_first}
C {devices/lab_pin.sym} 780 200 0 0 {name=l18 sig_type=std_logic lab=clk_en}
C {devices/lab_pin.sym} 820 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1000 200 0 0 {name=NP_sync_pre model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l21 sig_type=std_logic lab=sync_second}
C {devices/lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {a late sample has the whole low phase, 100 ps or more, to settle} 980 245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 200 0 0 {name=NN_sync_eval model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l25 sig_type=std_logic lab=sync_second}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l26 sig_type=std_logic lab=sync_first}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l27 sig_type=std_logic lab=sync_foot}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1400 200 0 0 {name=NN_sync_clock model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l29 sig_type=std_logic lab=sync_foot}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l30 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 420 0 0 {name=NP_sync_out model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 390 0 1 {name=l33 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -20 420 0 0 {name=l34 sig_type=std_logic lab=sync_second}
C {devices/lab_pin.sym} 20 450 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 420 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 200 420 0 0 {name=NN_sync_out_clock model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 390 0 1 {name=l37 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 180 420 0 0 {name=l38 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 220 450 0 1 {name=l39 sig_type=std_logic lab=sync_out_foot}
C {devices/lab_pin.sym} 220 420 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 400 420 0 0 {name=NN_sync_out model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 390 0 1 {name=l41 sig_type=std_logic lab=sync_out_foot}
C {devices/lab_pin.sym} 380 420 0 0 {name=l42 sig_type=std_logic lab=sync_second}
C {devices/lab_pin.sym} 420 450 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 420 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 420 0 0 {name=NP_en model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 390 0 1 {name=l45 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 580 420 0 0 {name=l46 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 620 450 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 420 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {1 fin: gate and latch inputs only} 580 465 0 0 0.15 0.15 {}
C {sym/nfet.sym} 800 420 0 0 {name=NN_en model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 390 0 1 {name=l49 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 780 420 0 0 {name=l50 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 820 450 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 420 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1000 420 0 0 {name=NP_gate_in model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l53 sig_type=std_logic lab=gated}
C {devices/lab_pin.sym} 980 420 0 0 {name=l54 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {nand gate, so gated stays high and out stays low while disabled} 980 465 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 420 0 0 {name=NP_gate_en model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l57 sig_type=std_logic lab=gated}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l58 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1400 420 0 0 {name=NN_gate_in model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l61 sig_type=std_logic lab=gated}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l62 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l63 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l64 sig_type=std_logic lab=vss}
T {in next to the output, and en is still while in is high, so only whole pulses pass} 1380 465 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 640 0 0 {name=NN_gate_en model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 610 0 1 {name=l65 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} -20 640 0 0 {name=l66 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 670 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 640 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 200 640 0 0 {name=NP_hold_data model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 610 0 1 {name=l69 sig_type=std_logic lab=hold_up}
C {devices/lab_pin.sym} 180 640 0 0 {name=l70 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 670 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 640 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {latch open while in is high, so the pump starts and stops just after a rising in, while fb is low} 180 685 0 0 0.15 0.15 {}
C {sym/pfet.sym} 400 640 0 0 {name=NP_hold_clock model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 610 0 1 {name=l73 sig_type=std_logic lab=pump_on_b}
C {devices/lab_pin.sym} 380 640 0 0 {name=l74 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 420 670 0 1 {name=l75 sig_type=std_logic lab=hold_up}
C {devices/lab_pin.sym} 420 640 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 600 640 0 0 {name=NN_hold_clock model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 610 0 1 {name=l77 sig_type=std_logic lab=pump_on_b}
C {devices/lab_pin.sym} 580 640 0 0 {name=l78 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 620 670 0 1 {name=l79 sig_type=std_logic lab=hold_down}
C {devices/lab_pin.sym} 620 640 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 800 640 0 0 {name=NN_hold_data model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 610 0 1 {name=l81 sig_type=std_logic lab=hold_down}
C {devices/lab_pin.sym} 780 640 0 0 {name=l82 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 670 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 640 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1000 640 0 0 {name=NP_pump_on model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 610 0 1 {name=l85 sig_type=std_logic lab=pump_on}
C {devices/lab_pin.sym} 980 640 0 0 {name=l86 sig_type=std_logic lab=pump_on_b}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1200 640 0 0 {name=NN_pump_on model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l89 sig_type=std_logic lab=pump_on}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l90 sig_type=std_logic lab=pump_on_b}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1400 640 0 0 {name=NP_rise_control model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l93 sig_type=std_logic lab=rise_head}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l94 sig_type=std_logic lab=control_rise}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 640 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {4 fins: twice the gain-stage load, so the ramp current follows the bias, 19 ps ramp at tt} 1380 685 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 860 0 0 {name=NP_rise_switch model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 830 0 1 {name=l97 sig_type=std_logic lab=rise_slow}
C {devices/lab_pin.sym} -20 860 0 0 {name=l98 sig_type=std_logic lab=gated}
C {devices/lab_pin.sym} 20 890 0 1 {name=l99 sig_type=std_logic lab=rise_head}
C {devices/lab_pin.sym} 20 860 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {4 fins: the switch drops little of the ramp current} -20 905 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 860 0 0 {name=NN_rise_switch model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 830 0 1 {name=l101 sig_type=std_logic lab=rise_slow}
C {devices/lab_pin.sym} 180 860 0 0 {name=l102 sig_type=std_logic lab=gated}
C {devices/lab_pin.sym} 220 890 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 860 0 1 {name=l104 sig_type=std_logic lab=vss}
T {2 fins: the reset edge is fast and ends the ramp} 180 905 0 0 0.15 0.15 {}
C {sym/pfet.sym} 400 860 0 0 {name=NP_rise_restore model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 830 0 1 {name=l105 sig_type=std_logic lab=rise_out}
C {devices/lab_pin.sym} 380 860 0 0 {name=l106 sig_type=std_logic lab=rise_slow}
C {devices/lab_pin.sym} 420 890 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 860 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {2 fins: squares the ramp} 380 905 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 860 0 0 {name=NN_rise_restore model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 830 0 1 {name=l109 sig_type=std_logic lab=rise_out}
C {devices/lab_pin.sym} 580 860 0 0 {name=l110 sig_type=std_logic lab=rise_slow}
C {devices/lab_pin.sym} 620 890 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 860 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 800 860 0 0 {name=NP_rise_inv model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 830 0 1 {name=l113 sig_type=std_logic lab=rise_inv}
C {devices/lab_pin.sym} 780 860 0 0 {name=l114 sig_type=std_logic lab=rise_out}
C {devices/lab_pin.sym} 820 890 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 860 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {turns the edge so that the second stage ramps on the other input edge} 780 905 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1000 860 0 0 {name=NN_rise_inv model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l117 sig_type=std_logic lab=rise_inv}
C {devices/lab_pin.sym} 980 860 0 0 {name=l118 sig_type=std_logic lab=rise_out}
C {devices/lab_pin.sym} 1020 890 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 860 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1200 860 0 0 {name=NP_fall_control model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l121 sig_type=std_logic lab=fall_head}
C {devices/lab_pin.sym} 1180 860 0 0 {name=l122 sig_type=std_logic lab=control_fall}
C {devices/lab_pin.sym} 1220 890 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 860 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {same stage as the first, for the falling edge} 1180 905 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1400 860 0 0 {name=NP_fall_switch model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l125 sig_type=std_logic lab=fall_slow}
C {devices/lab_pin.sym} 1380 860 0 0 {name=l126 sig_type=std_logic lab=rise_inv}
C {devices/lab_pin.sym} 1420 890 0 1 {name=l127 sig_type=std_logic lab=fall_head}
C {devices/lab_pin.sym} 1420 860 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 0 1080 0 0 {name=NN_fall_switch model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l129 sig_type=std_logic lab=fall_slow}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l130 sig_type=std_logic lab=rise_inv}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 200 1080 0 0 {name=NP_out model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 1050 0 1 {name=l133 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 1080 0 0 {name=l134 sig_type=std_logic lab=fall_slow}
C {devices/lab_pin.sym} 220 1110 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1080 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {2 fins: drives the first spine stage} 180 1125 0 0 0.15 0.15 {}
C {sym/nfet.sym} 400 1080 0 0 {name=NN_out model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 1050 0 1 {name=l137 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 1080 0 0 {name=l138 sig_type=std_logic lab=fall_slow}
C {devices/lab_pin.sym} 420 1110 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1080 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 1080 0 0 {name=NN_gain_rise_a model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l141 sig_type=std_logic lab=control_rise}
C {devices/lab_pin.sym} 580 1080 0 0 {name=l142 sig_type=std_logic lab=integrator_rise}
C {devices/lab_pin.sym} 620 1110 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l144 sig_type=std_logic lab=vss}
T {two 1-fin devices a side, about 2 uA each at tt, to average the offset that the pump sees} 580 1125 0 0 0.15 0.15 {}
C {sym/nfet.sym} 800 1080 0 0 {name=NN_gain_rise_b model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 1050 0 1 {name=l145 sig_type=std_logic lab=control_rise}
C {devices/lab_pin.sym} 780 1080 0 0 {name=l146 sig_type=std_logic lab=integrator_rise}
C {devices/lab_pin.sym} 820 1110 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1080 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1000 1080 0 0 {name=NN_gain_fall_a model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 1050 0 1 {name=l149 sig_type=std_logic lab=control_fall}
C {devices/lab_pin.sym} 980 1080 0 0 {name=l150 sig_type=std_logic lab=integrator_fall}
C {devices/lab_pin.sym} 1020 1110 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1080 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 1080 0 0 {name=NN_gain_fall_b model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 1050 0 1 {name=l153 sig_type=std_logic lab=control_fall}
C {devices/lab_pin.sym} 1180 1080 0 0 {name=l154 sig_type=std_logic lab=integrator_fall}
C {devices/lab_pin.sym} 1220 1110 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1080 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1400 1080 0 0 {name=NP_load_rise_a model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 1050 0 1 {name=l157 sig_type=std_logic lab=control_rise}
C {devices/lab_pin.sym} 1380 1080 0 0 {name=l158 sig_type=std_logic lab=control_mid}
C {devices/lab_pin.sym} 1420 1110 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1080 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {loads gated from the mean of both outputs act as diodes for the mean and give high gain for the difference} 1380 1125 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 1300 0 0 {name=NP_load_rise_b model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l161 sig_type=std_logic lab=control_rise}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l162 sig_type=std_logic lab=control_mid}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 200 1300 0 0 {name=NP_load_fall_a model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l165 sig_type=std_logic lab=control_fall}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l166 sig_type=std_logic lab=control_mid}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 400 1300 0 0 {name=NP_load_fall_b model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l169 sig_type=std_logic lab=control_fall}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l170 sig_type=std_logic lab=control_mid}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 600 1300 0 0 {name=NP_fb model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l173 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l174 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {4 fins: fast edge, close to the pass gate's delay} 580 1345 0 0 0.15 0.15 {}
C {sym/nfet.sym} 800 1300 0 0 {name=NN_fb model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l177 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l178 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1000 1300 0 0 {name=NN_fb_pass model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 1270 0 1 {name=l181 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1330 0 1 {name=l183 sig_type=std_logic lab=fb_pass}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=l184 sig_type=std_logic lab=vss}
T {pass gate delays fb as the inverter does, so both pairs switch together} 980 1345 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 1300 0 0 {name=NP_fb_pass model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l185 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l187 sig_type=std_logic lab=fb_pass}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1400 1300 0 0 {name=NN_sink_enable model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l189 sig_type=std_logic lab=sink_foot}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l190 sig_type=std_logic lab=pump_on}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l192 sig_type=std_logic lab=vss}
T {1 fin: little charge to share when the pump starts} 1380 1345 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 1520 0 0 {name=NN_sink model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l193 sig_type=std_logic lab=sink_common}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l194 sig_type=std_logic lab=integrator_mid}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l195 sig_type=std_logic lab=sink_foot}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l196 sig_type=std_logic lab=vss}
T {gate on the mean of the integrator, for common-mode control} -20 1565 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 1520 0 0 {name=NN_sink_rise model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 1490 0 1 {name=l197 sig_type=std_logic lab=integrator_rise}
C {devices/lab_pin.sym} 180 1520 0 0 {name=l198 sig_type=std_logic lab=fb_pass}
C {devices/lab_pin.sym} 220 1550 0 1 {name=l199 sig_type=std_logic lab=sink_common}
C {devices/lab_pin.sym} 220 1520 0 1 {name=l200 sig_type=std_logic lab=vss}
T {2 fins: small common node, so little charge moves between the sides} 180 1565 0 0 0.15 0.15 {}
C {sym/nfet.sym} 400 1520 0 0 {name=NN_sink_fall model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 1490 0 1 {name=l201 sig_type=std_logic lab=integrator_fall}
C {devices/lab_pin.sym} 380 1520 0 0 {name=l202 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 420 1550 0 1 {name=l203 sig_type=std_logic lab=sink_common}
C {devices/lab_pin.sym} 420 1520 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 1520 0 0 {name=NP_source_enable model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 1490 0 1 {name=l205 sig_type=std_logic lab=source_head}
C {devices/lab_pin.sym} 580 1520 0 0 {name=l206 sig_type=std_logic lab=pump_on_b}
C {devices/lab_pin.sym} 620 1550 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1520 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 800 1520 0 0 {name=NP_source_top model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 820 1490 0 1 {name=l209 sig_type=std_logic lab=source_stack}
C {devices/lab_pin.sym} 780 1520 0 0 {name=l210 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 820 1550 0 1 {name=l211 sig_type=std_logic lab=source_head}
C {devices/lab_pin.sym} 820 1520 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {stack of two 8-fin devices: twice the output resistance of one, about 8 uA at tt} 780 1565 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1000 1520 0 0 {name=NP_source_bottom model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 1020 1490 0 1 {name=l213 sig_type=std_logic lab=source_common}
C {devices/lab_pin.sym} 980 1520 0 0 {name=l214 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1020 1550 0 1 {name=l215 sig_type=std_logic lab=source_stack}
C {devices/lab_pin.sym} 1020 1520 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1200 1520 0 0 {name=NP_source_fall model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1220 1490 0 1 {name=l217 sig_type=std_logic lab=integrator_fall}
C {devices/lab_pin.sym} 1180 1520 0 0 {name=l218 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 1220 1550 0 1 {name=l219 sig_type=std_logic lab=source_common}
C {devices/lab_pin.sym} 1220 1520 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1400 1520 0 0 {name=NP_source_rise model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1420 1490 0 1 {name=l221 sig_type=std_logic lab=integrator_rise}
C {devices/lab_pin.sym} 1380 1520 0 0 {name=l222 sig_type=std_logic lab=fb_pass}
C {devices/lab_pin.sym} 1420 1550 0 1 {name=l223 sig_type=std_logic lab=source_common}
C {devices/lab_pin.sym} 1420 1520 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 0 1740 0 0 {name=NP_bias model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l225 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -20 1740 0 0 {name=l226 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {diode for the source, current set by R_bias} -20 1785 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1740 0 0 {name=C_rise m=1 value="\{0.5f*cscale\}"}
C {devices/lab_pin.sym} 200 1710 0 0 {name=l229 sig_type=std_logic lab=rise_slow}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l230 sig_type=std_logic lab=vss}
T {0.5 fF with the node's own load: 14, 19 and 24 ps ramps at ff, tt and ss} 180 1785 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 1740 0 0 {name=C_fall m=1 value="\{0.5f*cscale\}"}
C {devices/lab_pin.sym} 400 1710 0 0 {name=l231 sig_type=std_logic lab=fall_slow}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l232 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 1740 0 0 {name=C_integrator m=1 value="\{70f*cscale\}"}
C {devices/lab_pin.sym} 600 1710 0 0 {name=l233 sig_type=std_logic lab=integrator_rise}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l234 sig_type=std_logic lab=integrator_fall}
T {70 fF across and 140 fF to ground: time constant 0.7 to 1.6 ns at ss, overshoot below 1 % at ff} 580 1785 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 1740 0 0 {name=C_integrator_rise m=1 value="\{140f*cscale\}"}
C {devices/lab_pin.sym} 800 1710 0 0 {name=l235 sig_type=std_logic lab=integrator_rise}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l236 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 1740 0 0 {name=C_integrator_fall m=1 value="\{140f*cscale\}"}
C {devices/lab_pin.sym} 1000 1710 0 0 {name=l237 sig_type=std_logic lab=integrator_fall}
C {devices/lab_pin.sym} 1000 1770 0 0 {name=l238 sig_type=std_logic lab=vss}
C {devices/res.sym} 1200 1740 0 0 {name=R_mid_rise m=1 value="\{1e6*rscale\}"}
C {devices/lab_pin.sym} 1200 1710 0 0 {name=l239 sig_type=std_logic lab=integrator_rise}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l240 sig_type=std_logic lab=integrator_mid}
T {1 MOhm: senses the mean with little leak across} 1180 1785 0 0 0.15 0.15 {}
C {devices/res.sym} 1400 1740 0 0 {name=R_mid_fall m=1 value="\{1e6*rscale\}"}
C {devices/lab_pin.sym} 1400 1710 0 0 {name=l241 sig_type=std_logic lab=integrator_fall}
C {devices/lab_pin.sym} 1400 1770 0 0 {name=l242 sig_type=std_logic lab=integrator_mid}
C {devices/res.sym} 0 1960 0 0 {name=R_load_rise m=1 value="\{1e6*rscale\}"}
C {devices/lab_pin.sym} 0 1930 0 0 {name=l243 sig_type=std_logic lab=control_rise}
C {devices/lab_pin.sym} 0 1990 0 0 {name=l244 sig_type=std_logic lab=control_mid}
C {devices/res.sym} 200 1960 0 0 {name=R_load_fall m=1 value="\{1e6*rscale\}"}
C {devices/lab_pin.sym} 200 1930 0 0 {name=l245 sig_type=std_logic lab=control_fall}
C {devices/lab_pin.sym} 200 1990 0 0 {name=l246 sig_type=std_logic lab=control_mid}
C {devices/res.sym} 400 1960 0 0 {name=R_bias m=1 value="\{33e3*rscale\}"}
C {devices/lab_pin.sym} 400 1930 0 0 {name=l247 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 400 1990 0 0 {name=l248 sig_type=std_logic lab=vss}
T {about 11 uA in the diode at tt} 380 2005 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1960 0 0 {name=C_bias m=1 value="\{20f*cscale\}"}
C {devices/lab_pin.sym} 600 1930 0 0 {name=l249 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 600 1990 0 0 {name=l250 sig_type=std_logic lab=vdd}
