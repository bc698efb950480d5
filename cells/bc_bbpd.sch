v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=p0}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=nat}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=sel}
C {devices/opin.sym} -400 150 0 0 {name=p6 lab=inj_early}
T {mutex on p0 and nat, the first input to rise pulls its output low and holds the other high} 0 -60 0 0 0.15 0.15 {}
T {the n-channel stacks decide the race, so their devices are four 2-fin units each, two for the p-channel feedback} 0 -40 0 0 0.15 0.15 {}
T {p0 and nat each see 10 fins, equal loads, a quarter of the next stage's 40} 0 -20 0 0 0.15 0.15 {}
T {armed only inside the select window, because p0 and nat rise together in every free cycle} 0 0 0 0 0.15 0.15 {}
T {and a mutex armed there goes metastable each time (the simulation stops on it at ff)} 0 20 0 0 0.15 0.15 {}
T {1-fin clear devices, one 8-fin foot shared by both sides so that its mismatch moves both alike} 0 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 140 0 0 {name=NPIN_P0 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 110 0 1 {name=l1 sig_type=std_logic lab=first_p0}
C {devices/lab_pin.sym} -20 140 0 0 {name=l2 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 140 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 150 140 0 0 {name=NPRS_P0 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 170 110 0 1 {name=l5 sig_type=std_logic lab=first_p0}
C {devices/lab_pin.sym} 130 140 0 0 {name=l6 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 170 170 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 140 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 300 140 0 0 {name=NPFB_P0A model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 320 110 0 1 {name=l9 sig_type=std_logic lab=first_p0}
C {devices/lab_pin.sym} 280 140 0 0 {name=l10 sig_type=std_logic lab=first_nat}
C {devices/lab_pin.sym} 320 170 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 140 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 450 140 0 0 {name=NPFB_P0B model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 470 110 0 1 {name=l13 sig_type=std_logic lab=first_p0}
C {devices/lab_pin.sym} 430 140 0 0 {name=l14 sig_type=std_logic lab=first_nat}
C {devices/lab_pin.sym} 470 170 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 140 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 600 140 0 0 {name=NNIN_P0A model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 110 0 1 {name=l17 sig_type=std_logic lab=first_p0}
C {devices/lab_pin.sym} 580 140 0 0 {name=l18 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 620 170 0 1 {name=l19 sig_type=std_logic lab=stack_p0}
C {devices/lab_pin.sym} 620 140 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 750 140 0 0 {name=NNIN_P0B model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 770 110 0 1 {name=l21 sig_type=std_logic lab=first_p0}
C {devices/lab_pin.sym} 730 140 0 0 {name=l22 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 770 170 0 1 {name=l23 sig_type=std_logic lab=stack_p0}
C {devices/lab_pin.sym} 770 140 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 140 0 0 {name=NNIN_P0C model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 110 0 1 {name=l25 sig_type=std_logic lab=first_p0}
C {devices/lab_pin.sym} 880 140 0 0 {name=l26 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 920 170 0 1 {name=l27 sig_type=std_logic lab=stack_p0}
C {devices/lab_pin.sym} 920 140 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1050 140 0 0 {name=NNIN_P0D model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1070 110 0 1 {name=l29 sig_type=std_logic lab=first_p0}
C {devices/lab_pin.sym} 1030 140 0 0 {name=l30 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 1070 170 0 1 {name=l31 sig_type=std_logic lab=stack_p0}
C {devices/lab_pin.sym} 1070 140 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 140 0 0 {name=NNFB_P0A model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l33 sig_type=std_logic lab=stack_p0}
C {devices/lab_pin.sym} 1180 140 0 0 {name=l34 sig_type=std_logic lab=first_nat}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l35 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1220 140 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1350 140 0 0 {name=NNFB_P0B model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1370 110 0 1 {name=l37 sig_type=std_logic lab=stack_p0}
C {devices/lab_pin.sym} 1330 140 0 0 {name=l38 sig_type=std_logic lab=first_nat}
C {devices/lab_pin.sym} 1370 170 0 1 {name=l39 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1370 140 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1500 140 0 0 {name=NNFB_P0C model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1520 110 0 1 {name=l41 sig_type=std_logic lab=stack_p0}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l42 sig_type=std_logic lab=first_nat}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l43 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1520 140 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1650 140 0 0 {name=NNFB_P0D model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1670 110 0 1 {name=l45 sig_type=std_logic lab=stack_p0}
C {devices/lab_pin.sym} 1630 140 0 0 {name=l46 sig_type=std_logic lab=first_nat}
C {devices/lab_pin.sym} 1670 170 0 1 {name=l47 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1670 140 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1800 140 0 0 {name=NPIN_NAT model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1820 110 0 1 {name=l49 sig_type=std_logic lab=first_nat}
C {devices/lab_pin.sym} 1780 140 0 0 {name=l50 sig_type=std_logic lab=nat}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 140 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1950 140 0 0 {name=NPRS_NAT model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1970 110 0 1 {name=l53 sig_type=std_logic lab=first_nat}
C {devices/lab_pin.sym} 1930 140 0 0 {name=l54 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 1970 170 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1970 140 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 2100 140 0 0 {name=NPFB_NATA model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2120 110 0 1 {name=l57 sig_type=std_logic lab=first_nat}
C {devices/lab_pin.sym} 2080 140 0 0 {name=l58 sig_type=std_logic lab=first_p0}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 140 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 2250 140 0 0 {name=NPFB_NATB model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2270 110 0 1 {name=l61 sig_type=std_logic lab=first_nat}
C {devices/lab_pin.sym} 2230 140 0 0 {name=l62 sig_type=std_logic lab=first_p0}
C {devices/lab_pin.sym} 2270 170 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2270 140 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 2400 140 0 0 {name=NNIN_NATA model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2420 110 0 1 {name=l65 sig_type=std_logic lab=first_nat}
C {devices/lab_pin.sym} 2380 140 0 0 {name=l66 sig_type=std_logic lab=nat}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l67 sig_type=std_logic lab=stack_nat}
C {devices/lab_pin.sym} 2420 140 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2550 140 0 0 {name=NNIN_NATB model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2570 110 0 1 {name=l69 sig_type=std_logic lab=first_nat}
C {devices/lab_pin.sym} 2530 140 0 0 {name=l70 sig_type=std_logic lab=nat}
C {devices/lab_pin.sym} 2570 170 0 1 {name=l71 sig_type=std_logic lab=stack_nat}
C {devices/lab_pin.sym} 2570 140 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2700 140 0 0 {name=NNIN_NATC model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2720 110 0 1 {name=l73 sig_type=std_logic lab=first_nat}
C {devices/lab_pin.sym} 2680 140 0 0 {name=l74 sig_type=std_logic lab=nat}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l75 sig_type=std_logic lab=stack_nat}
C {devices/lab_pin.sym} 2720 140 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2850 140 0 0 {name=NNIN_NATD model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2870 110 0 1 {name=l77 sig_type=std_logic lab=first_nat}
C {devices/lab_pin.sym} 2830 140 0 0 {name=l78 sig_type=std_logic lab=nat}
C {devices/lab_pin.sym} 2870 170 0 1 {name=l79 sig_type=std_logic lab=stack_nat}
C {devices/lab_pin.sym} 2870 140 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 3000 140 0 0 {name=NNFB_NATA model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 3020 110 0 1 {name=l81 sig_type=std_logic lab=stack_nat}
C {devices/lab_pin.sym} 2980 140 0 0 {name=l82 sig_type=std_logic lab=first_p0}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l83 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 3020 140 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 3150 140 0 0 {name=NNFB_NATB model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 3170 110 0 1 {name=l85 sig_type=std_logic lab=stack_nat}
C {devices/lab_pin.sym} 3130 140 0 0 {name=l86 sig_type=std_logic lab=first_p0}
C {devices/lab_pin.sym} 3170 170 0 1 {name=l87 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 3170 140 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 3300 140 0 0 {name=NNFB_NATC model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 3320 110 0 1 {name=l89 sig_type=std_logic lab=stack_nat}
C {devices/lab_pin.sym} 3280 140 0 0 {name=l90 sig_type=std_logic lab=first_p0}
C {devices/lab_pin.sym} 3320 170 0 1 {name=l91 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 3320 140 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 3450 140 0 0 {name=NNFB_NATD model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 3470 110 0 1 {name=l93 sig_type=std_logic lab=stack_nat}
C {devices/lab_pin.sym} 3430 140 0 0 {name=l94 sig_type=std_logic lab=first_p0}
C {devices/lab_pin.sym} 3470 170 0 1 {name=l95 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 3470 140 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 3600 140 0 0 {name=NNARM model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 3620 110 0 1 {name=l97 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 3580 140 0 0 {name=l98 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 140 0 1 {name=l100 sig_type=std_logic lab=vss}
T {arm is sel delayed by two 1-fin inverters, so the mutex is cleared only after the master has closed} 0 220 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 320 0 0 {name=NPSELB model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l101 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} -20 320 0 0 {name=l102 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 20 350 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 320 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 150 320 0 0 {name=NNSELB model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 170 290 0 1 {name=l105 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 130 320 0 0 {name=l106 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 170 350 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 320 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 300 320 0 0 {name=NPARM model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 320 290 0 1 {name=l109 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 280 320 0 0 {name=l110 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 320 350 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 320 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 450 320 0 0 {name=NNARM_DRV model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 470 290 0 1 {name=l113 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 430 320 0 0 {name=l114 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 470 350 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 320 0 1 {name=l116 sig_type=std_logic lab=vss}
T {1-fin master on both mutex outputs, transparent while sel is high, equal loads on both} 0 400 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 500 0 0 {name=NPMP0_IN model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l117 sig_type=std_logic lab=mp0_p}
C {devices/lab_pin.sym} -20 500 0 0 {name=l118 sig_type=std_logic lab=first_p0}
C {devices/lab_pin.sym} 20 530 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 150 500 0 0 {name=NPMP0_EN model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 170 470 0 1 {name=l121 sig_type=std_logic lab=held_p0}
C {devices/lab_pin.sym} 130 500 0 0 {name=l122 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 170 530 0 1 {name=l123 sig_type=std_logic lab=mp0_p}
C {devices/lab_pin.sym} 170 500 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 300 500 0 0 {name=NNMP0_EN model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 320 470 0 1 {name=l125 sig_type=std_logic lab=held_p0}
C {devices/lab_pin.sym} 280 500 0 0 {name=l126 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 320 530 0 1 {name=l127 sig_type=std_logic lab=mp0_n}
C {devices/lab_pin.sym} 320 500 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 450 500 0 0 {name=NNMP0_IN model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 470 470 0 1 {name=l129 sig_type=std_logic lab=mp0_n}
C {devices/lab_pin.sym} 430 500 0 0 {name=l130 sig_type=std_logic lab=first_p0}
C {devices/lab_pin.sym} 470 530 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 500 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 500 0 0 {name=NPMNAT_IN model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 470 0 1 {name=l133 sig_type=std_logic lab=mnat_p}
C {devices/lab_pin.sym} 580 500 0 0 {name=l134 sig_type=std_logic lab=first_nat}
C {devices/lab_pin.sym} 620 530 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 500 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 750 500 0 0 {name=NPMNAT_EN model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 770 470 0 1 {name=l137 sig_type=std_logic lab=held_nat}
C {devices/lab_pin.sym} 730 500 0 0 {name=l138 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 770 530 0 1 {name=l139 sig_type=std_logic lab=mnat_p}
C {devices/lab_pin.sym} 770 500 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 900 500 0 0 {name=NNMNAT_EN model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 920 470 0 1 {name=l141 sig_type=std_logic lab=held_nat}
C {devices/lab_pin.sym} 880 500 0 0 {name=l142 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 920 530 0 1 {name=l143 sig_type=std_logic lab=mnat_n}
C {devices/lab_pin.sym} 920 500 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1050 500 0 0 {name=NNMNAT_IN model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1070 470 0 1 {name=l145 sig_type=std_logic lab=mnat_n}
C {devices/lab_pin.sym} 1030 500 0 0 {name=l146 sig_type=std_logic lab=first_nat}
C {devices/lab_pin.sym} 1070 530 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 500 0 1 {name=l148 sig_type=std_logic lab=vss}
T {master keepers, on while sel is low, hold the decision after p0 and nat fall} 0 580 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 680 0 0 {name=NPKP0_IN model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 650 0 1 {name=l149 sig_type=std_logic lab=kp0_p}
C {devices/lab_pin.sym} -20 680 0 0 {name=l150 sig_type=std_logic lab=held_p0}
C {devices/lab_pin.sym} 20 710 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 680 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 150 680 0 0 {name=NPKP0_EN model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 170 650 0 1 {name=l153 sig_type=std_logic lab=held_nat}
C {devices/lab_pin.sym} 130 680 0 0 {name=l154 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 170 710 0 1 {name=l155 sig_type=std_logic lab=kp0_p}
C {devices/lab_pin.sym} 170 680 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 300 680 0 0 {name=NNKP0_EN model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 320 650 0 1 {name=l157 sig_type=std_logic lab=held_nat}
C {devices/lab_pin.sym} 280 680 0 0 {name=l158 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 320 710 0 1 {name=l159 sig_type=std_logic lab=kp0_n}
C {devices/lab_pin.sym} 320 680 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 450 680 0 0 {name=NNKP0_IN model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 470 650 0 1 {name=l161 sig_type=std_logic lab=kp0_n}
C {devices/lab_pin.sym} 430 680 0 0 {name=l162 sig_type=std_logic lab=held_p0}
C {devices/lab_pin.sym} 470 710 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 680 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 680 0 0 {name=NPKNAT_IN model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 650 0 1 {name=l165 sig_type=std_logic lab=knat_p}
C {devices/lab_pin.sym} 580 680 0 0 {name=l166 sig_type=std_logic lab=held_nat}
C {devices/lab_pin.sym} 620 710 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 680 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 750 680 0 0 {name=NPKNAT_EN model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 770 650 0 1 {name=l169 sig_type=std_logic lab=held_p0}
C {devices/lab_pin.sym} 730 680 0 0 {name=l170 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 770 710 0 1 {name=l171 sig_type=std_logic lab=knat_p}
C {devices/lab_pin.sym} 770 680 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 900 680 0 0 {name=NNKNAT_EN model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 920 650 0 1 {name=l173 sig_type=std_logic lab=held_p0}
C {devices/lab_pin.sym} 880 680 0 0 {name=l174 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 920 710 0 1 {name=l175 sig_type=std_logic lab=knat_n}
C {devices/lab_pin.sym} 920 680 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1050 680 0 0 {name=NNKNAT_IN model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1070 650 0 1 {name=l177 sig_type=std_logic lab=knat_n}
C {devices/lab_pin.sym} 1030 680 0 0 {name=l178 sig_type=std_logic lab=held_nat}
C {devices/lab_pin.sym} 1070 710 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 680 0 1 {name=l180 sig_type=std_logic lab=vss}
T {1-fin slave, transparent while sel is low, so inj_early changes once a reference cycle as sel falls} 0 760 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 860 0 0 {name=NPS_IN model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l181 sig_type=std_logic lab=s_p}
C {devices/lab_pin.sym} -20 860 0 0 {name=l182 sig_type=std_logic lab=held_nat}
C {devices/lab_pin.sym} 20 890 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 860 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 150 860 0 0 {name=NPS_EN model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 170 830 0 1 {name=l185 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 130 860 0 0 {name=l186 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 170 890 0 1 {name=l187 sig_type=std_logic lab=s_p}
C {devices/lab_pin.sym} 170 860 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 300 860 0 0 {name=NNS_EN model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 320 830 0 1 {name=l189 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 280 860 0 0 {name=l190 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 320 890 0 1 {name=l191 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 320 860 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 450 860 0 0 {name=NNS_IN model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 470 830 0 1 {name=l193 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 430 860 0 0 {name=l194 sig_type=std_logic lab=held_nat}
C {devices/lab_pin.sym} 470 890 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 860 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 860 0 0 {name=NPSI model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 830 0 1 {name=l197 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 580 860 0 0 {name=l198 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 620 890 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 860 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 750 860 0 0 {name=NNSI model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 770 830 0 1 {name=l201 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 730 860 0 0 {name=l202 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 770 890 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 860 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 900 860 0 0 {name=NPSK_IN model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 920 830 0 1 {name=l205 sig_type=std_logic lab=sk_p}
C {devices/lab_pin.sym} 880 860 0 0 {name=l206 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 920 890 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 860 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1050 860 0 0 {name=NPSK_EN model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1070 830 0 1 {name=l209 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 1030 860 0 0 {name=l210 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 1070 890 0 1 {name=l211 sig_type=std_logic lab=sk_p}
C {devices/lab_pin.sym} 1070 860 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1200 860 0 0 {name=NNSK_EN model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l213 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 1180 860 0 0 {name=l214 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1220 890 0 1 {name=l215 sig_type=std_logic lab=sk_n}
C {devices/lab_pin.sym} 1220 860 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1350 860 0 0 {name=NNSK_IN model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1370 830 0 1 {name=l217 sig_type=std_logic lab=sk_n}
C {devices/lab_pin.sym} 1330 860 0 0 {name=l218 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 1370 890 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 860 0 1 {name=l220 sig_type=std_logic lab=vss}
T {2-fin driver for the synchroniser input of the control logic} 0 940 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 1040 0 0 {name=NPOUT model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l221 sig_type=std_logic lab=inj_early}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l222 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 150 1040 0 0 {name=NNOUT model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 170 1010 0 1 {name=l225 sig_type=std_logic lab=inj_early}
C {devices/lab_pin.sym} 130 1040 0 0 {name=l226 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 170 1070 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 1040 0 1 {name=l228 sig_type=std_logic lab=vss}
