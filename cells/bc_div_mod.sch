v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=clk2}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=n16}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=rst_n}
C {devices/opin.sym} -300 180 0 0 {name=p7 lab=tc}
C {devices/opin.sym} -300 210 0 0 {name=p8 lab=div_out}
T {clk is not used: clk2 toggles after every rising clk, and tc is gated by clk2} -300 270 0 0 0.15 0.15 {}
T {counter clock, and the idle flag: set by reset, cleared by the first rising clk2} 0 360 0 0 0.25 0.25 {}
C {sym/pfet.sym} 0 450 0 0 {name=NP_count_clock model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 20 420 0 1 {name=l1 sig_type=std_logic lab=count_clock}
C {devices/lab_pin.sym} -20 450 0 0 {name=l2 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 20 480 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 450 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {3 and 2 fins: 11 fins of clock gates} -20 500 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 450 0 0 {name=NN_count_clock model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 420 0 1 {name=l5 sig_type=std_logic lab=count_clock}
C {devices/lab_pin.sym} 180 450 0 0 {name=l6 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 220 480 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 450 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 450 0 0 {name=NP_idle_set model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 420 0 1 {name=l9 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 380 450 0 0 {name=l10 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 420 480 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 450 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {2 fins each: beat the keeper} 380 500 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 450 0 0 {name=NN_idle_clear model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 420 0 1 {name=l13 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 580 450 0 0 {name=l14 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 620 480 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 450 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 800 450 0 0 {name=NP_idle_n model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 420 0 1 {name=l17 sig_type=std_logic lab=idle_n}
C {devices/lab_pin.sym} 780 450 0 0 {name=l18 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 820 480 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 450 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {1 fin each: latch} 780 500 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1000 450 0 0 {name=NN_idle_n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l21 sig_type=std_logic lab=idle_n}
C {devices/lab_pin.sym} 980 450 0 0 {name=l22 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1200 450 0 0 {name=NP_idle_keep model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l25 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l26 sig_type=std_logic lab=idle_n}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1400 450 0 0 {name=NN_idle_keep model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l29 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l30 sig_type=std_logic lab=idle_n}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l32 sig_type=std_logic lab=vss}
T {The counter's masters are dynamic, and the ring stops with clk2 low for as long as the controller holds it. idle holds every master in the reset state from reset until the first rising clk2.} 0 640 0 0 0.15 0.15 {}
T {ratio select: stage 3 closes the loop with n16, else stage 2} 0 710 0 0 0.25 0.25 {}
C {sym/pfet.sym} 0 800 0 0 {name=NP_n12 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l33 sig_type=std_logic lab=n12}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 sig_type=std_logic lab=n16}
C {devices/lab_pin.sym} 20 830 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {1 fin each: static select} -20 850 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 800 0 0 {name=NN_n12 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 770 0 1 {name=l37 sig_type=std_logic lab=n12}
C {devices/lab_pin.sym} 180 800 0 0 {name=l38 sig_type=std_logic lab=n16}
C {devices/lab_pin.sym} 220 830 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 800 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 400 800 0 0 {name=NN_last16 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 770 0 1 {name=l41 sig_type=std_logic lab=last}
C {devices/lab_pin.sym} 380 800 0 0 {name=l42 sig_type=std_logic lab=n16}
C {devices/lab_pin.sym} 420 830 0 1 {name=l43 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 420 800 0 1 {name=l44 sig_type=std_logic lab=vss}
T {1 fin pass gates} 380 850 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 800 0 0 {name=NP_last16 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 770 0 1 {name=l45 sig_type=std_logic lab=last}
C {devices/lab_pin.sym} 580 800 0 0 {name=l46 sig_type=std_logic lab=n12}
C {devices/lab_pin.sym} 620 830 0 1 {name=l47 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 620 800 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 800 800 0 0 {name=NN_last12 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 770 0 1 {name=l49 sig_type=std_logic lab=last}
C {devices/lab_pin.sym} 780 800 0 0 {name=l50 sig_type=std_logic lab=n12}
C {devices/lab_pin.sym} 820 830 0 1 {name=l51 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 820 800 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1000 800 0 0 {name=NP_last12 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l53 sig_type=std_logic lab=last}
C {devices/lab_pin.sym} 980 800 0 0 {name=l54 sig_type=std_logic lab=n16}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l55 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1200 800 0 0 {name=NP_feedback model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l57 sig_type=std_logic lab=feedback}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l58 sig_type=std_logic lab=last}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {1 fin each: one master} 1180 850 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1400 800 0 0 {name=NN_feedback model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l61 sig_type=std_logic lab=feedback}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l62 sig_type=std_logic lab=last}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l64 sig_type=std_logic lab=vss}
T {Johnson counter of C2MOS flops on the rising count_clock, masters open while clk2 is high; idle sets a0 a1 a2 a3 = 1 1 1 0} 0 1060 0 0 0.25 0.25 {}
C {sym/pfet.sym} 0 1150 0 0 {name=NP_stage0_master_data model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l65 sig_type=std_logic lab=m0_p}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l66 sig_type=std_logic lab=feedback}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {1 fin clocked inverters: half rate, dynamic for at most 0.67 ns} -20 1200 0 0 0.15 0.15 {}
C {sym/pfet.sym} 200 1150 0 0 {name=NP_stage0_master_clock model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l69 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 180 1150 0 0 {name=l70 sig_type=std_logic lab=count_clock}
C {devices/lab_pin.sym} 220 1180 0 1 {name=l71 sig_type=std_logic lab=m0_p}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 400 1150 0 0 {name=NN_stage0_master_clock model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 1120 0 1 {name=l73 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 380 1150 0 0 {name=l74 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 420 1180 0 1 {name=l75 sig_type=std_logic lab=m0_n}
C {devices/lab_pin.sym} 420 1150 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 1150 0 0 {name=NN_stage0_master_data model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 1120 0 1 {name=l77 sig_type=std_logic lab=m0_n}
C {devices/lab_pin.sym} 580 1150 0 0 {name=l78 sig_type=std_logic lab=feedback}
C {devices/lab_pin.sym} 620 1180 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1150 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 800 1150 0 0 {name=NP_stage0_slave_data model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 1120 0 1 {name=l81 sig_type=std_logic lab=s0_p}
C {devices/lab_pin.sym} 780 1150 0 0 {name=l82 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 820 1180 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1150 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1000 1150 0 0 {name=NP_stage0_slave_clock model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 1120 0 1 {name=l85 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 980 1150 0 0 {name=l86 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 1020 1180 0 1 {name=l87 sig_type=std_logic lab=s0_p}
C {devices/lab_pin.sym} 1020 1150 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1200 1150 0 0 {name=NN_stage0_slave_clock model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l89 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1180 1150 0 0 {name=l90 sig_type=std_logic lab=count_clock}
C {devices/lab_pin.sym} 1220 1180 0 1 {name=l91 sig_type=std_logic lab=s0_n}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1400 1150 0 0 {name=NN_stage0_slave_data model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 1120 0 1 {name=l93 sig_type=std_logic lab=s0_n}
C {devices/lab_pin.sym} 1380 1150 0 0 {name=l94 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 1420 1180 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1150 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1600 1150 0 0 {name=NN_stage0_idle model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1620 1120 0 1 {name=l97 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 1580 1150 0 0 {name=l98 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1620 1180 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1150 0 1 {name=l100 sig_type=std_logic lab=vss}
T {1 fin: holds the master while the clock is stopped} 1580 1200 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1800 1150 0 0 {name=NP_stage1_master_data model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1820 1120 0 1 {name=l101 sig_type=std_logic lab=m1_p}
C {devices/lab_pin.sym} 1780 1150 0 0 {name=l102 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1820 1180 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1150 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 2000 1150 0 0 {name=NP_stage1_master_clock model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 2020 1120 0 1 {name=l105 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1980 1150 0 0 {name=l106 sig_type=std_logic lab=count_clock}
C {devices/lab_pin.sym} 2020 1180 0 1 {name=l107 sig_type=std_logic lab=m1_p}
C {devices/lab_pin.sym} 2020 1150 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 2200 1150 0 0 {name=NN_stage1_master_clock model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2220 1120 0 1 {name=l109 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2180 1150 0 0 {name=l110 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 2220 1180 0 1 {name=l111 sig_type=std_logic lab=m1_n}
C {devices/lab_pin.sym} 2220 1150 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2400 1150 0 0 {name=NN_stage1_master_data model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2420 1120 0 1 {name=l113 sig_type=std_logic lab=m1_n}
C {devices/lab_pin.sym} 2380 1150 0 0 {name=l114 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 2420 1180 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 1150 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 1350 0 0 {name=NP_stage1_slave_data model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l117 sig_type=std_logic lab=s1_p}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l118 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 200 1350 0 0 {name=NP_stage1_slave_clock model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 1320 0 1 {name=l121 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 180 1350 0 0 {name=l122 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 220 1380 0 1 {name=l123 sig_type=std_logic lab=s1_p}
C {devices/lab_pin.sym} 220 1350 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 400 1350 0 0 {name=NN_stage1_slave_clock model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 1320 0 1 {name=l125 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l126 sig_type=std_logic lab=count_clock}
C {devices/lab_pin.sym} 420 1380 0 1 {name=l127 sig_type=std_logic lab=s1_n}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 1350 0 0 {name=NN_stage1_slave_data model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 1320 0 1 {name=l129 sig_type=std_logic lab=s1_n}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l130 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 620 1380 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1350 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 800 1350 0 0 {name=NN_stage1_idle model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 1320 0 1 {name=l133 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l134 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 820 1380 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1350 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1000 1350 0 0 {name=NP_stage2_master_data model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 1320 0 1 {name=l137 sig_type=std_logic lab=m2_p}
C {devices/lab_pin.sym} 980 1350 0 0 {name=l138 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1020 1380 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1350 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1200 1350 0 0 {name=NP_stage2_master_clock model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 1320 0 1 {name=l141 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1180 1350 0 0 {name=l142 sig_type=std_logic lab=count_clock}
C {devices/lab_pin.sym} 1220 1380 0 1 {name=l143 sig_type=std_logic lab=m2_p}
C {devices/lab_pin.sym} 1220 1350 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1400 1350 0 0 {name=NN_stage2_master_clock model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1420 1320 0 1 {name=l145 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1380 1350 0 0 {name=l146 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 1420 1380 0 1 {name=l147 sig_type=std_logic lab=m2_n}
C {devices/lab_pin.sym} 1420 1350 0 1 {name=l148 sig_type=std_logic lab=vss}
T {2 fins: m2 opens tc} 1380 1400 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1600 1350 0 0 {name=NN_stage2_master_data model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1620 1320 0 1 {name=l149 sig_type=std_logic lab=m2_n}
C {devices/lab_pin.sym} 1580 1350 0 0 {name=l150 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1620 1380 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1350 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1800 1350 0 0 {name=NP_stage2_slave_data model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1820 1320 0 1 {name=l153 sig_type=std_logic lab=s2_p}
C {devices/lab_pin.sym} 1780 1350 0 0 {name=l154 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1820 1380 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1350 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 2000 1350 0 0 {name=NP_stage2_slave_clock model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 2020 1320 0 1 {name=l157 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1980 1350 0 0 {name=l158 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 2020 1380 0 1 {name=l159 sig_type=std_logic lab=s2_p}
C {devices/lab_pin.sym} 2020 1350 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 2200 1350 0 0 {name=NN_stage2_slave_clock model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2220 1320 0 1 {name=l161 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 2180 1350 0 0 {name=l162 sig_type=std_logic lab=count_clock}
C {devices/lab_pin.sym} 2220 1380 0 1 {name=l163 sig_type=std_logic lab=s2_n}
C {devices/lab_pin.sym} 2220 1350 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2400 1350 0 0 {name=NN_stage2_slave_data model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2420 1320 0 1 {name=l165 sig_type=std_logic lab=s2_n}
C {devices/lab_pin.sym} 2380 1350 0 0 {name=l166 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2420 1380 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 1350 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 1550 0 0 {name=NN_stage2_idle model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l169 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l170 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 200 1550 0 0 {name=NP_stage3_master_data model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 1520 0 1 {name=l173 sig_type=std_logic lab=m3_p}
C {devices/lab_pin.sym} 180 1550 0 0 {name=l174 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 220 1580 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1550 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 400 1550 0 0 {name=NP_stage3_master_clock model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 1520 0 1 {name=l177 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 380 1550 0 0 {name=l178 sig_type=std_logic lab=count_clock}
C {devices/lab_pin.sym} 420 1580 0 1 {name=l179 sig_type=std_logic lab=m3_p}
C {devices/lab_pin.sym} 420 1550 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 600 1550 0 0 {name=NN_stage3_master_clock model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 1520 0 1 {name=l181 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 580 1550 0 0 {name=l182 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 620 1580 0 1 {name=l183 sig_type=std_logic lab=m3_n}
C {devices/lab_pin.sym} 620 1550 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 800 1550 0 0 {name=NN_stage3_master_data model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 1520 0 1 {name=l185 sig_type=std_logic lab=m3_n}
C {devices/lab_pin.sym} 780 1550 0 0 {name=l186 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 820 1580 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1550 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1000 1550 0 0 {name=NP_stage3_slave_data model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 1520 0 1 {name=l189 sig_type=std_logic lab=s3_p}
C {devices/lab_pin.sym} 980 1550 0 0 {name=l190 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 1020 1580 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1550 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1200 1550 0 0 {name=NP_stage3_slave_clock model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 1520 0 1 {name=l193 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1180 1550 0 0 {name=l194 sig_type=std_logic lab=clk2}
C {devices/lab_pin.sym} 1220 1580 0 1 {name=l195 sig_type=std_logic lab=s3_p}
C {devices/lab_pin.sym} 1220 1550 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1400 1550 0 0 {name=NN_stage3_slave_clock model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 1520 0 1 {name=l197 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1380 1550 0 0 {name=l198 sig_type=std_logic lab=count_clock}
C {devices/lab_pin.sym} 1420 1580 0 1 {name=l199 sig_type=std_logic lab=s3_n}
C {devices/lab_pin.sym} 1420 1550 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1600 1550 0 0 {name=NN_stage3_slave_data model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1620 1520 0 1 {name=l201 sig_type=std_logic lab=s3_n}
C {devices/lab_pin.sym} 1580 1550 0 0 {name=l202 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 1620 1580 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1550 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1800 1550 0 0 {name=NP_stage3_idle model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1820 1520 0 1 {name=l205 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 1780 1550 0 0 {name=l206 sig_type=std_logic lab=idle_n}
C {devices/lab_pin.sym} 1820 1580 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1550 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {terminal count: a1 high, a2 low and clk2 high (m2 is not a1 while its master is open)} 0 1810 0 0 0.25 0.25 {}
C {sym/pfet.sym} 0 1900 0 0 {name=NP_tc_a2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l209 sig_type=std_logic lab=tc_p1}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l210 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {2 fins: three in series} -20 1950 0 0 0.15 0.15 {}
C {sym/pfet.sym} 200 1900 0 0 {name=NP_tc_clock model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 1870 0 1 {name=l213 sig_type=std_logic lab=tc_p2}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l214 sig_type=std_logic lab=count_clock}
C {devices/lab_pin.sym} 220 1930 0 1 {name=l215 sig_type=std_logic lab=tc_p1}
C {devices/lab_pin.sym} 220 1900 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 400 1900 0 0 {name=NP_tc_m2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 1870 0 1 {name=l217 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l218 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 420 1930 0 1 {name=l219 sig_type=std_logic lab=tc_p2}
C {devices/lab_pin.sym} 420 1900 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {m2 next to the output: it arrives last} 380 1950 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 1900 0 0 {name=NN_tc_a2 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 1870 0 1 {name=l221 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l222 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 620 1930 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1900 0 1 {name=l224 sig_type=std_logic lab=vss}
T {1 fin each: parallel pull-downs} 580 1950 0 0 0.15 0.15 {}
C {sym/nfet.sym} 800 1900 0 0 {name=NN_tc_clock model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 1870 0 1 {name=l225 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 780 1900 0 0 {name=l226 sig_type=std_logic lab=count_clock}
C {devices/lab_pin.sym} 820 1930 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1900 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1000 1900 0 0 {name=NN_tc_m2 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 1870 0 1 {name=l229 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 980 1900 0 0 {name=l230 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1020 1930 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1900 0 1 {name=l232 sig_type=std_logic lab=vss}
T {monitor output: a divided clock of half duty} 0 2160 0 0 0.25 0.25 {}
C {sym/pfet.sym} 0 2250 0 0 {name=NP_div_out model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l233 sig_type=std_logic lab=div_out}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l234 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {1 fin each: monitor only} -20 2300 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 2250 0 0 {name=NN_div_out model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 2220 0 1 {name=l237 sig_type=std_logic lab=div_out}
C {devices/lab_pin.sym} 180 2250 0 0 {name=l238 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 220 2280 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2250 0 1 {name=l240 sig_type=std_logic lab=vss}
