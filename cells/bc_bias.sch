v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=ref_clk}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=icp}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=ibias}
C {devices/opin.sym} -200 100 0 0 {name=p6 lab=vmid}
T {phases from ref_clk, minimum gates (2 and 1 fins): each phase waits for the other's inverted copy, so the two never overlap} 0 -70 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 0 0 0 {name=Nckbp model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=ref_clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 160 0 0 0 {name=Nckbn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 140 0 0 1 {name=l6 lab=ref_clk}
C {devices/lab_pin.sym} 180 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=vss}
C {sym/pfet.sym} 320 0 0 0 {name=Nckp model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l9 lab=ck}
C {devices/lab_pin.sym} 300 0 0 1 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 340 30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 340 0 0 0 {name=l12 lab=vdd}
C {sym/nfet.sym} 480 0 0 0 {name=Nckn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} 460 0 0 1 {name=l14 lab=ckb}
C {devices/lab_pin.sym} 500 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
C {sym/pfet.sym} 640 0 0 0 {name=NNorapa model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l17 lab=nora_m}
C {devices/lab_pin.sym} 620 0 0 1 {name=l18 lab=ckb}
C {devices/lab_pin.sym} 660 30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 0 {name=l20 lab=vdd}
C {sym/pfet.sym} 800 0 0 0 {name=NNorapb model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l21 lab=pha}
C {devices/lab_pin.sym} 780 0 0 1 {name=l22 lab=bd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l23 lab=nora_m}
C {devices/lab_pin.sym} 820 0 0 0 {name=l24 lab=vdd}
C {sym/nfet.sym} 0 120 0 0 {name=NNorana model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 90 0 0 {name=l25 lab=pha}
C {devices/lab_pin.sym} -20 120 0 1 {name=l26 lab=ckb}
C {devices/lab_pin.sym} 20 150 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l28 lab=vss}
C {sym/nfet.sym} 160 120 0 0 {name=NNoranb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 180 90 0 0 {name=l29 lab=pha}
C {devices/lab_pin.sym} 140 120 0 1 {name=l30 lab=bd}
C {devices/lab_pin.sym} 180 150 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 180 120 0 0 {name=l32 lab=vss}
C {sym/pfet.sym} 320 120 0 0 {name=NNorbpa model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 340 90 0 0 {name=l33 lab=norb_m}
C {devices/lab_pin.sym} 300 120 0 1 {name=l34 lab=ck}
C {devices/lab_pin.sym} 340 150 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 340 120 0 0 {name=l36 lab=vdd}
C {sym/pfet.sym} 480 120 0 0 {name=NNorbpb model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 90 0 0 {name=l37 lab=phb}
C {devices/lab_pin.sym} 460 120 0 1 {name=l38 lab=ad}
C {devices/lab_pin.sym} 500 150 0 0 {name=l39 lab=norb_m}
C {devices/lab_pin.sym} 500 120 0 0 {name=l40 lab=vdd}
C {sym/nfet.sym} 640 120 0 0 {name=NNorbna model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 660 90 0 0 {name=l41 lab=phb}
C {devices/lab_pin.sym} 620 120 0 1 {name=l42 lab=ck}
C {devices/lab_pin.sym} 660 150 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 660 120 0 0 {name=l44 lab=vss}
C {sym/nfet.sym} 800 120 0 0 {name=NNorbnb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 90 0 0 {name=l45 lab=phb}
C {devices/lab_pin.sym} 780 120 0 1 {name=l46 lab=ad}
C {devices/lab_pin.sym} 820 150 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 120 0 0 {name=l48 lab=vss}
C {sym/pfet.sym} 0 240 0 0 {name=Nanp model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 210 0 0 {name=l49 lab=pha_n}
C {devices/lab_pin.sym} -20 240 0 1 {name=l50 lab=pha}
C {devices/lab_pin.sym} 20 270 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 240 0 0 {name=l52 lab=vdd}
C {sym/nfet.sym} 160 240 0 0 {name=Nann model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 180 210 0 0 {name=l53 lab=pha_n}
C {devices/lab_pin.sym} 140 240 0 1 {name=l54 lab=pha}
C {devices/lab_pin.sym} 180 270 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 180 240 0 0 {name=l56 lab=vss}
C {sym/pfet.sym} 320 240 0 0 {name=Nadp model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 340 210 0 0 {name=l57 lab=ad}
C {devices/lab_pin.sym} 300 240 0 1 {name=l58 lab=pha_n}
C {devices/lab_pin.sym} 340 270 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 340 240 0 0 {name=l60 lab=vdd}
C {sym/nfet.sym} 480 240 0 0 {name=Nadn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 500 210 0 0 {name=l61 lab=ad}
C {devices/lab_pin.sym} 460 240 0 1 {name=l62 lab=pha_n}
C {devices/lab_pin.sym} 500 270 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 500 240 0 0 {name=l64 lab=vss}
C {sym/pfet.sym} 640 240 0 0 {name=Nbnp model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 210 0 0 {name=l65 lab=phb_n}
C {devices/lab_pin.sym} 620 240 0 1 {name=l66 lab=phb}
C {devices/lab_pin.sym} 660 270 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 660 240 0 0 {name=l68 lab=vdd}
C {sym/nfet.sym} 800 240 0 0 {name=Nbnn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 210 0 0 {name=l69 lab=phb_n}
C {devices/lab_pin.sym} 780 240 0 1 {name=l70 lab=phb}
C {devices/lab_pin.sym} 820 270 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 240 0 0 {name=l72 lab=vss}
C {sym/pfet.sym} 0 360 0 0 {name=Nbdp model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 330 0 0 {name=l73 lab=bd}
C {devices/lab_pin.sym} -20 360 0 1 {name=l74 lab=phb_n}
C {devices/lab_pin.sym} 20 390 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 20 360 0 0 {name=l76 lab=vdd}
C {sym/nfet.sym} 160 360 0 0 {name=Nbdn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 180 330 0 0 {name=l77 lab=bd}
C {devices/lab_pin.sym} 140 360 0 1 {name=l78 lab=phb_n}
C {devices/lab_pin.sym} 180 390 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 180 360 0 0 {name=l80 lab=vss}
T {switched capacitors: each 52 fF is emptied in one phase and shared with x in the other, so x loses 2 cs f vx (10 uA at vdd/2); 4-fin switches settle well inside a half period at ss; cx 0.2 pF keeps the x pole above the loop} 0 650 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 720 0 0 {name=Nclr1 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 690 0 0 {name=l81 lab=sc1}
C {devices/lab_pin.sym} -20 720 0 1 {name=l82 lab=pha}
C {devices/lab_pin.sym} 20 750 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 720 0 0 {name=l84 lab=vss}
C {sym/nfet.sym} 160 720 0 0 {name=NNsh1n model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 180 690 0 0 {name=l85 lab=sc1}
C {devices/lab_pin.sym} 140 720 0 1 {name=l86 lab=phb}
C {devices/lab_pin.sym} 180 750 0 0 {name=l87 lab=x}
C {devices/lab_pin.sym} 180 720 0 0 {name=l88 lab=vss}
C {sym/pfet.sym} 320 720 0 0 {name=NNsh1p model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 340 690 0 0 {name=l89 lab=sc1}
C {devices/lab_pin.sym} 300 720 0 1 {name=l90 lab=phb_n}
C {devices/lab_pin.sym} 340 750 0 0 {name=l91 lab=x}
C {devices/lab_pin.sym} 340 720 0 0 {name=l92 lab=vdd}
C {sym/nfet.sym} 480 720 0 0 {name=Nclr2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 500 690 0 0 {name=l93 lab=sc2}
C {devices/lab_pin.sym} 460 720 0 1 {name=l94 lab=phb}
C {devices/lab_pin.sym} 500 750 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 500 720 0 0 {name=l96 lab=vss}
C {sym/nfet.sym} 640 720 0 0 {name=NNsh2n model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 660 690 0 0 {name=l97 lab=sc2}
C {devices/lab_pin.sym} 620 720 0 1 {name=l98 lab=pha}
C {devices/lab_pin.sym} 660 750 0 0 {name=l99 lab=x}
C {devices/lab_pin.sym} 660 720 0 0 {name=l100 lab=vss}
C {sym/pfet.sym} 800 720 0 0 {name=NNsh2p model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 820 690 0 0 {name=l101 lab=sc2}
C {devices/lab_pin.sym} 780 720 0 1 {name=l102 lab=pha_n}
C {devices/lab_pin.sym} 820 750 0 0 {name=l103 lab=x}
C {devices/lab_pin.sym} 820 720 0 0 {name=l104 lab=vdd}
C {devices/capa.sym} 0 840 0 0 {name=Cs1 value="\{52f*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 0 810 0 0 {name=l105 lab=sc1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 160 840 0 0 {name=Cs2 value="\{52f*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 160 810 0 0 {name=l107 lab=sc2}
C {devices/lab_pin.sym} 160 870 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 320 840 0 0 {name=Cx value="\{0.2p*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 320 810 0 0 {name=l109 lab=x}
C {devices/lab_pin.sym} 320 870 0 0 {name=l110 lab=vss}
T {regulation: preg (4 x 16 fins) feeds x with 0.3 V across it; cc 0.3 pF to vdd is the dominant pole and holds preg off while the supply ramps} 0 1130 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1200 0 0 {name=Npreg4 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l111 lab=npreg_3}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l112 lab=pg}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l114 lab=vdd}
C {sym/pfet.sym} 160 1200 0 0 {name=Npreg3 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 180 1170 0 0 {name=l115 lab=npreg_2}
C {devices/lab_pin.sym} 140 1200 0 1 {name=l116 lab=pg}
C {devices/lab_pin.sym} 180 1230 0 0 {name=l117 lab=npreg_3}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l118 lab=vdd}
C {sym/pfet.sym} 320 1200 0 0 {name=Npreg2 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 340 1170 0 0 {name=l119 lab=npreg_1}
C {devices/lab_pin.sym} 300 1200 0 1 {name=l120 lab=pg}
C {devices/lab_pin.sym} 340 1230 0 0 {name=l121 lab=npreg_2}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l122 lab=vdd}
C {sym/pfet.sym} 480 1200 0 0 {name=Npreg1 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l123 lab=x}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l124 lab=pg}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l125 lab=npreg_1}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l126 lab=vdd}
C {devices/capa.sym} 640 1200 0 0 {name=Cc value="\{0.3p*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 640 1170 0 0 {name=l127 lab=pg}
C {devices/lab_pin.sym} 640 1230 0 0 {name=l128 lab=vdd}
T {amplifier: 1 MOhm between the sources sets about 2 uS; tails (2 x 2 fins) from the output line carry a quarter of preg each and loads (4 x 4 fins) sit at its density, so o1 settles where pg does; vref = vdd/2} 0 1490 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1560 0 0 {name=Ntx1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l129 lab=sx}
C {devices/lab_pin.sym} -20 1560 0 1 {name=l130 lab=ngo}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l131 lab=ntx_1}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l132 lab=vss}
C {sym/nfet.sym} 160 1560 0 0 {name=Ntx2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 180 1530 0 0 {name=l133 lab=ntx_1}
C {devices/lab_pin.sym} 140 1560 0 1 {name=l134 lab=ngo}
C {devices/lab_pin.sym} 180 1590 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l136 lab=vss}
C {sym/nfet.sym} 320 1560 0 0 {name=Ntr1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 340 1530 0 0 {name=l137 lab=sr}
C {devices/lab_pin.sym} 300 1560 0 1 {name=l138 lab=ngo}
C {devices/lab_pin.sym} 340 1590 0 0 {name=l139 lab=ntr_1}
C {devices/lab_pin.sym} 340 1560 0 0 {name=l140 lab=vss}
C {sym/nfet.sym} 480 1560 0 0 {name=Ntr2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 1530 0 0 {name=l141 lab=ntr_1}
C {devices/lab_pin.sym} 460 1560 0 1 {name=l142 lab=ngo}
C {devices/lab_pin.sym} 500 1590 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 500 1560 0 0 {name=l144 lab=vss}
C {sym/nfet.sym} 640 1560 0 0 {name=Nin_x model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 660 1530 0 0 {name=l145 lab=o1}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l146 lab=x}
C {devices/lab_pin.sym} 660 1590 0 0 {name=l147 lab=sx}
C {devices/lab_pin.sym} 660 1560 0 0 {name=l148 lab=vss}
C {sym/nfet.sym} 800 1560 0 0 {name=Nin_r model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l149 lab=pg}
C {devices/lab_pin.sym} 780 1560 0 1 {name=l150 lab=vref}
C {devices/lab_pin.sym} 820 1590 0 0 {name=l151 lab=sr}
C {devices/lab_pin.sym} 820 1560 0 0 {name=l152 lab=vss}
C {devices/res.sym} 0 1680 0 0 {name=Rdeg value="\{1000k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 0 1650 0 0 {name=l153 lab=sx}
C {devices/lab_pin.sym} 0 1710 0 0 {name=l154 lab=sr}
C {sym/pfet.sym} 160 1680 0 0 {name=Nld_d4 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 180 1650 0 0 {name=l155 lab=nld_d_3}
C {devices/lab_pin.sym} 140 1680 0 1 {name=l156 lab=o1}
C {devices/lab_pin.sym} 180 1710 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 180 1680 0 0 {name=l158 lab=vdd}
C {sym/pfet.sym} 320 1680 0 0 {name=Nld_d3 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 340 1650 0 0 {name=l159 lab=nld_d_2}
C {devices/lab_pin.sym} 300 1680 0 1 {name=l160 lab=o1}
C {devices/lab_pin.sym} 340 1710 0 0 {name=l161 lab=nld_d_3}
C {devices/lab_pin.sym} 340 1680 0 0 {name=l162 lab=vdd}
C {sym/pfet.sym} 480 1680 0 0 {name=Nld_d2 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 500 1650 0 0 {name=l163 lab=nld_d_1}
C {devices/lab_pin.sym} 460 1680 0 1 {name=l164 lab=o1}
C {devices/lab_pin.sym} 500 1710 0 0 {name=l165 lab=nld_d_2}
C {devices/lab_pin.sym} 500 1680 0 0 {name=l166 lab=vdd}
C {sym/pfet.sym} 640 1680 0 0 {name=Nld_d1 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 660 1650 0 0 {name=l167 lab=o1}
C {devices/lab_pin.sym} 620 1680 0 1 {name=l168 lab=o1}
C {devices/lab_pin.sym} 660 1710 0 0 {name=l169 lab=nld_d_1}
C {devices/lab_pin.sym} 660 1680 0 0 {name=l170 lab=vdd}
C {sym/pfet.sym} 800 1680 0 0 {name=Nld_o4 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 820 1650 0 0 {name=l171 lab=nld_o_3}
C {devices/lab_pin.sym} 780 1680 0 1 {name=l172 lab=o1}
C {devices/lab_pin.sym} 820 1710 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l174 lab=vdd}
C {sym/pfet.sym} 0 1800 0 0 {name=Nld_o3 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l175 lab=nld_o_2}
C {devices/lab_pin.sym} -20 1800 0 1 {name=l176 lab=o1}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l177 lab=nld_o_3}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l178 lab=vdd}
C {sym/pfet.sym} 160 1800 0 0 {name=Nld_o2 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 180 1770 0 0 {name=l179 lab=nld_o_1}
C {devices/lab_pin.sym} 140 1800 0 1 {name=l180 lab=o1}
C {devices/lab_pin.sym} 180 1830 0 0 {name=l181 lab=nld_o_2}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l182 lab=vdd}
C {sym/pfet.sym} 320 1800 0 0 {name=Nld_o1 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 340 1770 0 0 {name=l183 lab=pg}
C {devices/lab_pin.sym} 300 1800 0 1 {name=l184 lab=o1}
C {devices/lab_pin.sym} 340 1830 0 0 {name=l185 lab=nld_o_1}
C {devices/lab_pin.sym} 340 1800 0 0 {name=l186 lab=vdd}
C {devices/res.sym} 480 1800 0 0 {name=Rr1 value="\{200k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 480 1770 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 480 1830 0 0 {name=l188 lab=vref}
C {devices/res.sym} 640 1800 0 0 {name=Rr2 value="\{200k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 640 1770 0 0 {name=l189 lab=vref}
C {devices/lab_pin.sym} 640 1830 0 0 {name=l190 lab=vss}
T {start-up: 2 MOhm lifts stn at power-up and the gate presets pg from a replica of twice preg on 18.75 kOhm; nsm (1/16 of it) holds stn up until nsd (4 x 4 fins) sees a quarter of the replica on nd, and the replica then turns off} 0 2090 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 2160 0 0 {name=Nsd1 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l191 lab=stn}
C {devices/lab_pin.sym} -20 2160 0 1 {name=l192 lab=nd}
C {devices/lab_pin.sym} 20 2190 0 0 {name=l193 lab=nsd_1}
C {devices/lab_pin.sym} 20 2160 0 0 {name=l194 lab=vss}
C {sym/nfet.sym} 160 2160 0 0 {name=Nsd2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 180 2130 0 0 {name=l195 lab=nsd_1}
C {devices/lab_pin.sym} 140 2160 0 1 {name=l196 lab=nd}
C {devices/lab_pin.sym} 180 2190 0 0 {name=l197 lab=nsd_2}
C {devices/lab_pin.sym} 180 2160 0 0 {name=l198 lab=vss}
C {sym/nfet.sym} 320 2160 0 0 {name=Nsd3 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 340 2130 0 0 {name=l199 lab=nsd_2}
C {devices/lab_pin.sym} 300 2160 0 1 {name=l200 lab=nd}
C {devices/lab_pin.sym} 340 2190 0 0 {name=l201 lab=nsd_3}
C {devices/lab_pin.sym} 340 2160 0 0 {name=l202 lab=vss}
C {sym/nfet.sym} 480 2160 0 0 {name=Nsd4 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 500 2130 0 0 {name=l203 lab=nsd_3}
C {devices/lab_pin.sym} 460 2160 0 1 {name=l204 lab=nd}
C {devices/lab_pin.sym} 500 2190 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 500 2160 0 0 {name=l206 lab=vss}
C {devices/res.sym} 640 2160 0 0 {name=Rsl value="\{2000k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 640 2130 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 640 2190 0 0 {name=l208 lab=stn}
C {sym/pfet.sym} 800 2160 0 0 {name=Nsm4 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l209 lab=nsm_3}
C {devices/lab_pin.sym} 780 2160 0 1 {name=l210 lab=rp}
C {devices/lab_pin.sym} 820 2190 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 820 2160 0 0 {name=l212 lab=vdd}
C {sym/pfet.sym} 0 2280 0 0 {name=Nsm3 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 2250 0 0 {name=l213 lab=nsm_2}
C {devices/lab_pin.sym} -20 2280 0 1 {name=l214 lab=rp}
C {devices/lab_pin.sym} 20 2310 0 0 {name=l215 lab=nsm_3}
C {devices/lab_pin.sym} 20 2280 0 0 {name=l216 lab=vdd}
C {sym/pfet.sym} 160 2280 0 0 {name=Nsm2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 180 2250 0 0 {name=l217 lab=nsm_1}
C {devices/lab_pin.sym} 140 2280 0 1 {name=l218 lab=rp}
C {devices/lab_pin.sym} 180 2310 0 0 {name=l219 lab=nsm_2}
C {devices/lab_pin.sym} 180 2280 0 0 {name=l220 lab=vdd}
C {sym/pfet.sym} 320 2280 0 0 {name=Nsm1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 340 2250 0 0 {name=l221 lab=stn}
C {devices/lab_pin.sym} 300 2280 0 1 {name=l222 lab=rp}
C {devices/lab_pin.sym} 340 2310 0 0 {name=l223 lab=nsm_1}
C {devices/lab_pin.sym} 340 2280 0 0 {name=l224 lab=vdd}
C {sym/pfet.sym} 480 2280 0 0 {name=Nrep4 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 500 2250 0 0 {name=l225 lab=nrep_3}
C {devices/lab_pin.sym} 460 2280 0 1 {name=l226 lab=rp}
C {devices/lab_pin.sym} 500 2310 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 500 2280 0 0 {name=l228 lab=vdd}
C {sym/pfet.sym} 640 2280 0 0 {name=Nrep3 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 660 2250 0 0 {name=l229 lab=nrep_2}
C {devices/lab_pin.sym} 620 2280 0 1 {name=l230 lab=rp}
C {devices/lab_pin.sym} 660 2310 0 0 {name=l231 lab=nrep_3}
C {devices/lab_pin.sym} 660 2280 0 0 {name=l232 lab=vdd}
C {sym/pfet.sym} 800 2280 0 0 {name=Nrep2 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 820 2250 0 0 {name=l233 lab=nrep_1}
C {devices/lab_pin.sym} 780 2280 0 1 {name=l234 lab=rp}
C {devices/lab_pin.sym} 820 2310 0 0 {name=l235 lab=nrep_2}
C {devices/lab_pin.sym} 820 2280 0 0 {name=l236 lab=vdd}
C {sym/pfet.sym} 0 2400 0 0 {name=Nrep1 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l237 lab=rp}
C {devices/lab_pin.sym} -20 2400 0 1 {name=l238 lab=rp}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l239 lab=nrep_1}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l240 lab=vdd}
C {devices/res.sym} 160 2400 0 0 {name=Rrep value="\{18.75k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 160 2370 0 0 {name=l241 lab=rp}
C {devices/lab_pin.sym} 160 2430 0 0 {name=l242 lab=rq}
C {sym/nfet.sym} 320 2400 0 0 {name=Nrq model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 340 2370 0 0 {name=l243 lab=rq}
C {devices/lab_pin.sym} 300 2400 0 1 {name=l244 lab=stn}
C {devices/lab_pin.sym} 340 2430 0 0 {name=l245 lab=vss}
C {devices/lab_pin.sym} 340 2400 0 0 {name=l246 lab=vss}
C {sym/pfet.sym} 480 2400 0 0 {name=Nstbp model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 500 2370 0 0 {name=l247 lab=stb}
C {devices/lab_pin.sym} 460 2400 0 1 {name=l248 lab=stn}
C {devices/lab_pin.sym} 500 2430 0 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l250 lab=vdd}
C {sym/nfet.sym} 640 2400 0 0 {name=Nstbn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 660 2370 0 0 {name=l251 lab=stb}
C {devices/lab_pin.sym} 620 2400 0 1 {name=l252 lab=stn}
C {devices/lab_pin.sym} 660 2430 0 0 {name=l253 lab=vss}
C {devices/lab_pin.sym} 660 2400 0 0 {name=l254 lab=vss}
C {sym/nfet.sym} 800 2400 0 0 {name=NNpren model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l255 lab=pg}
C {devices/lab_pin.sym} 780 2400 0 1 {name=l256 lab=stn}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l257 lab=rp}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l258 lab=vss}
C {sym/pfet.sym} 0 2520 0 0 {name=NNprep model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 2490 0 0 {name=l259 lab=pg}
C {devices/lab_pin.sym} -20 2520 0 1 {name=l260 lab=stb}
C {devices/lab_pin.sym} 20 2550 0 0 {name=l261 lab=rp}
C {devices/lab_pin.sym} 20 2520 0 0 {name=l262 lab=vdd}
T {outputs: pmir copies preg into the diode nd (4 x 16 fins); icp (4 x 32 fins) sinks 20 uA and ibias (4 x 16 fins) 10 uA behind 20 kOhm and 0.25 pF} 0 2810 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 2880 0 0 {name=Npmir4 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 20 2850 0 0 {name=l263 lab=npmir_3}
C {devices/lab_pin.sym} -20 2880 0 1 {name=l264 lab=pg}
C {devices/lab_pin.sym} 20 2910 0 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 20 2880 0 0 {name=l266 lab=vdd}
C {sym/pfet.sym} 160 2880 0 0 {name=Npmir3 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 180 2850 0 0 {name=l267 lab=npmir_2}
C {devices/lab_pin.sym} 140 2880 0 1 {name=l268 lab=pg}
C {devices/lab_pin.sym} 180 2910 0 0 {name=l269 lab=npmir_3}
C {devices/lab_pin.sym} 180 2880 0 0 {name=l270 lab=vdd}
C {sym/pfet.sym} 320 2880 0 0 {name=Npmir2 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 340 2850 0 0 {name=l271 lab=npmir_1}
C {devices/lab_pin.sym} 300 2880 0 1 {name=l272 lab=pg}
C {devices/lab_pin.sym} 340 2910 0 0 {name=l273 lab=npmir_2}
C {devices/lab_pin.sym} 340 2880 0 0 {name=l274 lab=vdd}
C {sym/pfet.sym} 480 2880 0 0 {name=Npmir1 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 500 2850 0 0 {name=l275 lab=nd}
C {devices/lab_pin.sym} 460 2880 0 1 {name=l276 lab=pg}
C {devices/lab_pin.sym} 500 2910 0 0 {name=l277 lab=npmir_1}
C {devices/lab_pin.sym} 500 2880 0 0 {name=l278 lab=vdd}
C {sym/nfet.sym} 640 2880 0 0 {name=Nnd1 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 660 2850 0 0 {name=l279 lab=nd}
C {devices/lab_pin.sym} 620 2880 0 1 {name=l280 lab=nd}
C {devices/lab_pin.sym} 660 2910 0 0 {name=l281 lab=nnd_1}
C {devices/lab_pin.sym} 660 2880 0 0 {name=l282 lab=vss}
C {sym/nfet.sym} 800 2880 0 0 {name=Nnd2 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 820 2850 0 0 {name=l283 lab=nnd_1}
C {devices/lab_pin.sym} 780 2880 0 1 {name=l284 lab=nd}
C {devices/lab_pin.sym} 820 2910 0 0 {name=l285 lab=nnd_2}
C {devices/lab_pin.sym} 820 2880 0 0 {name=l286 lab=vss}
C {sym/nfet.sym} 0 3000 0 0 {name=Nnd3 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l287 lab=nnd_2}
C {devices/lab_pin.sym} -20 3000 0 1 {name=l288 lab=nd}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l289 lab=nnd_3}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l290 lab=vss}
C {sym/nfet.sym} 160 3000 0 0 {name=Nnd4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 180 2970 0 0 {name=l291 lab=nnd_3}
C {devices/lab_pin.sym} 140 3000 0 1 {name=l292 lab=nd}
C {devices/lab_pin.sym} 180 3030 0 0 {name=l293 lab=vss}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l294 lab=vss}
C {devices/res.sym} 320 3000 0 0 {name=Rf value="\{20k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 320 2970 0 0 {name=l295 lab=nd}
C {devices/lab_pin.sym} 320 3030 0 0 {name=l296 lab=ngo}
C {devices/capa.sym} 480 3000 0 0 {name=Cf value="\{0.25p*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 480 2970 0 0 {name=l297 lab=ngo}
C {devices/lab_pin.sym} 480 3030 0 0 {name=l298 lab=vss}
C {sym/nfet.sym} 640 3000 0 0 {name=Noicp1 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 660 2970 0 0 {name=l299 lab=icp}
C {devices/lab_pin.sym} 620 3000 0 1 {name=l300 lab=ngo}
C {devices/lab_pin.sym} 660 3030 0 0 {name=l301 lab=noicp_1}
C {devices/lab_pin.sym} 660 3000 0 0 {name=l302 lab=vss}
C {sym/nfet.sym} 800 3000 0 0 {name=Noicp2 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 820 2970 0 0 {name=l303 lab=noicp_1}
C {devices/lab_pin.sym} 780 3000 0 1 {name=l304 lab=ngo}
C {devices/lab_pin.sym} 820 3030 0 0 {name=l305 lab=noicp_2}
C {devices/lab_pin.sym} 820 3000 0 0 {name=l306 lab=vss}
C {sym/nfet.sym} 0 3120 0 0 {name=Noicp3 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 20 3090 0 0 {name=l307 lab=noicp_2}
C {devices/lab_pin.sym} -20 3120 0 1 {name=l308 lab=ngo}
C {devices/lab_pin.sym} 20 3150 0 0 {name=l309 lab=noicp_3}
C {devices/lab_pin.sym} 20 3120 0 0 {name=l310 lab=vss}
C {sym/nfet.sym} 160 3120 0 0 {name=Noicp4 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 180 3090 0 0 {name=l311 lab=noicp_3}
C {devices/lab_pin.sym} 140 3120 0 1 {name=l312 lab=ngo}
C {devices/lab_pin.sym} 180 3150 0 0 {name=l313 lab=vss}
C {devices/lab_pin.sym} 180 3120 0 0 {name=l314 lab=vss}
C {sym/nfet.sym} 320 3120 0 0 {name=Noib1 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 340 3090 0 0 {name=l315 lab=ibias}
C {devices/lab_pin.sym} 300 3120 0 1 {name=l316 lab=ngo}
C {devices/lab_pin.sym} 340 3150 0 0 {name=l317 lab=noib_1}
C {devices/lab_pin.sym} 340 3120 0 0 {name=l318 lab=vss}
C {sym/nfet.sym} 480 3120 0 0 {name=Noib2 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 500 3090 0 0 {name=l319 lab=noib_1}
C {devices/lab_pin.sym} 460 3120 0 1 {name=l320 lab=ngo}
C {devices/lab_pin.sym} 500 3150 0 0 {name=l321 lab=noib_2}
C {devices/lab_pin.sym} 500 3120 0 0 {name=l322 lab=vss}
C {sym/nfet.sym} 640 3120 0 0 {name=Noib3 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 660 3090 0 0 {name=l323 lab=noib_2}
C {devices/lab_pin.sym} 620 3120 0 1 {name=l324 lab=ngo}
C {devices/lab_pin.sym} 660 3150 0 0 {name=l325 lab=noib_3}
C {devices/lab_pin.sym} 660 3120 0 0 {name=l326 lab=vss}
C {sym/nfet.sym} 800 3120 0 0 {name=Noib4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 820 3090 0 0 {name=l327 lab=noib_3}
C {devices/lab_pin.sym} 780 3120 0 1 {name=l328 lab=ngo}
C {devices/lab_pin.sym} 820 3150 0 0 {name=l329 lab=vss}
C {devices/lab_pin.sym} 820 3120 0 0 {name=l330 lab=vss}
T {vmid: 2 x 50 kOhm (7 uA), 20 pF limits the preset droop to about 10 mV} 0 3410 0 0 0.2 0.2 {}
C {devices/res.sym} 0 3480 0 0 {name=Rmidh value="\{50k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 0 3450 0 0 {name=l331 lab=vdd}
C {devices/lab_pin.sym} 0 3510 0 0 {name=l332 lab=vmid}
C {devices/res.sym} 160 3480 0 0 {name=Rmidl value="\{50k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 160 3450 0 0 {name=l333 lab=vmid}
C {devices/lab_pin.sym} 160 3510 0 0 {name=l334 lab=vss}
C {devices/capa.sym} 320 3480 0 0 {name=Cmid value="\{20p*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 320 3450 0 0 {name=l335 lab=vmid}
C {devices/lab_pin.sym} 320 3510 0 0 {name=l336 lab=vss}
