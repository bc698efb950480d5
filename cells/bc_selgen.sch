v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=tc}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=p0}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=p1}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=p2}
C {devices/ipin.sym} -400 180 0 0 {name=p7 lab=p3}
C {devices/ipin.sym} -400 210 0 0 {name=p8 lab=n0}
C {devices/ipin.sym} -400 240 0 0 {name=p9 lab=n1}
C {devices/ipin.sym} -400 270 0 0 {name=p10 lab=n2}
C {devices/ipin.sym} -400 300 0 0 {name=p11 lab=n3}
C {devices/ipin.sym} -400 330 0 0 {name=p12 lab=nat}
C {devices/ipin.sym} -400 360 0 0 {name=p13 lab=refp}
C {devices/ipin.sym} -400 390 0 0 {name=p14 lab=inj_en}
C {devices/ipin.sym} -400 420 0 0 {name=p15 lab=hold}
C {devices/opin.sym} -400 450 0 0 {name=p16 lab=sel}
C {devices/opin.sym} -400 480 0 0 {name=p17 lab=fbg}
T {q0: tc on rising p2, inverted at D so that QN gives q0} 0 -80 0 0 0.15 0.15 {}
C {sym/INVxp67_ASAP7_75t_L.sym} 0 0 0 0 {name=Xtc_inv}
C {devices/lab_pin.sym} 0 60 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=tc_b}
C {sym/DFFHQNx1_ASAP7_75t_L.sym} 200 0 0 0 {name=Xq0}
C {devices/lab_pin.sym} 200 80 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 0 0 0 {name=l7 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 140 20 0 0 {name=l8 sig_type=std_logic lab=tc_b}
C {devices/lab_pin.sym} 260 0 0 1 {name=l9 sig_type=std_logic lab=q0}
C {sym/INVxp67_ASAP7_75t_L.sym} 400 0 0 0 {name=Xq0_inv}
C {devices/lab_pin.sym} 400 60 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -40 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 460 0 0 1 {name=l13 sig_type=std_logic lab=q0_b}
T {q1: a latch open while n0 is high passes q0 at the rising n0, and a late q0 too} 0 160 0 0 0.15 0.15 {}
C {sym/DHLx1_ASAP7_75t_L.sym} 200 240 0 0 {name=Xq1}
C {devices/lab_pin.sym} 200 300 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 200 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 240 0 0 {name=l16 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 140 260 0 0 {name=l17 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 260 240 0 1 {name=l18 sig_type=std_logic lab=q1}
T {held: hold sampled on rising refp, so sel stays forced through the launch edge} 0 400 0 0 0.15 0.15 {}
C {sym/DFFHQNx1_ASAP7_75t_L.sym} 200 480 0 0 {name=Xheld}
C {devices/lab_pin.sym} 200 560 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 440 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 480 0 0 {name=l21 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 140 500 0 0 {name=l22 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 260 480 0 1 {name=l23 sig_type=std_logic lab=held_b}
C {sym/INVxp67_ASAP7_75t_L.sym} 400 480 0 0 {name=Xheld_inv}
C {devices/lab_pin.sym} 400 540 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 440 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 480 0 0 {name=l26 sig_type=std_logic lab=held_b}
C {devices/lab_pin.sym} 460 480 0 1 {name=l27 sig_type=std_logic lab=held}
T {tail: set while held, cleared by the first rising n0 after the launch, so sel falls with the rising p2} 0 640 0 0 0.15 0.15 {}
C {sym/DFFASRHQNx1_ASAP7_75t_L.sym} 200 720 0 0 {name=Xtail}
C {devices/lab_pin.sym} 200 840 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 680 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 720 0 0 {name=l30 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 140 740 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 760 0 0 {name=l32 sig_type=std_logic lab=held_b}
C {devices/lab_pin.sym} 140 780 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 720 0 1 {name=l34 sig_type=std_logic lab=tail}
T {armed: sel may rise only while refp is low, and holds itself once high} 700 -80 0 0 0.15 0.15 {}
C {sym/INVxp33_ASAP7_75t_L.sym} 700 0 0 0 {name=Xsel_inv}
C {devices/lab_pin.sym} 700 60 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 0 0 0 {name=l37 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 760 0 0 1 {name=l38 sig_type=std_logic lab=sel_b}
C {sym/NAND2xp33_ASAP7_75t_L.sym} 900 0 0 0 {name=Xarmed}
C {devices/lab_pin.sym} 900 60 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -40 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 0 0 0 {name=l41 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 840 20 0 0 {name=l42 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 960 0 0 1 {name=l43 sig_type=std_logic lab=armed}
C {sym/AND2x2_ASAP7_75t_L.sym} 1100 0 0 0 {name=Xinject}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -40 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l46 sig_type=std_logic lab=inj_en}
C {devices/lab_pin.sym} 1040 20 0 0 {name=l47 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l48 sig_type=std_logic lab=inject}
T {xp5: open1_b drives 12 fins and must settle within 3T/8 of the rising p2} 700 160 0 0 0.15 0.15 {}
C {sym/NAND2xp5_ASAP7_75t_L.sym} 900 240 0 0 {name=Xopen1}
C {devices/lab_pin.sym} 900 300 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 200 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 240 0 0 {name=l51 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 840 260 0 0 {name=l52 sig_type=std_logic lab=inject}
C {devices/lab_pin.sym} 960 240 0 1 {name=l53 sig_type=std_logic lab=open1_b}
C {sym/A2O1A1Ixp33_ASAP7_75t_L.sym} 900 480 0 0 {name=Xopen3}
C {devices/lab_pin.sym} 900 580 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 440 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 480 0 0 {name=l56 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 840 500 0 0 {name=l57 sig_type=std_logic lab=inj_en}
C {devices/lab_pin.sym} 840 520 0 0 {name=l58 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 840 540 0 0 {name=l59 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 960 480 0 1 {name=l60 sig_type=std_logic lab=open3_b}
C {sym/OAI21x1_ASAP7_75t_L.sym} 900 720 0 0 {name=Xforce}
C {devices/lab_pin.sym} 900 800 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 680 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 720 0 0 {name=l63 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 840 740 0 0 {name=l64 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 840 760 0 0 {name=l65 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 960 720 0 1 {name=l66 sig_type=std_logic lab=force_b}
T {select driver: one stage from the falling n1, so the window opens about one gate after 3T/8} 1400 -120 0 0 0.15 0.15 {}
T {8 fins in each pull-up stack: 10 ps edge into the 16 fins of the mux's select inverter} 1400 -100 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1400 0 0 0 {name=NPopen1 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l67 sig_type=std_logic lab=open1_mid}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l68 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1400 100 0 0 {name=NPen1 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l71 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l72 sig_type=std_logic lab=open1_b}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l73 sig_type=std_logic lab=open1_mid}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1600 0 0 0 {name=NPopen3 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l75 sig_type=std_logic lab=open3_mid}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l76 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1600 100 0 0 {name=NPen3 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l79 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l80 sig_type=std_logic lab=open3_b}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l81 sig_type=std_logic lab=open3_mid}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {3 fins: forced sel follows a falling refp, not timing critical} 1800 -40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1800 100 0 0 {name=NPforce model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l83 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l84 sig_type=std_logic lab=force_b}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {pull-down 4 + 4 fins, then 8 and 8: the closing edge follows the rising p2 closely, the mux needs its ring branch back before n3 rises} 1400 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1400 300 0 0 {name=NNclose1 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l87 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l88 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l89 sig_type=std_logic lab=close_mid}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1600 300 0 0 {name=NNdis1 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l91 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l92 sig_type=std_logic lab=open1_b}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l93 sig_type=std_logic lab=close_mid}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1400 400 0 0 {name=NNclose3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l95 sig_type=std_logic lab=close_mid}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l96 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l97 sig_type=std_logic lab=close_low}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1600 400 0 0 {name=NNdis3 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l99 sig_type=std_logic lab=close_mid}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l100 sig_type=std_logic lab=open3_b}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l101 sig_type=std_logic lab=close_low}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1400 500 0 0 {name=NNforce model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l103 sig_type=std_logic lab=close_low}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l104 sig_type=std_logic lab=force_b}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l106 sig_type=std_logic lab=vss}
T {fbg window from the same phases, not gated by inj_en} 700 960 0 0 0.15 0.15 {}
C {sym/NOR2xp33_ASAP7_75t_L.sym} 700 1040 0 0 {name=Xlate}
C {devices/lab_pin.sym} 700 1120 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 1040 0 0 {name=l109 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 640 1060 0 0 {name=l110 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 760 1040 0 1 {name=l111 sig_type=std_logic lab=late_b}
C {sym/OAI22xp33_ASAP7_75t_L.sym} 900 1040 0 0 {name=Xwindow}
C {devices/lab_pin.sym} 900 1140 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 1000 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 1040 0 0 {name=l114 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 840 1060 0 0 {name=l115 sig_type=std_logic lab=q0_b}
C {devices/lab_pin.sym} 840 1080 0 0 {name=l116 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 840 1100 0 0 {name=l117 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 960 1040 0 1 {name=l118 sig_type=std_logic lab=window}
T {window latched by nat: a natural edge inside the window passes whole, one outside never} 700 1200 0 0 0.15 0.15 {}
C {sym/DLLx1_ASAP7_75t_L.sym} 1100 1040 0 0 {name=Xgate}
C {devices/lab_pin.sym} 1100 1100 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 1040 0 0 {name=l121 sig_type=std_logic lab=nat}
C {devices/lab_pin.sym} 1040 1060 0 0 {name=l122 sig_type=std_logic lab=window}
C {devices/lab_pin.sym} 1160 1040 0 1 {name=l123 sig_type=std_logic lab=gate}
T {x2: drives the clock of a kit flop in the PFD} 1300 1200 0 0 0.15 0.15 {}
C {sym/AND2x2_ASAP7_75t_L.sym} 1300 1040 0 0 {name=Xfbg}
C {devices/lab_pin.sym} 1300 1100 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 1000 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l126 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1240 1060 0 0 {name=l127 sig_type=std_logic lab=nat}
C {devices/lab_pin.sym} 1360 1040 0 1 {name=l128 sig_type=std_logic lab=fbg}
T {dummy inverters: every phase carries about 20 fins of gate here, so the eight phases keep one delay} 0 1400 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 1500 0 0 {name=NPdummy_p0 model=pmos_lvt nfin=10}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l129 sig_type=std_logic lab=dummy_p0}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l130 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 0 1600 0 0 {name=NNdummy_p0 model=nmos_lvt nfin=10}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l133 sig_type=std_logic lab=dummy_p0}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l134 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 150 1500 0 0 {name=NPdummy_p1 model=pmos_lvt nfin=10}
C {devices/lab_pin.sym} 170 1470 0 1 {name=l137 sig_type=std_logic lab=dummy_p1}
C {devices/lab_pin.sym} 130 1500 0 0 {name=l138 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 170 1530 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 1500 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 150 1600 0 0 {name=NNdummy_p1 model=nmos_lvt nfin=10}
C {devices/lab_pin.sym} 170 1570 0 1 {name=l141 sig_type=std_logic lab=dummy_p1}
C {devices/lab_pin.sym} 130 1600 0 0 {name=l142 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 170 1630 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 1600 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 300 1500 0 0 {name=NPdummy_p3 model=pmos_lvt nfin=10}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l145 sig_type=std_logic lab=dummy_p3}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l146 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 300 1600 0 0 {name=NNdummy_p3 model=nmos_lvt nfin=10}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l149 sig_type=std_logic lab=dummy_p3}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l150 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 450 1500 0 0 {name=NPdummy_n2 model=pmos_lvt nfin=10}
C {devices/lab_pin.sym} 470 1470 0 1 {name=l153 sig_type=std_logic lab=dummy_n2}
C {devices/lab_pin.sym} 430 1500 0 0 {name=l154 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 470 1530 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 1500 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 450 1600 0 0 {name=NNdummy_n2 model=nmos_lvt nfin=10}
C {devices/lab_pin.sym} 470 1570 0 1 {name=l157 sig_type=std_logic lab=dummy_n2}
C {devices/lab_pin.sym} 430 1600 0 0 {name=l158 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 470 1630 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 1600 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 1500 0 0 {name=NPdummy_p2 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l161 sig_type=std_logic lab=dummy_p2}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l162 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 600 1600 0 0 {name=NNdummy_p2 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l165 sig_type=std_logic lab=dummy_p2}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l166 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 750 1500 0 0 {name=NPdummy_n0 model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 770 1470 0 1 {name=l169 sig_type=std_logic lab=dummy_n0}
C {devices/lab_pin.sym} 730 1500 0 0 {name=l170 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 770 1530 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 1500 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 750 1600 0 0 {name=NNdummy_n0 model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 770 1570 0 1 {name=l173 sig_type=std_logic lab=dummy_n0}
C {devices/lab_pin.sym} 730 1600 0 0 {name=l174 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 770 1630 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 1600 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 900 1500 0 0 {name=NPdummy_n1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l177 sig_type=std_logic lab=dummy_n1}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l178 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 900 1600 0 0 {name=NNdummy_n1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l181 sig_type=std_logic lab=dummy_n1}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l182 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l184 sig_type=std_logic lab=vss}
