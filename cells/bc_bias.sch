v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=icp}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=ibias}
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=vmid}
T {beta multiplier: 4 x 8 and 4 x 32 fins in series (ratio 4), 5 uA set by 11.5 kOhm} 0 -70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 0 0 0 {name=Nna1 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=na}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=na}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=na_1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sym/nfet.sym} 160 0 0 0 {name=Nna2 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l5 lab=na_1}
C {devices/lab_pin.sym} 140 0 0 1 {name=l6 lab=na}
C {devices/lab_pin.sym} 180 30 0 0 {name=l7 lab=na_2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=vss}
C {sym/nfet.sym} 320 0 0 0 {name=Nna3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l9 lab=na_2}
C {devices/lab_pin.sym} 300 0 0 1 {name=l10 lab=na}
C {devices/lab_pin.sym} 340 30 0 0 {name=l11 lab=na_3}
C {devices/lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
C {sym/nfet.sym} 480 0 0 0 {name=Nna4 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l13 lab=na_3}
C {devices/lab_pin.sym} 460 0 0 1 {name=l14 lab=na}
C {devices/lab_pin.sym} 500 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
C {sym/nfet.sym} 640 0 0 0 {name=Nnb1 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l17 lab=nb}
C {devices/lab_pin.sym} 620 0 0 1 {name=l18 lab=na}
C {devices/lab_pin.sym} 660 30 0 0 {name=l19 lab=nb_1}
C {devices/lab_pin.sym} 660 0 0 0 {name=l20 lab=vss}
C {sym/nfet.sym} 800 0 0 0 {name=Nnb2 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l21 lab=nb_1}
C {devices/lab_pin.sym} 780 0 0 1 {name=l22 lab=na}
C {devices/lab_pin.sym} 820 30 0 0 {name=l23 lab=nb_2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l24 lab=vss}
C {sym/nfet.sym} 0 120 0 0 {name=Nnb3 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 20 90 0 0 {name=l25 lab=nb_2}
C {devices/lab_pin.sym} -20 120 0 1 {name=l26 lab=na}
C {devices/lab_pin.sym} 20 150 0 0 {name=l27 lab=nb_3}
C {devices/lab_pin.sym} 20 120 0 0 {name=l28 lab=vss}
C {sym/nfet.sym} 160 120 0 0 {name=Nnb4 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 180 90 0 0 {name=l29 lab=nb_3}
C {devices/lab_pin.sym} 140 120 0 1 {name=l30 lab=na}
C {devices/lab_pin.sym} 180 150 0 0 {name=l31 lab=nr}
C {devices/lab_pin.sym} 180 120 0 0 {name=l32 lab=vss}
C {devices/res.sym} 320 120 0 0 {name=Rbias value="\{11.5k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 320 90 0 0 {name=l33 lab=nr}
C {devices/lab_pin.sym} 320 150 0 0 {name=l34 lab=vss}
T {p mirror: 4 x 8 fins in series} 0 290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 360 0 0 {name=Npa1 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} -20 360 0 1 {name=l36 lab=nb}
C {devices/lab_pin.sym} 20 390 0 0 {name=l37 lab=pa_1}
C {devices/lab_pin.sym} 20 360 0 0 {name=l38 lab=vdd}
C {sym/pfet.sym} 160 360 0 0 {name=Npa2 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 180 330 0 0 {name=l39 lab=pa_1}
C {devices/lab_pin.sym} 140 360 0 1 {name=l40 lab=nb}
C {devices/lab_pin.sym} 180 390 0 0 {name=l41 lab=pa_2}
C {devices/lab_pin.sym} 180 360 0 0 {name=l42 lab=vdd}
C {sym/pfet.sym} 320 360 0 0 {name=Npa3 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 340 330 0 0 {name=l43 lab=pa_2}
C {devices/lab_pin.sym} 300 360 0 1 {name=l44 lab=nb}
C {devices/lab_pin.sym} 340 390 0 0 {name=l45 lab=pa_3}
C {devices/lab_pin.sym} 340 360 0 0 {name=l46 lab=vdd}
C {sym/pfet.sym} 480 360 0 0 {name=Npa4 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 500 330 0 0 {name=l47 lab=pa_3}
C {devices/lab_pin.sym} 460 360 0 1 {name=l48 lab=nb}
C {devices/lab_pin.sym} 500 390 0 0 {name=l49 lab=na}
C {devices/lab_pin.sym} 500 360 0 0 {name=l50 lab=vdd}
C {sym/pfet.sym} 640 360 0 0 {name=Npb1 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 660 330 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 620 360 0 1 {name=l52 lab=nb}
C {devices/lab_pin.sym} 660 390 0 0 {name=l53 lab=pb_1}
C {devices/lab_pin.sym} 660 360 0 0 {name=l54 lab=vdd}
C {sym/pfet.sym} 800 360 0 0 {name=Npb2 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 820 330 0 0 {name=l55 lab=pb_1}
C {devices/lab_pin.sym} 780 360 0 1 {name=l56 lab=nb}
C {devices/lab_pin.sym} 820 390 0 0 {name=l57 lab=pb_2}
C {devices/lab_pin.sym} 820 360 0 0 {name=l58 lab=vdd}
C {sym/pfet.sym} 0 480 0 0 {name=Npb3 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 450 0 0 {name=l59 lab=pb_2}
C {devices/lab_pin.sym} -20 480 0 1 {name=l60 lab=nb}
C {devices/lab_pin.sym} 20 510 0 0 {name=l61 lab=pb_3}
C {devices/lab_pin.sym} 20 480 0 0 {name=l62 lab=vdd}
C {sym/pfet.sym} 160 480 0 0 {name=Npb4 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 180 450 0 0 {name=l63 lab=pb_3}
C {devices/lab_pin.sym} 140 480 0 1 {name=l64 lab=nb}
C {devices/lab_pin.sym} 180 510 0 0 {name=l65 lab=nb}
C {devices/lab_pin.sym} 180 480 0 0 {name=l66 lab=vdd}
T {start-up: 8 single fins in series hold start high until the core runs and pulls it low} 0 650 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 720 0 0 {name=Nstu1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 690 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} -20 720 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 20 750 0 0 {name=l69 lab=stu_1}
C {devices/lab_pin.sym} 20 720 0 0 {name=l70 lab=vdd}
C {sym/pfet.sym} 160 720 0 0 {name=Nstu2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 180 690 0 0 {name=l71 lab=stu_1}
C {devices/lab_pin.sym} 140 720 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 180 750 0 0 {name=l73 lab=stu_2}
C {devices/lab_pin.sym} 180 720 0 0 {name=l74 lab=vdd}
C {sym/pfet.sym} 320 720 0 0 {name=Nstu3 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 340 690 0 0 {name=l75 lab=stu_2}
C {devices/lab_pin.sym} 300 720 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 340 750 0 0 {name=l77 lab=stu_3}
C {devices/lab_pin.sym} 340 720 0 0 {name=l78 lab=vdd}
C {sym/pfet.sym} 480 720 0 0 {name=Nstu4 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 500 690 0 0 {name=l79 lab=stu_3}
C {devices/lab_pin.sym} 460 720 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 500 750 0 0 {name=l81 lab=stu_4}
C {devices/lab_pin.sym} 500 720 0 0 {name=l82 lab=vdd}
C {sym/pfet.sym} 640 720 0 0 {name=Nstu5 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 660 690 0 0 {name=l83 lab=stu_4}
C {devices/lab_pin.sym} 620 720 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 660 750 0 0 {name=l85 lab=stu_5}
C {devices/lab_pin.sym} 660 720 0 0 {name=l86 lab=vdd}
C {sym/pfet.sym} 800 720 0 0 {name=Nstu6 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 690 0 0 {name=l87 lab=stu_5}
C {devices/lab_pin.sym} 780 720 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 820 750 0 0 {name=l89 lab=stu_6}
C {devices/lab_pin.sym} 820 720 0 0 {name=l90 lab=vdd}
C {sym/pfet.sym} 0 840 0 0 {name=Nstu7 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 810 0 0 {name=l91 lab=stu_6}
C {devices/lab_pin.sym} -20 840 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 20 870 0 0 {name=l93 lab=stu_7}
C {devices/lab_pin.sym} 20 840 0 0 {name=l94 lab=vdd}
C {sym/pfet.sym} 160 840 0 0 {name=Nstu8 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 180 810 0 0 {name=l95 lab=stu_7}
C {devices/lab_pin.sym} 140 840 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 180 870 0 0 {name=l97 lab=start}
C {devices/lab_pin.sym} 180 840 0 0 {name=l98 lab=vdd}
C {sym/nfet.sym} 320 840 0 0 {name=Nstd1 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 340 810 0 0 {name=l99 lab=start}
C {devices/lab_pin.sym} 300 840 0 1 {name=l100 lab=na}
C {devices/lab_pin.sym} 340 870 0 0 {name=l101 lab=std_1}
C {devices/lab_pin.sym} 340 840 0 0 {name=l102 lab=vss}
C {sym/nfet.sym} 480 840 0 0 {name=Nstd2 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 500 810 0 0 {name=l103 lab=std_1}
C {devices/lab_pin.sym} 460 840 0 1 {name=l104 lab=na}
C {devices/lab_pin.sym} 500 870 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 500 840 0 0 {name=l106 lab=vss}
C {sym/nfet.sym} 640 840 0 0 {name=Nstinj model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 810 0 0 {name=l107 lab=nb}
C {devices/lab_pin.sym} 620 840 0 1 {name=l108 lab=start}
C {devices/lab_pin.sym} 660 870 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 660 840 0 0 {name=l110 lab=vss}
T {outputs: 4 x 32 fins sink 20 uA at icp, 4 x 16 fins 10 uA at ibias} 0 1010 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1080 0 0 {name=Noicp1 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l111 lab=icp}
C {devices/lab_pin.sym} -20 1080 0 1 {name=l112 lab=na}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l113 lab=oicp_1}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l114 lab=vss}
C {sym/nfet.sym} 160 1080 0 0 {name=Noicp2 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 180 1050 0 0 {name=l115 lab=oicp_1}
C {devices/lab_pin.sym} 140 1080 0 1 {name=l116 lab=na}
C {devices/lab_pin.sym} 180 1110 0 0 {name=l117 lab=oicp_2}
C {devices/lab_pin.sym} 180 1080 0 0 {name=l118 lab=vss}
C {sym/nfet.sym} 320 1080 0 0 {name=Noicp3 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 340 1050 0 0 {name=l119 lab=oicp_2}
C {devices/lab_pin.sym} 300 1080 0 1 {name=l120 lab=na}
C {devices/lab_pin.sym} 340 1110 0 0 {name=l121 lab=oicp_3}
C {devices/lab_pin.sym} 340 1080 0 0 {name=l122 lab=vss}
C {sym/nfet.sym} 480 1080 0 0 {name=Noicp4 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 500 1050 0 0 {name=l123 lab=oicp_3}
C {devices/lab_pin.sym} 460 1080 0 1 {name=l124 lab=na}
C {devices/lab_pin.sym} 500 1110 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 500 1080 0 0 {name=l126 lab=vss}
C {sym/nfet.sym} 640 1080 0 0 {name=Noib1 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 660 1050 0 0 {name=l127 lab=ibias}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l128 lab=na}
C {devices/lab_pin.sym} 660 1110 0 0 {name=l129 lab=oib_1}
C {devices/lab_pin.sym} 660 1080 0 0 {name=l130 lab=vss}
C {sym/nfet.sym} 800 1080 0 0 {name=Noib2 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 820 1050 0 0 {name=l131 lab=oib_1}
C {devices/lab_pin.sym} 780 1080 0 1 {name=l132 lab=na}
C {devices/lab_pin.sym} 820 1110 0 0 {name=l133 lab=oib_2}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l134 lab=vss}
C {sym/nfet.sym} 0 1200 0 0 {name=Noib3 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l135 lab=oib_2}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l136 lab=na}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l137 lab=oib_3}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l138 lab=vss}
C {sym/nfet.sym} 160 1200 0 0 {name=Noib4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 180 1170 0 0 {name=l139 lab=oib_3}
C {devices/lab_pin.sym} 140 1200 0 1 {name=l140 lab=na}
C {devices/lab_pin.sym} 180 1230 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l142 lab=vss}
T {vmid: 2 x 50 kOhm (7 uA), 20 pF limits the preset droop to about 10 mV} 0 1370 0 0 0.2 0.2 {}
C {devices/res.sym} 0 1440 0 0 {name=Rmidh value="\{50k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l144 lab=vmid}
C {devices/res.sym} 160 1440 0 0 {name=Rmidl value="\{50k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 160 1410 0 0 {name=l145 lab=vmid}
C {devices/lab_pin.sym} 160 1470 0 0 {name=l146 lab=vss}
C {devices/capa.sym} 320 1440 0 0 {name=Cmid value="\{20p*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 320 1410 0 0 {name=l147 lab=vmid}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l148 lab=vss}
