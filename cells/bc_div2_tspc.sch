v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=rst_n}
C {devices/opin.sym} -300 120 0 0 {name=p5 lab=q}
C {devices/opin.sym} -300 150 0 0 {name=p6 lab=qb}
T {input clock buffer, late clock and reset} 0 60 0 0 0.25 0.25 {}
C {sym/pfet.sym} 0 150 0 0 {name=NP_clock_in model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l1 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} -20 150 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 180 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 150 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin each: small load on the ring phase} -20 200 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 150 0 0 {name=NN_clock_in model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 120 0 1 {name=l5 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 180 150 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 150 0 0 {name=NP_clock_drive model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 120 0 1 {name=l9 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 380 150 0 0 {name=l10 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 420 180 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 150 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {2 fins each: 12 fins of clock gates} 380 200 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 150 0 0 {name=NN_clock_drive model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 120 0 1 {name=l13 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 580 150 0 0 {name=l14 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 620 180 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 150 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 800 150 0 0 {name=NP_late_bar model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 120 0 1 {name=l17 sig_type=std_logic lab=late_bar}
C {devices/lab_pin.sym} 780 150 0 0 {name=l18 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 820 180 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 150 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {1 fin each: two gate delays for the keeper} 780 200 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1000 150 0 0 {name=NN_late_bar model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l21 sig_type=std_logic lab=late_bar}
C {devices/lab_pin.sym} 980 150 0 0 {name=l22 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1200 150 0 0 {name=NP_late model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l25 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l26 sig_type=std_logic lab=late_bar}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1400 150 0 0 {name=NN_late model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l29 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l30 sig_type=std_logic lab=late_bar}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1600 150 0 0 {name=NP_reset model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l33 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l34 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {1 fin each: static reset} 1580 200 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1800 150 0 0 {name=NN_reset model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l37 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l38 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l40 sig_type=std_logic lab=vss}
T {master, transparent while the clock is low} 0 410 0 0 0.25 0.25 {}
C {sym/pfet.sym} 0 500 0 0 {name=NP_master_data model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 470 0 1 {name=l41 sig_type=std_logic lab=master_stack}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 530 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {2 fins: a stack of two charges master} -20 550 0 0 0.15 0.15 {}
C {sym/pfet.sym} 200 500 0 0 {name=NP_master_clock model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 470 0 1 {name=l45 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 180 500 0 0 {name=l46 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 220 530 0 1 {name=l47 sig_type=std_logic lab=master_stack}
C {devices/lab_pin.sym} 220 500 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 400 500 0 0 {name=NN_master_data model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 470 0 1 {name=l49 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 380 500 0 0 {name=l50 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 420 530 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 500 0 1 {name=l52 sig_type=std_logic lab=vss}
T {1 fin: pulls master low once qb is high} 380 550 0 0 0.15 0.15 {}
T {precharged evaluation, low after a rising clock when master is high} 0 760 0 0 0.25 0.25 {}
C {sym/pfet.sym} 0 850 0 0 {name=NP_eval_precharge model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 820 0 1 {name=l53 sig_type=std_logic lab=eval}
C {devices/lab_pin.sym} -20 850 0 0 {name=l54 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 20 880 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 850 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {2 fins: precharge and evaluation in half a cycle at 8 GHz} -20 900 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 850 0 0 {name=NN_eval model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 820 0 1 {name=l57 sig_type=std_logic lab=eval}
C {devices/lab_pin.sym} 180 850 0 0 {name=l58 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 220 880 0 1 {name=l59 sig_type=std_logic lab=eval_foot}
C {devices/lab_pin.sym} 220 850 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 400 850 0 0 {name=NN_eval_clock model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 820 0 1 {name=l61 sig_type=std_logic lab=eval_foot}
C {devices/lab_pin.sym} 380 850 0 0 {name=l62 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 420 880 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 850 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 850 0 0 {name=NN_eval_reset model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 820 0 1 {name=l65 sig_type=std_logic lab=eval}
C {devices/lab_pin.sym} 580 850 0 0 {name=l66 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 620 880 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 850 0 1 {name=l68 sig_type=std_logic lab=vss}
T {2 fins: beats the precharge if reset comes with the clock running} 580 900 0 0 0.15 0.15 {}
C {sym/nfet.sym} 800 850 0 0 {name=NN_eval_keep_state model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 820 0 1 {name=l69 sig_type=std_logic lab=eval}
C {devices/lab_pin.sym} 780 850 0 0 {name=l70 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 820 880 0 1 {name=l71 sig_type=std_logic lab=keep_a}
C {devices/lab_pin.sym} 820 850 0 1 {name=l72 sig_type=std_logic lab=vss}
T {1 fin stack: holds eval low while the clock stops high after reset; the late clock keeps it off during evaluation} 780 900 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1000 850 0 0 {name=NN_eval_keep_clock model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 820 0 1 {name=l73 sig_type=std_logic lab=keep_a}
C {devices/lab_pin.sym} 980 850 0 0 {name=l74 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 1020 880 0 1 {name=l75 sig_type=std_logic lab=keep_b}
C {devices/lab_pin.sym} 1020 850 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 850 0 0 {name=NN_eval_keep_late model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l77 sig_type=std_logic lab=keep_b}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l78 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1220 880 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l80 sig_type=std_logic lab=vss}
T {slave, inverts eval while the clock is high, and is the qb port; reset sets it, so that every node is driven while the clock stops high} 0 1110 0 0 0.25 0.25 {}
C {sym/pfet.sym} 0 1200 0 0 {name=NP_slave model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l81 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l82 sig_type=std_logic lab=eval}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {3 fins: 10 fins of load and the port} -20 1250 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 1200 0 0 {name=NN_slave_clock model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l85 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l86 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l87 sig_type=std_logic lab=slave_foot}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 400 1200 0 0 {name=NN_slave model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l89 sig_type=std_logic lab=slave_foot}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l90 sig_type=std_logic lab=eval}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 1200 0 0 {name=NP_state_reset model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l93 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l94 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {1 fin: reset, no contention as eval is held low} 580 1250 0 0 0.15 0.15 {}
T {output: q is low in reset and rises after the first rising clk} 0 1460 0 0 0.25 0.25 {}
C {sym/pfet.sym} 0 1550 0 0 {name=NP_out model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l97 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l98 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {3 fins each: 16 fins of half-rate clock gates in the counter} -20 1600 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 1550 0 0 {name=NN_out model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 220 1520 0 1 {name=l101 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 180 1550 0 0 {name=l102 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 220 1580 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1550 0 1 {name=l104 sig_type=std_logic lab=vss}
