v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=icp}
C {devices/ipin.sym} -200 140 0 0 {name=p8 lab=cp_en}
C {devices/iopin.sym} -200 160 0 0 {name=p9 lab=cp_out}
T {icp diode: 4 x 32 fins in series, a copy of the up source} 0 -70 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 0 0 0 {name=Nref1 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=icp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ref_1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sym/pfet.sym} 160 0 0 0 {name=Nref2 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l5 lab=ref_1}
C {devices/lab_pin.sym} 140 0 0 1 {name=l6 lab=icp}
C {devices/lab_pin.sym} 180 30 0 0 {name=l7 lab=ref_2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=vdd}
C {sym/pfet.sym} 320 0 0 0 {name=Nref3 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l9 lab=ref_2}
C {devices/lab_pin.sym} 300 0 0 1 {name=l10 lab=icp}
C {devices/lab_pin.sym} 340 30 0 0 {name=l11 lab=ref_3}
C {devices/lab_pin.sym} 340 0 0 0 {name=l12 lab=vdd}
C {sym/pfet.sym} 480 0 0 0 {name=Nref4 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l13 lab=ref_3}
C {devices/lab_pin.sym} 460 0 0 1 {name=l14 lab=icp}
C {devices/lab_pin.sym} 500 30 0 0 {name=l15 lab=icp}
C {devices/lab_pin.sym} 500 0 0 0 {name=l16 lab=vdd}
T {up source: 4 x 32 fins in series for output resistance, wide so it saturates within 0.15 V} 0 170 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 240 0 0 {name=Nsu1 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 20 210 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 240 0 1 {name=l18 lab=icp}
C {devices/lab_pin.sym} 20 270 0 0 {name=l19 lab=su_1}
C {devices/lab_pin.sym} 20 240 0 0 {name=l20 lab=vdd}
C {sym/pfet.sym} 160 240 0 0 {name=Nsu2 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 180 210 0 0 {name=l21 lab=su_1}
C {devices/lab_pin.sym} 140 240 0 1 {name=l22 lab=icp}
C {devices/lab_pin.sym} 180 270 0 0 {name=l23 lab=su_2}
C {devices/lab_pin.sym} 180 240 0 0 {name=l24 lab=vdd}
C {sym/pfet.sym} 320 240 0 0 {name=Nsu3 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 340 210 0 0 {name=l25 lab=su_2}
C {devices/lab_pin.sym} 300 240 0 1 {name=l26 lab=icp}
C {devices/lab_pin.sym} 340 270 0 0 {name=l27 lab=su_3}
C {devices/lab_pin.sym} 340 240 0 0 {name=l28 lab=vdd}
C {sym/pfet.sym} 480 240 0 0 {name=Nsu4 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 500 210 0 0 {name=l29 lab=su_3}
C {devices/lab_pin.sym} 460 240 0 1 {name=l30 lab=icp}
C {devices/lab_pin.sym} 500 270 0 0 {name=l31 lab=su}
C {devices/lab_pin.sym} 500 240 0 0 {name=l32 lab=vdd}
T {up steering: 8 fins, a few mV at 20 uA} 0 410 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 480 0 0 {name=Nsuo model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 450 0 0 {name=l33 lab=cp_out}
C {devices/lab_pin.sym} -20 480 0 1 {name=l34 lab=upo_n}
C {devices/lab_pin.sym} 20 510 0 0 {name=l35 lab=su}
C {devices/lab_pin.sym} 20 480 0 0 {name=l36 lab=vdd}
C {sym/pfet.sym} 160 480 0 0 {name=Nsud model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 180 450 0 0 {name=l37 lab=dump}
C {devices/lab_pin.sym} 140 480 0 1 {name=l38 lab=upd_n}
C {devices/lab_pin.sym} 180 510 0 0 {name=l39 lab=su}
C {devices/lab_pin.sym} 180 480 0 0 {name=l40 lab=vdd}
T {down sink: 4 x 32 fins in series, gate set by the replica loop} 0 650 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 720 0 0 {name=Nsd1 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 20 690 0 0 {name=l41 lab=sd}
C {devices/lab_pin.sym} -20 720 0 1 {name=l42 lab=nbias}
C {devices/lab_pin.sym} 20 750 0 0 {name=l43 lab=sd_1}
C {devices/lab_pin.sym} 20 720 0 0 {name=l44 lab=vss}
C {sym/nfet.sym} 160 720 0 0 {name=Nsd2 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 180 690 0 0 {name=l45 lab=sd_1}
C {devices/lab_pin.sym} 140 720 0 1 {name=l46 lab=nbias}
C {devices/lab_pin.sym} 180 750 0 0 {name=l47 lab=sd_2}
C {devices/lab_pin.sym} 180 720 0 0 {name=l48 lab=vss}
C {sym/nfet.sym} 320 720 0 0 {name=Nsd3 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 340 690 0 0 {name=l49 lab=sd_2}
C {devices/lab_pin.sym} 300 720 0 1 {name=l50 lab=nbias}
C {devices/lab_pin.sym} 340 750 0 0 {name=l51 lab=sd_3}
C {devices/lab_pin.sym} 340 720 0 0 {name=l52 lab=vss}
C {sym/nfet.sym} 480 720 0 0 {name=Nsd4 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 500 690 0 0 {name=l53 lab=sd_3}
C {devices/lab_pin.sym} 460 720 0 1 {name=l54 lab=nbias}
C {devices/lab_pin.sym} 500 750 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 500 720 0 0 {name=l56 lab=vss}
T {down steering: 8 fins, as the up pair} 0 890 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 960 0 0 {name=Nsdo model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 930 0 0 {name=l57 lab=cp_out}
C {devices/lab_pin.sym} -20 960 0 1 {name=l58 lab=dno}
C {devices/lab_pin.sym} 20 990 0 0 {name=l59 lab=sd}
C {devices/lab_pin.sym} 20 960 0 0 {name=l60 lab=vss}
C {sym/nfet.sym} 160 960 0 0 {name=Nsdd model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 180 930 0 0 {name=l61 lab=dump}
C {devices/lab_pin.sym} 140 960 0 1 {name=l62 lab=dnd}
C {devices/lab_pin.sym} 180 990 0 0 {name=l63 lab=sd}
C {devices/lab_pin.sym} 180 960 0 0 {name=l64 lab=vss}
T {replica: a quarter of source, sink and switches (8 and 2 fins), always on} 0 1130 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1200 0 0 {name=Nru1 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l66 lab=icp}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l67 lab=ru_1}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l68 lab=vdd}
C {sym/pfet.sym} 160 1200 0 0 {name=Nru2 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 180 1170 0 0 {name=l69 lab=ru_1}
C {devices/lab_pin.sym} 140 1200 0 1 {name=l70 lab=icp}
C {devices/lab_pin.sym} 180 1230 0 0 {name=l71 lab=ru_2}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l72 lab=vdd}
C {sym/pfet.sym} 320 1200 0 0 {name=Nru3 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 340 1170 0 0 {name=l73 lab=ru_2}
C {devices/lab_pin.sym} 300 1200 0 1 {name=l74 lab=icp}
C {devices/lab_pin.sym} 340 1230 0 0 {name=l75 lab=ru_3}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l76 lab=vdd}
C {sym/pfet.sym} 480 1200 0 0 {name=Nru4 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l77 lab=ru_3}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l78 lab=icp}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l79 lab=ru}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l80 lab=vdd}
C {sym/pfet.sym} 640 1200 0 0 {name=Nrsu model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 1170 0 0 {name=l81 lab=rep}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 660 1230 0 0 {name=l83 lab=ru}
C {devices/lab_pin.sym} 660 1200 0 0 {name=l84 lab=vdd}
C {sym/nfet.sym} 800 1200 0 0 {name=Nrsd model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l85 lab=rep}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l87 lab=rd}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l88 lab=vss}
C {sym/nfet.sym} 0 1320 0 0 {name=Nrd1 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l89 lab=rd}
C {devices/lab_pin.sym} -20 1320 0 1 {name=l90 lab=nbias}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l91 lab=rd_1}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l92 lab=vss}
C {sym/nfet.sym} 160 1320 0 0 {name=Nrd2 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 180 1290 0 0 {name=l93 lab=rd_1}
C {devices/lab_pin.sym} 140 1320 0 1 {name=l94 lab=nbias}
C {devices/lab_pin.sym} 180 1350 0 0 {name=l95 lab=rd_2}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l96 lab=vss}
C {sym/nfet.sym} 320 1320 0 0 {name=Nrd3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 340 1290 0 0 {name=l97 lab=rd_2}
C {devices/lab_pin.sym} 300 1320 0 1 {name=l98 lab=nbias}
C {devices/lab_pin.sym} 340 1350 0 0 {name=l99 lab=rd_3}
C {devices/lab_pin.sym} 340 1320 0 0 {name=l100 lab=vss}
C {sym/nfet.sym} 480 1320 0 0 {name=Nrd4 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 500 1290 0 0 {name=l101 lab=rd_3}
C {devices/lab_pin.sym} 460 1320 0 1 {name=l102 lab=nbias}
C {devices/lab_pin.sym} 500 1350 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 500 1320 0 0 {name=l104 lab=vss}
T {tail reference: 5 uA from icp into a 4 x 8 fin diode} 0 1490 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1560 0 0 {name=Ntr1 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} -20 1560 0 1 {name=l106 lab=icp}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l107 lab=tr_1}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l108 lab=vdd}
C {sym/pfet.sym} 160 1560 0 0 {name=Ntr2 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 180 1530 0 0 {name=l109 lab=tr_1}
C {devices/lab_pin.sym} 140 1560 0 1 {name=l110 lab=icp}
C {devices/lab_pin.sym} 180 1590 0 0 {name=l111 lab=tr_2}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l112 lab=vdd}
C {sym/pfet.sym} 320 1560 0 0 {name=Ntr3 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 340 1530 0 0 {name=l113 lab=tr_2}
C {devices/lab_pin.sym} 300 1560 0 1 {name=l114 lab=icp}
C {devices/lab_pin.sym} 340 1590 0 0 {name=l115 lab=tr_3}
C {devices/lab_pin.sym} 340 1560 0 0 {name=l116 lab=vdd}
C {sym/pfet.sym} 480 1560 0 0 {name=Ntr4 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 500 1530 0 0 {name=l117 lab=tr_3}
C {devices/lab_pin.sym} 460 1560 0 1 {name=l118 lab=icp}
C {devices/lab_pin.sym} 500 1590 0 0 {name=l119 lab=ntail}
C {devices/lab_pin.sym} 500 1560 0 0 {name=l120 lab=vdd}
C {sym/nfet.sym} 640 1560 0 0 {name=Ntn1 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 660 1530 0 0 {name=l121 lab=ntail}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l122 lab=ntail}
C {devices/lab_pin.sym} 660 1590 0 0 {name=l123 lab=tn_1}
C {devices/lab_pin.sym} 660 1560 0 0 {name=l124 lab=vss}
C {sym/nfet.sym} 800 1560 0 0 {name=Ntn2 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l125 lab=tn_1}
C {devices/lab_pin.sym} 780 1560 0 1 {name=l126 lab=ntail}
C {devices/lab_pin.sym} 820 1590 0 0 {name=l127 lab=tn_2}
C {devices/lab_pin.sym} 820 1560 0 0 {name=l128 lab=vss}
C {sym/nfet.sym} 0 1680 0 0 {name=Ntn3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l129 lab=tn_2}
C {devices/lab_pin.sym} -20 1680 0 1 {name=l130 lab=ntail}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l131 lab=tn_3}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l132 lab=vss}
C {sym/nfet.sym} 160 1680 0 0 {name=Ntn4 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 180 1650 0 0 {name=l133 lab=tn_3}
C {devices/lab_pin.sym} 140 1680 0 1 {name=l134 lab=ntail}
C {devices/lab_pin.sym} 180 1710 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 180 1680 0 0 {name=l136 lab=vss}
T {replica amplifier: rail-to-rail input, 2.5 uA tails, 200 fF and 20 kOhm for phase margin, 100 fF on nbias against switch kicks} 0 1850 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1920 0 0 {name=Nant1 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l137 lab=ans}
C {devices/lab_pin.sym} -20 1920 0 1 {name=l138 lab=ntail}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l139 lab=ant_1}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l140 lab=vss}
C {sym/nfet.sym} 160 1920 0 0 {name=Nant2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 180 1890 0 0 {name=l141 lab=ant_1}
C {devices/lab_pin.sym} 140 1920 0 1 {name=l142 lab=ntail}
C {devices/lab_pin.sym} 180 1950 0 0 {name=l143 lab=ant_2}
C {devices/lab_pin.sym} 180 1920 0 0 {name=l144 lab=vss}
C {sym/nfet.sym} 320 1920 0 0 {name=Nant3 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 340 1890 0 0 {name=l145 lab=ant_2}
C {devices/lab_pin.sym} 300 1920 0 1 {name=l146 lab=ntail}
C {devices/lab_pin.sym} 340 1950 0 0 {name=l147 lab=ant_3}
C {devices/lab_pin.sym} 340 1920 0 0 {name=l148 lab=vss}
C {sym/nfet.sym} 480 1920 0 0 {name=Nant4 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 500 1890 0 0 {name=l149 lab=ant_3}
C {devices/lab_pin.sym} 460 1920 0 1 {name=l150 lab=ntail}
C {devices/lab_pin.sym} 500 1950 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 500 1920 0 0 {name=l152 lab=vss}
C {sym/nfet.sym} 640 1920 0 0 {name=Nana model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 660 1890 0 0 {name=l153 lab=ada}
C {devices/lab_pin.sym} 620 1920 0 1 {name=l154 lab=rep}
C {devices/lab_pin.sym} 660 1950 0 0 {name=l155 lab=ans}
C {devices/lab_pin.sym} 660 1920 0 0 {name=l156 lab=vss}
C {sym/nfet.sym} 800 1920 0 0 {name=Nanb model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 820 1890 0 0 {name=l157 lab=adb}
C {devices/lab_pin.sym} 780 1920 0 1 {name=l158 lab=cp_out}
C {devices/lab_pin.sym} 820 1950 0 0 {name=l159 lab=ans}
C {devices/lab_pin.sym} 820 1920 0 0 {name=l160 lab=vss}
C {sym/pfet.sym} 0 2040 0 0 {name=Napda1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} -20 2040 0 1 {name=l162 lab=ada}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l163 lab=apda_1}
C {devices/lab_pin.sym} 20 2040 0 0 {name=l164 lab=vdd}
C {sym/pfet.sym} 160 2040 0 0 {name=Napda2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 180 2010 0 0 {name=l165 lab=apda_1}
C {devices/lab_pin.sym} 140 2040 0 1 {name=l166 lab=ada}
C {devices/lab_pin.sym} 180 2070 0 0 {name=l167 lab=ada}
C {devices/lab_pin.sym} 180 2040 0 0 {name=l168 lab=vdd}
C {sym/pfet.sym} 320 2040 0 0 {name=Napdb1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 340 2010 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 300 2040 0 1 {name=l170 lab=adb}
C {devices/lab_pin.sym} 340 2070 0 0 {name=l171 lab=apdb_1}
C {devices/lab_pin.sym} 340 2040 0 0 {name=l172 lab=vdd}
C {sym/pfet.sym} 480 2040 0 0 {name=Napdb2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 2010 0 0 {name=l173 lab=apdb_1}
C {devices/lab_pin.sym} 460 2040 0 1 {name=l174 lab=adb}
C {devices/lab_pin.sym} 500 2070 0 0 {name=l175 lab=adb}
C {devices/lab_pin.sym} 500 2040 0 0 {name=l176 lab=vdd}
C {sym/pfet.sym} 640 2040 0 0 {name=Napt1 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 660 2010 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 620 2040 0 1 {name=l178 lab=icp}
C {devices/lab_pin.sym} 660 2070 0 0 {name=l179 lab=apt_1}
C {devices/lab_pin.sym} 660 2040 0 0 {name=l180 lab=vdd}
C {sym/pfet.sym} 800 2040 0 0 {name=Napt2 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 820 2010 0 0 {name=l181 lab=apt_1}
C {devices/lab_pin.sym} 780 2040 0 1 {name=l182 lab=icp}
C {devices/lab_pin.sym} 820 2070 0 0 {name=l183 lab=apt_2}
C {devices/lab_pin.sym} 820 2040 0 0 {name=l184 lab=vdd}
C {sym/pfet.sym} 0 2160 0 0 {name=Napt3 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l185 lab=apt_2}
C {devices/lab_pin.sym} -20 2160 0 1 {name=l186 lab=icp}
C {devices/lab_pin.sym} 20 2190 0 0 {name=l187 lab=apt_3}
C {devices/lab_pin.sym} 20 2160 0 0 {name=l188 lab=vdd}
C {sym/pfet.sym} 160 2160 0 0 {name=Napt4 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 180 2130 0 0 {name=l189 lab=apt_3}
C {devices/lab_pin.sym} 140 2160 0 1 {name=l190 lab=icp}
C {devices/lab_pin.sym} 180 2190 0 0 {name=l191 lab=aps}
C {devices/lab_pin.sym} 180 2160 0 0 {name=l192 lab=vdd}
C {sym/pfet.sym} 320 2160 0 0 {name=Napa model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 340 2130 0 0 {name=l193 lab=aea}
C {devices/lab_pin.sym} 300 2160 0 1 {name=l194 lab=rep}
C {devices/lab_pin.sym} 340 2190 0 0 {name=l195 lab=aps}
C {devices/lab_pin.sym} 340 2160 0 0 {name=l196 lab=vdd}
C {sym/pfet.sym} 480 2160 0 0 {name=Napb model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 500 2130 0 0 {name=l197 lab=aeb}
C {devices/lab_pin.sym} 460 2160 0 1 {name=l198 lab=cp_out}
C {devices/lab_pin.sym} 500 2190 0 0 {name=l199 lab=aps}
C {devices/lab_pin.sym} 500 2160 0 0 {name=l200 lab=vdd}
C {sym/nfet.sym} 640 2160 0 0 {name=Nanea1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 2130 0 0 {name=l201 lab=aea}
C {devices/lab_pin.sym} 620 2160 0 1 {name=l202 lab=aea}
C {devices/lab_pin.sym} 660 2190 0 0 {name=l203 lab=anea_1}
C {devices/lab_pin.sym} 660 2160 0 0 {name=l204 lab=vss}
C {sym/nfet.sym} 800 2160 0 0 {name=Nanea2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l205 lab=anea_1}
C {devices/lab_pin.sym} 780 2160 0 1 {name=l206 lab=aea}
C {devices/lab_pin.sym} 820 2190 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 820 2160 0 0 {name=l208 lab=vss}
C {sym/nfet.sym} 0 2280 0 0 {name=Naneb1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 2250 0 0 {name=l209 lab=aeb}
C {devices/lab_pin.sym} -20 2280 0 1 {name=l210 lab=aeb}
C {devices/lab_pin.sym} 20 2310 0 0 {name=l211 lab=aneb_1}
C {devices/lab_pin.sym} 20 2280 0 0 {name=l212 lab=vss}
C {sym/nfet.sym} 160 2280 0 0 {name=Naneb2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 180 2250 0 0 {name=l213 lab=aneb_1}
C {devices/lab_pin.sym} 140 2280 0 1 {name=l214 lab=aeb}
C {devices/lab_pin.sym} 180 2310 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 180 2280 0 0 {name=l216 lab=vss}
C {sym/pfet.sym} 320 2280 0 0 {name=Napxb1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 340 2250 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 300 2280 0 1 {name=l218 lab=adb}
C {devices/lab_pin.sym} 340 2310 0 0 {name=l219 lab=apxb_1}
C {devices/lab_pin.sym} 340 2280 0 0 {name=l220 lab=vdd}
C {sym/pfet.sym} 480 2280 0 0 {name=Napxb2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 2250 0 0 {name=l221 lab=apxb_1}
C {devices/lab_pin.sym} 460 2280 0 1 {name=l222 lab=adb}
C {devices/lab_pin.sym} 500 2310 0 0 {name=l223 lab=aea}
C {devices/lab_pin.sym} 500 2280 0 0 {name=l224 lab=vdd}
C {sym/nfet.sym} 640 2280 0 0 {name=Nanxb1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 2250 0 0 {name=l225 lab=ada}
C {devices/lab_pin.sym} 620 2280 0 1 {name=l226 lab=aeb}
C {devices/lab_pin.sym} 660 2310 0 0 {name=l227 lab=anxb_1}
C {devices/lab_pin.sym} 660 2280 0 0 {name=l228 lab=vss}
C {sym/nfet.sym} 800 2280 0 0 {name=Nanxb2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 2250 0 0 {name=l229 lab=anxb_1}
C {devices/lab_pin.sym} 780 2280 0 1 {name=l230 lab=aeb}
C {devices/lab_pin.sym} 820 2310 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 820 2280 0 0 {name=l232 lab=vss}
C {sym/pfet.sym} 0 2400 0 0 {name=Napo1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} -20 2400 0 1 {name=l234 lab=ada}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l235 lab=apo_1}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l236 lab=vdd}
C {sym/pfet.sym} 160 2400 0 0 {name=Napo2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 180 2370 0 0 {name=l237 lab=apo_1}
C {devices/lab_pin.sym} 140 2400 0 1 {name=l238 lab=ada}
C {devices/lab_pin.sym} 180 2430 0 0 {name=l239 lab=nbias}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l240 lab=vdd}
C {sym/nfet.sym} 320 2400 0 0 {name=Nano1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 340 2370 0 0 {name=l241 lab=nbias}
C {devices/lab_pin.sym} 300 2400 0 1 {name=l242 lab=aea}
C {devices/lab_pin.sym} 340 2430 0 0 {name=l243 lab=ano_1}
C {devices/lab_pin.sym} 340 2400 0 0 {name=l244 lab=vss}
C {sym/nfet.sym} 480 2400 0 0 {name=Nano2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 2370 0 0 {name=l245 lab=ano_1}
C {devices/lab_pin.sym} 460 2400 0 1 {name=l246 lab=aea}
C {devices/lab_pin.sym} 500 2430 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l248 lab=vss}
C {devices/capa.sym} 640 2400 0 0 {name=Ccomp value="\{200f*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 640 2370 0 0 {name=l249 lab=nbias}
C {devices/lab_pin.sym} 640 2430 0 0 {name=l250 lab=comp}
C {devices/res.sym} 800 2400 0 0 {name=Rcomp value="\{20k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l251 lab=comp}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l252 lab=rep}
C {devices/capa.sym} 0 2520 0 0 {name=Cnbias value="\{100f*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 0 2490 0 0 {name=l253 lab=nbias}
C {devices/lab_pin.sym} 0 2550 0 0 {name=l254 lab=vss}
T {dump buffer: n and p input pairs on 25 uA tails carry the full 20 uA, 100 fF holds dump through a pulse} 0 2690 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 2760 0 0 {name=Nbnt1 model=nmos_lvt nfin=40}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l255 lab=bns}
C {devices/lab_pin.sym} -20 2760 0 1 {name=l256 lab=ntail}
C {devices/lab_pin.sym} 20 2790 0 0 {name=l257 lab=bnt_1}
C {devices/lab_pin.sym} 20 2760 0 0 {name=l258 lab=vss}
C {sym/nfet.sym} 160 2760 0 0 {name=Nbnt2 model=nmos_lvt nfin=40}
C {devices/lab_pin.sym} 180 2730 0 0 {name=l259 lab=bnt_1}
C {devices/lab_pin.sym} 140 2760 0 1 {name=l260 lab=ntail}
C {devices/lab_pin.sym} 180 2790 0 0 {name=l261 lab=bnt_2}
C {devices/lab_pin.sym} 180 2760 0 0 {name=l262 lab=vss}
C {sym/nfet.sym} 320 2760 0 0 {name=Nbnt3 model=nmos_lvt nfin=40}
C {devices/lab_pin.sym} 340 2730 0 0 {name=l263 lab=bnt_2}
C {devices/lab_pin.sym} 300 2760 0 1 {name=l264 lab=ntail}
C {devices/lab_pin.sym} 340 2790 0 0 {name=l265 lab=bnt_3}
C {devices/lab_pin.sym} 340 2760 0 0 {name=l266 lab=vss}
C {sym/nfet.sym} 480 2760 0 0 {name=Nbnt4 model=nmos_lvt nfin=40}
C {devices/lab_pin.sym} 500 2730 0 0 {name=l267 lab=bnt_3}
C {devices/lab_pin.sym} 460 2760 0 1 {name=l268 lab=ntail}
C {devices/lab_pin.sym} 500 2790 0 0 {name=l269 lab=vss}
C {devices/lab_pin.sym} 500 2760 0 0 {name=l270 lab=vss}
C {sym/nfet.sym} 640 2760 0 0 {name=Nbna model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 660 2730 0 0 {name=l271 lab=bnd}
C {devices/lab_pin.sym} 620 2760 0 1 {name=l272 lab=cp_out}
C {devices/lab_pin.sym} 660 2790 0 0 {name=l273 lab=bns}
C {devices/lab_pin.sym} 660 2760 0 0 {name=l274 lab=vss}
C {sym/nfet.sym} 800 2760 0 0 {name=Nbnb model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 820 2730 0 0 {name=l275 lab=dump}
C {devices/lab_pin.sym} 780 2760 0 1 {name=l276 lab=dump}
C {devices/lab_pin.sym} 820 2790 0 0 {name=l277 lab=bns}
C {devices/lab_pin.sym} 820 2760 0 0 {name=l278 lab=vss}
C {sym/pfet.sym} 0 2880 0 0 {name=Nbpla1 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 2850 0 0 {name=l279 lab=vdd}
C {devices/lab_pin.sym} -20 2880 0 1 {name=l280 lab=bnd}
C {devices/lab_pin.sym} 20 2910 0 0 {name=l281 lab=bpla_1}
C {devices/lab_pin.sym} 20 2880 0 0 {name=l282 lab=vdd}
C {sym/pfet.sym} 160 2880 0 0 {name=Nbpla2 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 180 2850 0 0 {name=l283 lab=bpla_1}
C {devices/lab_pin.sym} 140 2880 0 1 {name=l284 lab=bnd}
C {devices/lab_pin.sym} 180 2910 0 0 {name=l285 lab=bnd}
C {devices/lab_pin.sym} 180 2880 0 0 {name=l286 lab=vdd}
C {sym/pfet.sym} 320 2880 0 0 {name=Nbplb1 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 340 2850 0 0 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 300 2880 0 1 {name=l288 lab=bnd}
C {devices/lab_pin.sym} 340 2910 0 0 {name=l289 lab=bplb_1}
C {devices/lab_pin.sym} 340 2880 0 0 {name=l290 lab=vdd}
C {sym/pfet.sym} 480 2880 0 0 {name=Nbplb2 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 500 2850 0 0 {name=l291 lab=bplb_1}
C {devices/lab_pin.sym} 460 2880 0 1 {name=l292 lab=bnd}
C {devices/lab_pin.sym} 500 2910 0 0 {name=l293 lab=dump}
C {devices/lab_pin.sym} 500 2880 0 0 {name=l294 lab=vdd}
C {sym/pfet.sym} 640 2880 0 0 {name=Nbpt1 model=pmos_lvt nfin=40}
C {devices/lab_pin.sym} 660 2850 0 0 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 620 2880 0 1 {name=l296 lab=icp}
C {devices/lab_pin.sym} 660 2910 0 0 {name=l297 lab=bpt_1}
C {devices/lab_pin.sym} 660 2880 0 0 {name=l298 lab=vdd}
C {sym/pfet.sym} 800 2880 0 0 {name=Nbpt2 model=pmos_lvt nfin=40}
C {devices/lab_pin.sym} 820 2850 0 0 {name=l299 lab=bpt_1}
C {devices/lab_pin.sym} 780 2880 0 1 {name=l300 lab=icp}
C {devices/lab_pin.sym} 820 2910 0 0 {name=l301 lab=bpt_2}
C {devices/lab_pin.sym} 820 2880 0 0 {name=l302 lab=vdd}
C {sym/pfet.sym} 0 3000 0 0 {name=Nbpt3 model=pmos_lvt nfin=40}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l303 lab=bpt_2}
C {devices/lab_pin.sym} -20 3000 0 1 {name=l304 lab=icp}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l305 lab=bpt_3}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l306 lab=vdd}
C {sym/pfet.sym} 160 3000 0 0 {name=Nbpt4 model=pmos_lvt nfin=40}
C {devices/lab_pin.sym} 180 2970 0 0 {name=l307 lab=bpt_3}
C {devices/lab_pin.sym} 140 3000 0 1 {name=l308 lab=icp}
C {devices/lab_pin.sym} 180 3030 0 0 {name=l309 lab=bps}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l310 lab=vdd}
C {sym/pfet.sym} 320 3000 0 0 {name=Nbpa model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 340 2970 0 0 {name=l311 lab=bpd}
C {devices/lab_pin.sym} 300 3000 0 1 {name=l312 lab=cp_out}
C {devices/lab_pin.sym} 340 3030 0 0 {name=l313 lab=bps}
C {devices/lab_pin.sym} 340 3000 0 0 {name=l314 lab=vdd}
C {sym/pfet.sym} 480 3000 0 0 {name=Nbpb model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 500 2970 0 0 {name=l315 lab=dump}
C {devices/lab_pin.sym} 460 3000 0 1 {name=l316 lab=dump}
C {devices/lab_pin.sym} 500 3030 0 0 {name=l317 lab=bps}
C {devices/lab_pin.sym} 500 3000 0 0 {name=l318 lab=vdd}
C {sym/nfet.sym} 640 3000 0 0 {name=Nbnla1 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 660 2970 0 0 {name=l319 lab=bpd}
C {devices/lab_pin.sym} 620 3000 0 1 {name=l320 lab=bpd}
C {devices/lab_pin.sym} 660 3030 0 0 {name=l321 lab=bnla_1}
C {devices/lab_pin.sym} 660 3000 0 0 {name=l322 lab=vss}
C {sym/nfet.sym} 800 3000 0 0 {name=Nbnla2 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 820 2970 0 0 {name=l323 lab=bnla_1}
C {devices/lab_pin.sym} 780 3000 0 1 {name=l324 lab=bpd}
C {devices/lab_pin.sym} 820 3030 0 0 {name=l325 lab=vss}
C {devices/lab_pin.sym} 820 3000 0 0 {name=l326 lab=vss}
C {sym/nfet.sym} 0 3120 0 0 {name=Nbnlb1 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 3090 0 0 {name=l327 lab=dump}
C {devices/lab_pin.sym} -20 3120 0 1 {name=l328 lab=bpd}
C {devices/lab_pin.sym} 20 3150 0 0 {name=l329 lab=bnlb_1}
C {devices/lab_pin.sym} 20 3120 0 0 {name=l330 lab=vss}
C {sym/nfet.sym} 160 3120 0 0 {name=Nbnlb2 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 180 3090 0 0 {name=l331 lab=bnlb_1}
C {devices/lab_pin.sym} 140 3120 0 1 {name=l332 lab=bpd}
C {devices/lab_pin.sym} 180 3150 0 0 {name=l333 lab=vss}
C {devices/lab_pin.sym} 180 3120 0 0 {name=l334 lab=vss}
C {devices/capa.sym} 320 3120 0 0 {name=Cdump value="\{100f*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 320 3090 0 0 {name=l335 lab=dump}
C {devices/lab_pin.sym} 320 3150 0 0 {name=l336 lab=vss}
T {switch drive, gated by cp_en: 2-fin gates, about 10 ps into an 8-fin switch} 0 3290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 3360 0 0 {name=Nenn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l337 lab=cp_enb}
C {devices/lab_pin.sym} -20 3360 0 1 {name=l338 lab=cp_en}
C {devices/lab_pin.sym} 20 3390 0 0 {name=l339 lab=vss}
C {devices/lab_pin.sym} 20 3360 0 0 {name=l340 lab=vss}
C {sym/pfet.sym} 160 3360 0 0 {name=Nenp model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 180 3330 0 0 {name=l341 lab=cp_enb}
C {devices/lab_pin.sym} 140 3360 0 1 {name=l342 lab=cp_en}
C {devices/lab_pin.sym} 180 3390 0 0 {name=l343 lab=vdd}
C {devices/lab_pin.sym} 180 3360 0 0 {name=l344 lab=vdd}
C {sym/nfet.sym} 320 3360 0 0 {name=Nguan1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 340 3330 0 0 {name=l345 lab=up_off}
C {devices/lab_pin.sym} 300 3360 0 1 {name=l346 lab=up}
C {devices/lab_pin.sym} 340 3390 0 0 {name=l347 lab=gua_x}
C {devices/lab_pin.sym} 340 3360 0 0 {name=l348 lab=vss}
C {sym/nfet.sym} 480 3360 0 0 {name=Nguan2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 3330 0 0 {name=l349 lab=gua_x}
C {devices/lab_pin.sym} 460 3360 0 1 {name=l350 lab=cp_en}
C {devices/lab_pin.sym} 500 3390 0 0 {name=l351 lab=vss}
C {devices/lab_pin.sym} 500 3360 0 0 {name=l352 lab=vss}
C {sym/pfet.sym} 640 3360 0 0 {name=Nguap1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 3330 0 0 {name=l353 lab=up_off}
C {devices/lab_pin.sym} 620 3360 0 1 {name=l354 lab=up}
C {devices/lab_pin.sym} 660 3390 0 0 {name=l355 lab=vdd}
C {devices/lab_pin.sym} 660 3360 0 0 {name=l356 lab=vdd}
C {sym/pfet.sym} 800 3360 0 0 {name=Nguap2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 3330 0 0 {name=l357 lab=up_off}
C {devices/lab_pin.sym} 780 3360 0 1 {name=l358 lab=cp_en}
C {devices/lab_pin.sym} 820 3390 0 0 {name=l359 lab=vdd}
C {devices/lab_pin.sym} 820 3360 0 0 {name=l360 lab=vdd}
C {sym/nfet.sym} 0 3480 0 0 {name=Ngubn1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 3450 0 0 {name=l361 lab=up_on}
C {devices/lab_pin.sym} -20 3480 0 1 {name=l362 lab=upb}
C {devices/lab_pin.sym} 20 3510 0 0 {name=l363 lab=vss}
C {devices/lab_pin.sym} 20 3480 0 0 {name=l364 lab=vss}
C {sym/nfet.sym} 160 3480 0 0 {name=Ngubn2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 180 3450 0 0 {name=l365 lab=up_on}
C {devices/lab_pin.sym} 140 3480 0 1 {name=l366 lab=cp_enb}
C {devices/lab_pin.sym} 180 3510 0 0 {name=l367 lab=vss}
C {devices/lab_pin.sym} 180 3480 0 0 {name=l368 lab=vss}
C {sym/pfet.sym} 320 3480 0 0 {name=Ngubp1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 340 3450 0 0 {name=l369 lab=up_on}
C {devices/lab_pin.sym} 300 3480 0 1 {name=l370 lab=upb}
C {devices/lab_pin.sym} 340 3510 0 0 {name=l371 lab=gub_x}
C {devices/lab_pin.sym} 340 3480 0 0 {name=l372 lab=vdd}
C {sym/pfet.sym} 480 3480 0 0 {name=Ngubp2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 3450 0 0 {name=l373 lab=gub_x}
C {devices/lab_pin.sym} 460 3480 0 1 {name=l374 lab=cp_enb}
C {devices/lab_pin.sym} 500 3510 0 0 {name=l375 lab=vdd}
C {devices/lab_pin.sym} 500 3480 0 0 {name=l376 lab=vdd}
C {sym/nfet.sym} 640 3480 0 0 {name=Ngdan1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 3450 0 0 {name=l377 lab=dn_on}
C {devices/lab_pin.sym} 620 3480 0 1 {name=l378 lab=dnb}
C {devices/lab_pin.sym} 660 3510 0 0 {name=l379 lab=vss}
C {devices/lab_pin.sym} 660 3480 0 0 {name=l380 lab=vss}
C {sym/nfet.sym} 800 3480 0 0 {name=Ngdan2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 3450 0 0 {name=l381 lab=dn_on}
C {devices/lab_pin.sym} 780 3480 0 1 {name=l382 lab=cp_enb}
C {devices/lab_pin.sym} 820 3510 0 0 {name=l383 lab=vss}
C {devices/lab_pin.sym} 820 3480 0 0 {name=l384 lab=vss}
C {sym/pfet.sym} 0 3600 0 0 {name=Ngdap1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l385 lab=dn_on}
C {devices/lab_pin.sym} -20 3600 0 1 {name=l386 lab=dnb}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l387 lab=gda_x}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l388 lab=vdd}
C {sym/pfet.sym} 160 3600 0 0 {name=Ngdap2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 180 3570 0 0 {name=l389 lab=gda_x}
C {devices/lab_pin.sym} 140 3600 0 1 {name=l390 lab=cp_enb}
C {devices/lab_pin.sym} 180 3630 0 0 {name=l391 lab=vdd}
C {devices/lab_pin.sym} 180 3600 0 0 {name=l392 lab=vdd}
C {sym/nfet.sym} 320 3600 0 0 {name=Ngdbn1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 340 3570 0 0 {name=l393 lab=dn_off}
C {devices/lab_pin.sym} 300 3600 0 1 {name=l394 lab=dn}
C {devices/lab_pin.sym} 340 3630 0 0 {name=l395 lab=gdb_x}
C {devices/lab_pin.sym} 340 3600 0 0 {name=l396 lab=vss}
C {sym/nfet.sym} 480 3600 0 0 {name=Ngdbn2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 3570 0 0 {name=l397 lab=gdb_x}
C {devices/lab_pin.sym} 460 3600 0 1 {name=l398 lab=cp_en}
C {devices/lab_pin.sym} 500 3630 0 0 {name=l399 lab=vss}
C {devices/lab_pin.sym} 500 3600 0 0 {name=l400 lab=vss}
C {sym/pfet.sym} 640 3600 0 0 {name=Ngdbp1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 3570 0 0 {name=l401 lab=dn_off}
C {devices/lab_pin.sym} 620 3600 0 1 {name=l402 lab=dn}
C {devices/lab_pin.sym} 660 3630 0 0 {name=l403 lab=vdd}
C {devices/lab_pin.sym} 660 3600 0 0 {name=l404 lab=vdd}
C {sym/pfet.sym} 800 3600 0 0 {name=Ngdbp2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 3570 0 0 {name=l405 lab=dn_off}
C {devices/lab_pin.sym} 780 3600 0 1 {name=l406 lab=cp_en}
C {devices/lab_pin.sym} 820 3630 0 0 {name=l407 lab=vdd}
C {devices/lab_pin.sym} 820 3600 0 0 {name=l408 lab=vdd}
T {cross-coupled gates: one switch of each pair is always on} 0 3770 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 3840 0 0 {name=Nguon1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 3810 0 0 {name=l409 lab=upo_n}
C {devices/lab_pin.sym} -20 3840 0 1 {name=l410 lab=up_on}
C {devices/lab_pin.sym} 20 3870 0 0 {name=l411 lab=vss}
C {devices/lab_pin.sym} 20 3840 0 0 {name=l412 lab=vss}
C {sym/nfet.sym} 160 3840 0 0 {name=Nguon2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 180 3810 0 0 {name=l413 lab=upo_n}
C {devices/lab_pin.sym} 140 3840 0 1 {name=l414 lab=upd_n}
C {devices/lab_pin.sym} 180 3870 0 0 {name=l415 lab=vss}
C {devices/lab_pin.sym} 180 3840 0 0 {name=l416 lab=vss}
C {sym/pfet.sym} 320 3840 0 0 {name=Nguop1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 340 3810 0 0 {name=l417 lab=upo_n}
C {devices/lab_pin.sym} 300 3840 0 1 {name=l418 lab=up_on}
C {devices/lab_pin.sym} 340 3870 0 0 {name=l419 lab=guo_x}
C {devices/lab_pin.sym} 340 3840 0 0 {name=l420 lab=vdd}
C {sym/pfet.sym} 480 3840 0 0 {name=Nguop2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 3810 0 0 {name=l421 lab=guo_x}
C {devices/lab_pin.sym} 460 3840 0 1 {name=l422 lab=upd_n}
C {devices/lab_pin.sym} 500 3870 0 0 {name=l423 lab=vdd}
C {devices/lab_pin.sym} 500 3840 0 0 {name=l424 lab=vdd}
C {sym/nfet.sym} 640 3840 0 0 {name=Ngudn1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 3810 0 0 {name=l425 lab=upd_n}
C {devices/lab_pin.sym} 620 3840 0 1 {name=l426 lab=up_off}
C {devices/lab_pin.sym} 660 3870 0 0 {name=l427 lab=vss}
C {devices/lab_pin.sym} 660 3840 0 0 {name=l428 lab=vss}
C {sym/nfet.sym} 800 3840 0 0 {name=Ngudn2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 3810 0 0 {name=l429 lab=upd_n}
C {devices/lab_pin.sym} 780 3840 0 1 {name=l430 lab=upo_n}
C {devices/lab_pin.sym} 820 3870 0 0 {name=l431 lab=vss}
C {devices/lab_pin.sym} 820 3840 0 0 {name=l432 lab=vss}
C {sym/pfet.sym} 0 3960 0 0 {name=Ngudp1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 3930 0 0 {name=l433 lab=upd_n}
C {devices/lab_pin.sym} -20 3960 0 1 {name=l434 lab=up_off}
C {devices/lab_pin.sym} 20 3990 0 0 {name=l435 lab=gud_x}
C {devices/lab_pin.sym} 20 3960 0 0 {name=l436 lab=vdd}
C {sym/pfet.sym} 160 3960 0 0 {name=Ngudp2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 180 3930 0 0 {name=l437 lab=gud_x}
C {devices/lab_pin.sym} 140 3960 0 1 {name=l438 lab=upo_n}
C {devices/lab_pin.sym} 180 3990 0 0 {name=l439 lab=vdd}
C {devices/lab_pin.sym} 180 3960 0 0 {name=l440 lab=vdd}
C {sym/nfet.sym} 320 3960 0 0 {name=Ngdon1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 340 3930 0 0 {name=l441 lab=dno}
C {devices/lab_pin.sym} 300 3960 0 1 {name=l442 lab=dn_off}
C {devices/lab_pin.sym} 340 3990 0 0 {name=l443 lab=gdo_x}
C {devices/lab_pin.sym} 340 3960 0 0 {name=l444 lab=vss}
C {sym/nfet.sym} 480 3960 0 0 {name=Ngdon2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 3930 0 0 {name=l445 lab=gdo_x}
C {devices/lab_pin.sym} 460 3960 0 1 {name=l446 lab=dnd}
C {devices/lab_pin.sym} 500 3990 0 0 {name=l447 lab=vss}
C {devices/lab_pin.sym} 500 3960 0 0 {name=l448 lab=vss}
C {sym/pfet.sym} 640 3960 0 0 {name=Ngdop1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 3930 0 0 {name=l449 lab=dno}
C {devices/lab_pin.sym} 620 3960 0 1 {name=l450 lab=dn_off}
C {devices/lab_pin.sym} 660 3990 0 0 {name=l451 lab=vdd}
C {devices/lab_pin.sym} 660 3960 0 0 {name=l452 lab=vdd}
C {sym/pfet.sym} 800 3960 0 0 {name=Ngdop2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 3930 0 0 {name=l453 lab=dno}
C {devices/lab_pin.sym} 780 3960 0 1 {name=l454 lab=dnd}
C {devices/lab_pin.sym} 820 3990 0 0 {name=l455 lab=vdd}
C {devices/lab_pin.sym} 820 3960 0 0 {name=l456 lab=vdd}
C {sym/nfet.sym} 0 4080 0 0 {name=Ngddn1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 4050 0 0 {name=l457 lab=dnd}
C {devices/lab_pin.sym} -20 4080 0 1 {name=l458 lab=dn_on}
C {devices/lab_pin.sym} 20 4110 0 0 {name=l459 lab=gdd_x}
C {devices/lab_pin.sym} 20 4080 0 0 {name=l460 lab=vss}
C {sym/nfet.sym} 160 4080 0 0 {name=Ngddn2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 180 4050 0 0 {name=l461 lab=gdd_x}
C {devices/lab_pin.sym} 140 4080 0 1 {name=l462 lab=dno}
C {devices/lab_pin.sym} 180 4110 0 0 {name=l463 lab=vss}
C {devices/lab_pin.sym} 180 4080 0 0 {name=l464 lab=vss}
C {sym/pfet.sym} 320 4080 0 0 {name=Ngddp1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 340 4050 0 0 {name=l465 lab=dnd}
C {devices/lab_pin.sym} 300 4080 0 1 {name=l466 lab=dn_on}
C {devices/lab_pin.sym} 340 4110 0 0 {name=l467 lab=vdd}
C {devices/lab_pin.sym} 340 4080 0 0 {name=l468 lab=vdd}
C {sym/pfet.sym} 480 4080 0 0 {name=Ngddp2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 4050 0 0 {name=l469 lab=dnd}
C {devices/lab_pin.sym} 460 4080 0 1 {name=l470 lab=dno}
C {devices/lab_pin.sym} 500 4110 0 0 {name=l471 lab=vdd}
C {devices/lab_pin.sym} 500 4080 0 0 {name=l472 lab=vdd}
