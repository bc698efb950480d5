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
T {q0: tc taken on the rising p2, so q0 spans the injected edge from 3T/4 before it to T/4 after} 0 -70 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 0 0 0 {name=NNq0_mtg model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=q0_m}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=n2}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tc}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sym/pfet.sym} 200 0 0 0 {name=NPq0_mtg model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=q0_m}
C {devices/lab_pin.sym} 180 0 0 1 {name=l6 lab=p2}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=tc}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sym/pfet.sym} 400 0 0 0 {name=NPq0_minv model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=q0_m_b}
C {devices/lab_pin.sym} 380 0 0 1 {name=l10 lab=q0_m}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sym/nfet.sym} 600 0 0 0 {name=NNq0_minv model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=q0_m_b}
C {devices/lab_pin.sym} 580 0 0 1 {name=l14 lab=q0_m}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sym/pfet.sym} 800 0 0 0 {name=NPq0_mkeepa model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=q0_mkeep_pm}
C {devices/lab_pin.sym} 780 0 0 1 {name=l18 lab=q0_m_b}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sym/pfet.sym} 1000 0 0 0 {name=NPq0_mkeepb model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=q0_m}
C {devices/lab_pin.sym} 980 0 0 1 {name=l22 lab=n2}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=q0_mkeep_pm}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sym/nfet.sym} 1200 0 0 0 {name=NNq0_mkeepb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=q0_m}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l26 lab=p2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=q0_mkeep_nm}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sym/nfet.sym} 1400 0 0 0 {name=NNq0_mkeepa model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=q0_mkeep_nm}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l30 lab=q0_m_b}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {sym/nfet.sym} 0 110 0 0 {name=NNq0_stg model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 80 0 0 {name=l33 lab=q0_s}
C {devices/lab_pin.sym} -20 110 0 1 {name=l34 lab=p2}
C {devices/lab_pin.sym} 20 140 0 0 {name=l35 lab=q0_m_b}
C {devices/lab_pin.sym} 20 110 0 0 {name=l36 lab=vss}
C {sym/pfet.sym} 200 110 0 0 {name=NPq0_stg model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 80 0 0 {name=l37 lab=q0_s}
C {devices/lab_pin.sym} 180 110 0 1 {name=l38 lab=n2}
C {devices/lab_pin.sym} 220 140 0 0 {name=l39 lab=q0_m_b}
C {devices/lab_pin.sym} 220 110 0 0 {name=l40 lab=vdd}
C {sym/pfet.sym} 400 110 0 0 {name=NPq0_sinv model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 80 0 0 {name=l41 lab=q0}
C {devices/lab_pin.sym} 380 110 0 1 {name=l42 lab=q0_s}
C {devices/lab_pin.sym} 420 140 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 420 110 0 0 {name=l44 lab=vdd}
C {sym/nfet.sym} 600 110 0 0 {name=NNq0_sinv model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 80 0 0 {name=l45 lab=q0}
C {devices/lab_pin.sym} 580 110 0 1 {name=l46 lab=q0_s}
C {devices/lab_pin.sym} 620 140 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 110 0 0 {name=l48 lab=vss}
C {sym/pfet.sym} 800 110 0 0 {name=NPq0_skeepa model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 80 0 0 {name=l49 lab=q0_skeep_pm}
C {devices/lab_pin.sym} 780 110 0 1 {name=l50 lab=q0}
C {devices/lab_pin.sym} 820 140 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 820 110 0 0 {name=l52 lab=vdd}
C {sym/pfet.sym} 1000 110 0 0 {name=NPq0_skeepb model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l53 lab=q0_s}
C {devices/lab_pin.sym} 980 110 0 1 {name=l54 lab=p2}
C {devices/lab_pin.sym} 1020 140 0 0 {name=l55 lab=q0_skeep_pm}
C {devices/lab_pin.sym} 1020 110 0 0 {name=l56 lab=vdd}
C {sym/nfet.sym} 1200 110 0 0 {name=NNq0_skeepb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l57 lab=q0_s}
C {devices/lab_pin.sym} 1180 110 0 1 {name=l58 lab=n2}
C {devices/lab_pin.sym} 1220 140 0 0 {name=l59 lab=q0_skeep_nm}
C {devices/lab_pin.sym} 1220 110 0 0 {name=l60 lab=vss}
C {sym/nfet.sym} 1400 110 0 0 {name=NNq0_skeepa model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l61 lab=q0_skeep_nm}
C {devices/lab_pin.sym} 1380 110 0 1 {name=l62 lab=q0}
C {devices/lab_pin.sym} 1420 140 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 110 0 0 {name=l64 lab=vss}
T {q1: q0 through a latch open while n0 is high, so q1 spans the N-th natural edge by T/2 on each side in ring time} 0 270 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 340 0 0 {name=NNq1_tg model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 310 0 0 {name=l65 lab=q1_l}
C {devices/lab_pin.sym} -20 340 0 1 {name=l66 lab=n0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l67 lab=q0_s}
C {devices/lab_pin.sym} 20 340 0 0 {name=l68 lab=vss}
C {sym/pfet.sym} 200 340 0 0 {name=NPq1_tg model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 310 0 0 {name=l69 lab=q1_l}
C {devices/lab_pin.sym} 180 340 0 1 {name=l70 lab=p0}
C {devices/lab_pin.sym} 220 370 0 0 {name=l71 lab=q0_s}
C {devices/lab_pin.sym} 220 340 0 0 {name=l72 lab=vdd}
C {sym/pfet.sym} 400 340 0 0 {name=NPq1_inv model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 310 0 0 {name=l73 lab=q1}
C {devices/lab_pin.sym} 380 340 0 1 {name=l74 lab=q1_l}
C {devices/lab_pin.sym} 420 370 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 420 340 0 0 {name=l76 lab=vdd}
C {sym/nfet.sym} 600 340 0 0 {name=NNq1_inv model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 310 0 0 {name=l77 lab=q1}
C {devices/lab_pin.sym} 580 340 0 1 {name=l78 lab=q1_l}
C {devices/lab_pin.sym} 620 370 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 620 340 0 0 {name=l80 lab=vss}
C {sym/pfet.sym} 800 340 0 0 {name=NPq1_keepa model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 310 0 0 {name=l81 lab=q1_keep_pm}
C {devices/lab_pin.sym} 780 340 0 1 {name=l82 lab=q1}
C {devices/lab_pin.sym} 820 370 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 820 340 0 0 {name=l84 lab=vdd}
C {sym/pfet.sym} 1000 340 0 0 {name=NPq1_keepb model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 310 0 0 {name=l85 lab=q1_l}
C {devices/lab_pin.sym} 980 340 0 1 {name=l86 lab=n0}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l87 lab=q1_keep_pm}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l88 lab=vdd}
C {sym/nfet.sym} 1200 340 0 0 {name=NNq1_keepb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 310 0 0 {name=l89 lab=q1_l}
C {devices/lab_pin.sym} 1180 340 0 1 {name=l90 lab=p0}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l91 lab=q1_keep_nm}
C {devices/lab_pin.sym} 1220 340 0 0 {name=l92 lab=vss}
C {sym/nfet.sym} 1400 340 0 0 {name=NNq1_keepa model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 310 0 0 {name=l93 lab=q1_keep_nm}
C {devices/lab_pin.sym} 1380 340 0 1 {name=l94 lab=q1}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1420 340 0 0 {name=l96 lab=vss}
T {held: hold taken on the rising refp, so sel stays forced through the launching edge} 0 500 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 570 0 0 {name=NPrefp_inv model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 540 0 0 {name=l97 lab=refp_b}
C {devices/lab_pin.sym} -20 570 0 1 {name=l98 lab=refp}
C {devices/lab_pin.sym} 20 600 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 570 0 0 {name=l100 lab=vdd}
C {sym/nfet.sym} 200 570 0 0 {name=NNrefp_inv model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 540 0 0 {name=l101 lab=refp_b}
C {devices/lab_pin.sym} 180 570 0 1 {name=l102 lab=refp}
C {devices/lab_pin.sym} 220 600 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 220 570 0 0 {name=l104 lab=vss}
C {sym/nfet.sym} 400 570 0 0 {name=NNheld_mtg model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 540 0 0 {name=l105 lab=held_m}
C {devices/lab_pin.sym} 380 570 0 1 {name=l106 lab=refp_b}
C {devices/lab_pin.sym} 420 600 0 0 {name=l107 lab=hold}
C {devices/lab_pin.sym} 420 570 0 0 {name=l108 lab=vss}
C {sym/pfet.sym} 600 570 0 0 {name=NPheld_mtg model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 540 0 0 {name=l109 lab=held_m}
C {devices/lab_pin.sym} 580 570 0 1 {name=l110 lab=refp}
C {devices/lab_pin.sym} 620 600 0 0 {name=l111 lab=hold}
C {devices/lab_pin.sym} 620 570 0 0 {name=l112 lab=vdd}
C {sym/pfet.sym} 800 570 0 0 {name=NPheld_minv model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 540 0 0 {name=l113 lab=held_m_b}
C {devices/lab_pin.sym} 780 570 0 1 {name=l114 lab=held_m}
C {devices/lab_pin.sym} 820 600 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 820 570 0 0 {name=l116 lab=vdd}
C {sym/nfet.sym} 1000 570 0 0 {name=NNheld_minv model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 540 0 0 {name=l117 lab=held_m_b}
C {devices/lab_pin.sym} 980 570 0 1 {name=l118 lab=held_m}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l120 lab=vss}
C {sym/pfet.sym} 1200 570 0 0 {name=NPheld_mkeepa model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 540 0 0 {name=l121 lab=held_mkeep_pm}
C {devices/lab_pin.sym} 1180 570 0 1 {name=l122 lab=held_m_b}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l124 lab=vdd}
C {sym/pfet.sym} 1400 570 0 0 {name=NPheld_mkeepb model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 540 0 0 {name=l125 lab=held_m}
C {devices/lab_pin.sym} 1380 570 0 1 {name=l126 lab=refp_b}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l127 lab=held_mkeep_pm}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l128 lab=vdd}
C {sym/nfet.sym} 0 680 0 0 {name=NNheld_mkeepb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 650 0 0 {name=l129 lab=held_m}
C {devices/lab_pin.sym} -20 680 0 1 {name=l130 lab=refp}
C {devices/lab_pin.sym} 20 710 0 0 {name=l131 lab=held_mkeep_nm}
C {devices/lab_pin.sym} 20 680 0 0 {name=l132 lab=vss}
C {sym/nfet.sym} 200 680 0 0 {name=NNheld_mkeepa model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 650 0 0 {name=l133 lab=held_mkeep_nm}
C {devices/lab_pin.sym} 180 680 0 1 {name=l134 lab=held_m_b}
C {devices/lab_pin.sym} 220 710 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 220 680 0 0 {name=l136 lab=vss}
C {sym/nfet.sym} 400 680 0 0 {name=NNheld_stg model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 650 0 0 {name=l137 lab=held_s}
C {devices/lab_pin.sym} 380 680 0 1 {name=l138 lab=refp}
C {devices/lab_pin.sym} 420 710 0 0 {name=l139 lab=held_m_b}
C {devices/lab_pin.sym} 420 680 0 0 {name=l140 lab=vss}
C {sym/pfet.sym} 600 680 0 0 {name=NPheld_stg model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 650 0 0 {name=l141 lab=held_s}
C {devices/lab_pin.sym} 580 680 0 1 {name=l142 lab=refp_b}
C {devices/lab_pin.sym} 620 710 0 0 {name=l143 lab=held_m_b}
C {devices/lab_pin.sym} 620 680 0 0 {name=l144 lab=vdd}
C {sym/pfet.sym} 800 680 0 0 {name=NPheld_sinv model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 650 0 0 {name=l145 lab=held}
C {devices/lab_pin.sym} 780 680 0 1 {name=l146 lab=held_s}
C {devices/lab_pin.sym} 820 710 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 820 680 0 0 {name=l148 lab=vdd}
C {sym/nfet.sym} 1000 680 0 0 {name=NNheld_sinv model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l149 lab=held}
C {devices/lab_pin.sym} 980 680 0 1 {name=l150 lab=held_s}
C {devices/lab_pin.sym} 1020 710 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1020 680 0 0 {name=l152 lab=vss}
C {sym/pfet.sym} 1200 680 0 0 {name=NPheld_skeepa model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l153 lab=held_skeep_pm}
C {devices/lab_pin.sym} 1180 680 0 1 {name=l154 lab=held}
C {devices/lab_pin.sym} 1220 710 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1220 680 0 0 {name=l156 lab=vdd}
C {sym/pfet.sym} 1400 680 0 0 {name=NPheld_skeepb model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 650 0 0 {name=l157 lab=held_s}
C {devices/lab_pin.sym} 1380 680 0 1 {name=l158 lab=refp}
C {devices/lab_pin.sym} 1420 710 0 0 {name=l159 lab=held_skeep_pm}
C {devices/lab_pin.sym} 1420 680 0 0 {name=l160 lab=vdd}
C {sym/nfet.sym} 0 790 0 0 {name=NNheld_skeepb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 760 0 0 {name=l161 lab=held_s}
C {devices/lab_pin.sym} -20 790 0 1 {name=l162 lab=refp_b}
C {devices/lab_pin.sym} 20 820 0 0 {name=l163 lab=held_skeep_nm}
C {devices/lab_pin.sym} 20 790 0 0 {name=l164 lab=vss}
C {sym/nfet.sym} 200 790 0 0 {name=NNheld_skeepa model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 760 0 0 {name=l165 lab=held_skeep_nm}
C {devices/lab_pin.sym} 180 790 0 1 {name=l166 lab=held}
C {devices/lab_pin.sym} 220 820 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 220 790 0 0 {name=l168 lab=vss}
T {tail: held taken on the rising n0, so the window of the launch closes on the rising p2 as an injection does} 0 950 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 1020 0 0 {name=NNtail_mtg model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 990 0 0 {name=l169 lab=tail_m}
C {devices/lab_pin.sym} -20 1020 0 1 {name=l170 lab=p0}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l171 lab=held}
C {devices/lab_pin.sym} 20 1020 0 0 {name=l172 lab=vss}
C {sym/pfet.sym} 200 1020 0 0 {name=NPtail_mtg model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 990 0 0 {name=l173 lab=tail_m}
C {devices/lab_pin.sym} 180 1020 0 1 {name=l174 lab=n0}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l175 lab=held}
C {devices/lab_pin.sym} 220 1020 0 0 {name=l176 lab=vdd}
C {sym/pfet.sym} 400 1020 0 0 {name=NPtail_minv model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 990 0 0 {name=l177 lab=tail_m_b}
C {devices/lab_pin.sym} 380 1020 0 1 {name=l178 lab=tail_m}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 420 1020 0 0 {name=l180 lab=vdd}
C {sym/nfet.sym} 600 1020 0 0 {name=NNtail_minv model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 990 0 0 {name=l181 lab=tail_m_b}
C {devices/lab_pin.sym} 580 1020 0 1 {name=l182 lab=tail_m}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 620 1020 0 0 {name=l184 lab=vss}
C {sym/pfet.sym} 800 1020 0 0 {name=NPtail_mkeepa model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 990 0 0 {name=l185 lab=tail_mkeep_pm}
C {devices/lab_pin.sym} 780 1020 0 1 {name=l186 lab=tail_m_b}
C {devices/lab_pin.sym} 820 1050 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 820 1020 0 0 {name=l188 lab=vdd}
C {sym/pfet.sym} 1000 1020 0 0 {name=NPtail_mkeepb model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 990 0 0 {name=l189 lab=tail_m}
C {devices/lab_pin.sym} 980 1020 0 1 {name=l190 lab=p0}
C {devices/lab_pin.sym} 1020 1050 0 0 {name=l191 lab=tail_mkeep_pm}
C {devices/lab_pin.sym} 1020 1020 0 0 {name=l192 lab=vdd}
C {sym/nfet.sym} 1200 1020 0 0 {name=NNtail_mkeepb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l193 lab=tail_m}
C {devices/lab_pin.sym} 1180 1020 0 1 {name=l194 lab=n0}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l195 lab=tail_mkeep_nm}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l196 lab=vss}
C {sym/nfet.sym} 1400 1020 0 0 {name=NNtail_mkeepa model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 990 0 0 {name=l197 lab=tail_mkeep_nm}
C {devices/lab_pin.sym} 1380 1020 0 1 {name=l198 lab=tail_m_b}
C {devices/lab_pin.sym} 1420 1050 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1420 1020 0 0 {name=l200 lab=vss}
C {sym/nfet.sym} 0 1130 0 0 {name=NNtail_stg model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l201 lab=tail_s}
C {devices/lab_pin.sym} -20 1130 0 1 {name=l202 lab=n0}
C {devices/lab_pin.sym} 20 1160 0 0 {name=l203 lab=tail_m_b}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l204 lab=vss}
C {sym/pfet.sym} 200 1130 0 0 {name=NPtail_stg model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l205 lab=tail_s}
C {devices/lab_pin.sym} 180 1130 0 1 {name=l206 lab=p0}
C {devices/lab_pin.sym} 220 1160 0 0 {name=l207 lab=tail_m_b}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l208 lab=vdd}
C {sym/pfet.sym} 400 1130 0 0 {name=NPtail_sinv model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l209 lab=tail}
C {devices/lab_pin.sym} 380 1130 0 1 {name=l210 lab=tail_s}
C {devices/lab_pin.sym} 420 1160 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l212 lab=vdd}
C {sym/nfet.sym} 600 1130 0 0 {name=NNtail_sinv model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l213 lab=tail}
C {devices/lab_pin.sym} 580 1130 0 1 {name=l214 lab=tail_s}
C {devices/lab_pin.sym} 620 1160 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l216 lab=vss}
C {sym/pfet.sym} 800 1130 0 0 {name=NPtail_skeepa model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l217 lab=tail_skeep_pm}
C {devices/lab_pin.sym} 780 1130 0 1 {name=l218 lab=tail}
C {devices/lab_pin.sym} 820 1160 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l220 lab=vdd}
C {sym/pfet.sym} 1000 1130 0 0 {name=NPtail_skeepb model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l221 lab=tail_s}
C {devices/lab_pin.sym} 980 1130 0 1 {name=l222 lab=n0}
C {devices/lab_pin.sym} 1020 1160 0 0 {name=l223 lab=tail_skeep_pm}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l224 lab=vdd}
C {sym/nfet.sym} 1200 1130 0 0 {name=NNtail_skeepb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l225 lab=tail_s}
C {devices/lab_pin.sym} 1180 1130 0 1 {name=l226 lab=p0}
C {devices/lab_pin.sym} 1220 1160 0 0 {name=l227 lab=tail_skeep_nm}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l228 lab=vss}
C {sym/nfet.sym} 1400 1130 0 0 {name=NNtail_skeepa model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l229 lab=tail_skeep_nm}
C {devices/lab_pin.sym} 1380 1130 0 1 {name=l230 lab=tail}
C {devices/lab_pin.sym} 1420 1160 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l232 lab=vss}
T {fbg: q1 taken on the rising nat, so fbg rises with the N-th natural edge at any offset from the reference and in every mode} 0 1290 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 1360 0 0 {name=NPnat_inv model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l233 lab=nat_b}
C {devices/lab_pin.sym} -20 1360 0 1 {name=l234 lab=nat}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l236 lab=vdd}
C {sym/nfet.sym} 200 1360 0 0 {name=NNnat_inv model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l237 lab=nat_b}
C {devices/lab_pin.sym} 180 1360 0 1 {name=l238 lab=nat}
C {devices/lab_pin.sym} 220 1390 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 220 1360 0 0 {name=l240 lab=vss}
C {sym/nfet.sym} 400 1360 0 0 {name=NNfbg_mtg model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l241 lab=fbg_m}
C {devices/lab_pin.sym} 380 1360 0 1 {name=l242 lab=nat_b}
C {devices/lab_pin.sym} 420 1390 0 0 {name=l243 lab=q1}
C {devices/lab_pin.sym} 420 1360 0 0 {name=l244 lab=vss}
C {sym/pfet.sym} 600 1360 0 0 {name=NPfbg_mtg model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l245 lab=fbg_m}
C {devices/lab_pin.sym} 580 1360 0 1 {name=l246 lab=nat}
C {devices/lab_pin.sym} 620 1390 0 0 {name=l247 lab=q1}
C {devices/lab_pin.sym} 620 1360 0 0 {name=l248 lab=vdd}
C {sym/pfet.sym} 800 1360 0 0 {name=NPfbg_minv model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l249 lab=fbg_m_b}
C {devices/lab_pin.sym} 780 1360 0 1 {name=l250 lab=fbg_m}
C {devices/lab_pin.sym} 820 1390 0 0 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 820 1360 0 0 {name=l252 lab=vdd}
C {sym/nfet.sym} 1000 1360 0 0 {name=NNfbg_minv model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l253 lab=fbg_m_b}
C {devices/lab_pin.sym} 980 1360 0 1 {name=l254 lab=fbg_m}
C {devices/lab_pin.sym} 1020 1390 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 1020 1360 0 0 {name=l256 lab=vss}
C {sym/pfet.sym} 1200 1360 0 0 {name=NPfbg_mkeepa model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l257 lab=fbg_mkeep_pm}
C {devices/lab_pin.sym} 1180 1360 0 1 {name=l258 lab=fbg_m_b}
C {devices/lab_pin.sym} 1220 1390 0 0 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 1220 1360 0 0 {name=l260 lab=vdd}
C {sym/pfet.sym} 1400 1360 0 0 {name=NPfbg_mkeepb model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l261 lab=fbg_m}
C {devices/lab_pin.sym} 1380 1360 0 1 {name=l262 lab=nat_b}
C {devices/lab_pin.sym} 1420 1390 0 0 {name=l263 lab=fbg_mkeep_pm}
C {devices/lab_pin.sym} 1420 1360 0 0 {name=l264 lab=vdd}
C {sym/nfet.sym} 0 1470 0 0 {name=NNfbg_mkeepb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l265 lab=fbg_m}
C {devices/lab_pin.sym} -20 1470 0 1 {name=l266 lab=nat}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l267 lab=fbg_mkeep_nm}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l268 lab=vss}
C {sym/nfet.sym} 200 1470 0 0 {name=NNfbg_mkeepa model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 1440 0 0 {name=l269 lab=fbg_mkeep_nm}
C {devices/lab_pin.sym} 180 1470 0 1 {name=l270 lab=fbg_m_b}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l272 lab=vss}
C {sym/nfet.sym} 400 1470 0 0 {name=NNfbg_stg model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l273 lab=fbg_s}
C {devices/lab_pin.sym} 380 1470 0 1 {name=l274 lab=nat}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l275 lab=fbg_m_b}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l276 lab=vss}
C {sym/pfet.sym} 600 1470 0 0 {name=NPfbg_stg model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l277 lab=fbg_s}
C {devices/lab_pin.sym} 580 1470 0 1 {name=l278 lab=nat_b}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l279 lab=fbg_m_b}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l280 lab=vdd}
C {sym/pfet.sym} 800 1470 0 0 {name=NPfbg_sinv model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l281 lab=fbg}
C {devices/lab_pin.sym} 780 1470 0 1 {name=l282 lab=fbg_s}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l284 lab=vdd}
C {sym/nfet.sym} 1000 1470 0 0 {name=NNfbg_sinv model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=l285 lab=fbg}
C {devices/lab_pin.sym} 980 1470 0 1 {name=l286 lab=fbg_s}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l288 lab=vss}
C {sym/pfet.sym} 1200 1470 0 0 {name=NPfbg_skeepa model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 1440 0 0 {name=l289 lab=fbg_skeep_pm}
C {devices/lab_pin.sym} 1180 1470 0 1 {name=l290 lab=fbg}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l291 lab=vdd}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l292 lab=vdd}
C {sym/pfet.sym} 1400 1470 0 0 {name=NPfbg_skeepb model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 1440 0 0 {name=l293 lab=fbg_s}
C {devices/lab_pin.sym} 1380 1470 0 1 {name=l294 lab=nat}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l295 lab=fbg_skeep_pm}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l296 lab=vdd}
C {sym/nfet.sym} 0 1580 0 0 {name=NNfbg_skeepb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l297 lab=fbg_s}
C {devices/lab_pin.sym} -20 1580 0 1 {name=l298 lab=nat_b}
C {devices/lab_pin.sym} 20 1610 0 0 {name=l299 lab=fbg_skeep_nm}
C {devices/lab_pin.sym} 20 1580 0 0 {name=l300 lab=vss}
C {sym/nfet.sym} 200 1580 0 0 {name=NNfbg_skeepa model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 1550 0 0 {name=l301 lab=fbg_skeep_nm}
C {devices/lab_pin.sym} 180 1580 0 1 {name=l302 lab=fbg}
C {devices/lab_pin.sym} 220 1610 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 220 1580 0 0 {name=l304 lab=vss}
T {armed: refp low, or sel already high; it lets hold force sel only while refp is low} 0 1740 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 1810 0 0 {name=NPsel_inv model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l305 lab=sel_b}
C {devices/lab_pin.sym} -20 1810 0 1 {name=l306 lab=sel}
C {devices/lab_pin.sym} 20 1840 0 0 {name=l307 lab=vdd}
C {devices/lab_pin.sym} 20 1810 0 0 {name=l308 lab=vdd}
C {sym/nfet.sym} 200 1810 0 0 {name=NNsel_inv model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 1780 0 0 {name=l309 lab=sel_b}
C {devices/lab_pin.sym} 180 1810 0 1 {name=l310 lab=sel}
C {devices/lab_pin.sym} 220 1840 0 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 220 1810 0 0 {name=l312 lab=vss}
C {sym/pfet.sym} 400 1810 0 0 {name=NParm_r model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 1780 0 0 {name=l313 lab=armed}
C {devices/lab_pin.sym} 380 1810 0 1 {name=l314 lab=refp}
C {devices/lab_pin.sym} 420 1840 0 0 {name=l315 lab=vdd}
C {devices/lab_pin.sym} 420 1810 0 0 {name=l316 lab=vdd}
C {sym/pfet.sym} 600 1810 0 0 {name=NParm_s model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 1780 0 0 {name=l317 lab=armed}
C {devices/lab_pin.sym} 580 1810 0 1 {name=l318 lab=sel_b}
C {devices/lab_pin.sym} 620 1840 0 0 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 620 1810 0 0 {name=l320 lab=vdd}
C {sym/nfet.sym} 800 1810 0 0 {name=NNarm_r model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 1780 0 0 {name=l321 lab=armed}
C {devices/lab_pin.sym} 780 1810 0 1 {name=l322 lab=refp}
C {devices/lab_pin.sym} 820 1840 0 0 {name=l323 lab=arm_x}
C {devices/lab_pin.sym} 820 1810 0 0 {name=l324 lab=vss}
C {sym/nfet.sym} 1000 1810 0 0 {name=NNarm_s model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 1780 0 0 {name=l325 lab=arm_x}
C {devices/lab_pin.sym} 980 1810 0 1 {name=l326 lab=sel_b}
C {devices/lab_pin.sym} 1020 1840 0 0 {name=l327 lab=vss}
C {devices/lab_pin.sym} 1020 1810 0 0 {name=l328 lab=vss}
T {opening: refp low at the falling n1, latched while n1 is low, so a reference that falls inside the window never opens it late} 0 1970 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 2040 0 0 {name=NNopen_tg model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l329 lab=open_l}
C {devices/lab_pin.sym} -20 2040 0 1 {name=l330 lab=n1}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l331 lab=refp_b}
C {devices/lab_pin.sym} 20 2040 0 0 {name=l332 lab=vss}
C {sym/pfet.sym} 200 2040 0 0 {name=NPopen_tg model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 2010 0 0 {name=l333 lab=open_l}
C {devices/lab_pin.sym} 180 2040 0 1 {name=l334 lab=p1}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l335 lab=refp_b}
C {devices/lab_pin.sym} 220 2040 0 0 {name=l336 lab=vdd}
C {sym/pfet.sym} 400 2040 0 0 {name=NPopen_inv model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 2010 0 0 {name=l337 lab=open_l_b}
C {devices/lab_pin.sym} 380 2040 0 1 {name=l338 lab=open_l}
C {devices/lab_pin.sym} 420 2070 0 0 {name=l339 lab=vdd}
C {devices/lab_pin.sym} 420 2040 0 0 {name=l340 lab=vdd}
C {sym/nfet.sym} 600 2040 0 0 {name=NNopen_inv model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 2010 0 0 {name=l341 lab=open_l_b}
C {devices/lab_pin.sym} 580 2040 0 1 {name=l342 lab=open_l}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l343 lab=vss}
C {devices/lab_pin.sym} 620 2040 0 0 {name=l344 lab=vss}
C {sym/pfet.sym} 800 2040 0 0 {name=NPopen_keepa model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 2010 0 0 {name=l345 lab=open_keep_pm}
C {devices/lab_pin.sym} 780 2040 0 1 {name=l346 lab=open_l_b}
C {devices/lab_pin.sym} 820 2070 0 0 {name=l347 lab=vdd}
C {devices/lab_pin.sym} 820 2040 0 0 {name=l348 lab=vdd}
C {sym/pfet.sym} 1000 2040 0 0 {name=NPopen_keepb model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 2010 0 0 {name=l349 lab=open_l}
C {devices/lab_pin.sym} 980 2040 0 1 {name=l350 lab=n1}
C {devices/lab_pin.sym} 1020 2070 0 0 {name=l351 lab=open_keep_pm}
C {devices/lab_pin.sym} 1020 2040 0 0 {name=l352 lab=vdd}
C {sym/nfet.sym} 1200 2040 0 0 {name=NNopen_keepb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 2010 0 0 {name=l353 lab=open_l}
C {devices/lab_pin.sym} 1180 2040 0 1 {name=l354 lab=p1}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l355 lab=open_keep_nm}
C {devices/lab_pin.sym} 1220 2040 0 0 {name=l356 lab=vss}
C {sym/nfet.sym} 1400 2040 0 0 {name=NNopen_keepa model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 2010 0 0 {name=l357 lab=open_keep_nm}
C {devices/lab_pin.sym} 1380 2040 0 1 {name=l358 lab=open_l_b}
C {devices/lab_pin.sym} 1420 2070 0 0 {name=l359 lab=vss}
C {devices/lab_pin.sym} 1420 2040 0 0 {name=l360 lab=vss}
T {open1_b: q0, inj_en and the latched refp, 2 and 3 fins into the 12 fins of the window opening} 0 2200 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 2270 0 0 {name=NPo1_q model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 2240 0 0 {name=l361 lab=open1_b}
C {devices/lab_pin.sym} -20 2270 0 1 {name=l362 lab=q0}
C {devices/lab_pin.sym} 20 2300 0 0 {name=l363 lab=vdd}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l364 lab=vdd}
C {sym/pfet.sym} 200 2270 0 0 {name=NPo1_e model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 2240 0 0 {name=l365 lab=open1_b}
C {devices/lab_pin.sym} 180 2270 0 1 {name=l366 lab=inj_en}
C {devices/lab_pin.sym} 220 2300 0 0 {name=l367 lab=vdd}
C {devices/lab_pin.sym} 220 2270 0 0 {name=l368 lab=vdd}
C {sym/pfet.sym} 400 2270 0 0 {name=NPo1_a model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 2240 0 0 {name=l369 lab=open1_b}
C {devices/lab_pin.sym} 380 2270 0 1 {name=l370 lab=open_l}
C {devices/lab_pin.sym} 420 2300 0 0 {name=l371 lab=vdd}
C {devices/lab_pin.sym} 420 2270 0 0 {name=l372 lab=vdd}
C {sym/nfet.sym} 600 2270 0 0 {name=NNo1_q model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 620 2240 0 0 {name=l373 lab=open1_b}
C {devices/lab_pin.sym} 580 2270 0 1 {name=l374 lab=q0}
C {devices/lab_pin.sym} 620 2300 0 0 {name=l375 lab=o1_x}
C {devices/lab_pin.sym} 620 2270 0 0 {name=l376 lab=vss}
C {sym/nfet.sym} 800 2270 0 0 {name=NNo1_e model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 820 2240 0 0 {name=l377 lab=o1_x}
C {devices/lab_pin.sym} 780 2270 0 1 {name=l378 lab=inj_en}
C {devices/lab_pin.sym} 820 2300 0 0 {name=l379 lab=o1_y}
C {devices/lab_pin.sym} 820 2270 0 0 {name=l380 lab=vss}
C {sym/nfet.sym} 1000 2270 0 0 {name=NNo1_a model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1020 2240 0 0 {name=l381 lab=o1_y}
C {devices/lab_pin.sym} 980 2270 0 1 {name=l382 lab=open_l}
C {devices/lab_pin.sym} 1020 2300 0 0 {name=l383 lab=vss}
C {devices/lab_pin.sym} 1020 2270 0 0 {name=l384 lab=vss}
T {open3_b: (q1 and inj_en, or tail) and sel keeps an open window high until the rising p2, and never opens one} 0 2430 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 2500 0 0 {name=NNo3_a model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l385 lab=open3_b}
C {devices/lab_pin.sym} -20 2500 0 1 {name=l386 lab=sel}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l387 lab=o3_x}
C {devices/lab_pin.sym} 20 2500 0 0 {name=l388 lab=vss}
C {sym/nfet.sym} 200 2500 0 0 {name=NNo3_q model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 2470 0 0 {name=l389 lab=o3_x}
C {devices/lab_pin.sym} 180 2500 0 1 {name=l390 lab=q1}
C {devices/lab_pin.sym} 220 2530 0 0 {name=l391 lab=o3_y}
C {devices/lab_pin.sym} 220 2500 0 0 {name=l392 lab=vss}
C {sym/nfet.sym} 400 2500 0 0 {name=NNo3_e model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 2470 0 0 {name=l393 lab=o3_y}
C {devices/lab_pin.sym} 380 2500 0 1 {name=l394 lab=inj_en}
C {devices/lab_pin.sym} 420 2530 0 0 {name=l395 lab=vss}
C {devices/lab_pin.sym} 420 2500 0 0 {name=l396 lab=vss}
C {sym/nfet.sym} 600 2500 0 0 {name=NNo3_t model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 2470 0 0 {name=l397 lab=o3_x}
C {devices/lab_pin.sym} 580 2500 0 1 {name=l398 lab=tail}
C {devices/lab_pin.sym} 620 2530 0 0 {name=l399 lab=vss}
C {devices/lab_pin.sym} 620 2500 0 0 {name=l400 lab=vss}
C {sym/pfet.sym} 800 2500 0 0 {name=NPo3_a model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 2470 0 0 {name=l401 lab=open3_b}
C {devices/lab_pin.sym} 780 2500 0 1 {name=l402 lab=sel}
C {devices/lab_pin.sym} 820 2530 0 0 {name=l403 lab=vdd}
C {devices/lab_pin.sym} 820 2500 0 0 {name=l404 lab=vdd}
C {sym/pfet.sym} 1000 2500 0 0 {name=NPo3_t model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1020 2470 0 0 {name=l405 lab=open3_b}
C {devices/lab_pin.sym} 980 2500 0 1 {name=l406 lab=tail}
C {devices/lab_pin.sym} 1020 2530 0 0 {name=l407 lab=o3_p}
C {devices/lab_pin.sym} 1020 2500 0 0 {name=l408 lab=vdd}
C {sym/pfet.sym} 1200 2500 0 0 {name=NPo3_q model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1220 2470 0 0 {name=l409 lab=o3_p}
C {devices/lab_pin.sym} 1180 2500 0 1 {name=l410 lab=q1}
C {devices/lab_pin.sym} 1220 2530 0 0 {name=l411 lab=vdd}
C {devices/lab_pin.sym} 1220 2500 0 0 {name=l412 lab=vdd}
C {sym/pfet.sym} 1400 2500 0 0 {name=NPo3_e model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1420 2470 0 0 {name=l413 lab=o3_p}
C {devices/lab_pin.sym} 1380 2500 0 1 {name=l414 lab=inj_en}
C {devices/lab_pin.sym} 1420 2530 0 0 {name=l415 lab=vdd}
C {devices/lab_pin.sym} 1420 2500 0 0 {name=l416 lab=vdd}
T {force_b: hold or held, and armed, forces sel high} 0 2660 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 2730 0 0 {name=NNf_a model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l417 lab=force_b}
C {devices/lab_pin.sym} -20 2730 0 1 {name=l418 lab=armed}
C {devices/lab_pin.sym} 20 2760 0 0 {name=l419 lab=f_x}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l420 lab=vss}
C {sym/nfet.sym} 200 2730 0 0 {name=NNf_h model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 2700 0 0 {name=l421 lab=f_x}
C {devices/lab_pin.sym} 180 2730 0 1 {name=l422 lab=hold}
C {devices/lab_pin.sym} 220 2760 0 0 {name=l423 lab=vss}
C {devices/lab_pin.sym} 220 2730 0 0 {name=l424 lab=vss}
C {sym/nfet.sym} 400 2730 0 0 {name=NNf_d model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 2700 0 0 {name=l425 lab=f_x}
C {devices/lab_pin.sym} 380 2730 0 1 {name=l426 lab=held}
C {devices/lab_pin.sym} 420 2760 0 0 {name=l427 lab=vss}
C {devices/lab_pin.sym} 420 2730 0 0 {name=l428 lab=vss}
C {sym/pfet.sym} 600 2730 0 0 {name=NPf_a model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 2700 0 0 {name=l429 lab=force_b}
C {devices/lab_pin.sym} 580 2730 0 1 {name=l430 lab=armed}
C {devices/lab_pin.sym} 620 2760 0 0 {name=l431 lab=vdd}
C {devices/lab_pin.sym} 620 2730 0 0 {name=l432 lab=vdd}
C {sym/pfet.sym} 800 2730 0 0 {name=NPf_h model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l433 lab=force_b}
C {devices/lab_pin.sym} 780 2730 0 1 {name=l434 lab=hold}
C {devices/lab_pin.sym} 820 2760 0 0 {name=l435 lab=f_p}
C {devices/lab_pin.sym} 820 2730 0 0 {name=l436 lab=vdd}
C {sym/pfet.sym} 1000 2730 0 0 {name=NPf_d model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1020 2700 0 0 {name=l437 lab=f_p}
C {devices/lab_pin.sym} 980 2730 0 1 {name=l438 lab=held}
C {devices/lab_pin.sym} 1020 2760 0 0 {name=l439 lab=vdd}
C {devices/lab_pin.sym} 1020 2730 0 0 {name=l440 lab=vdd}
T {select driver: opens one stage after the falling n1, 3T/8 before the expected edge; 8-fin pull-up stacks give a 10 ps edge into the mux's 16-fin select inverter} 0 2890 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 2960 0 0 {name=NPopen1 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l441 lab=open1_mid}
C {devices/lab_pin.sym} -20 2960 0 1 {name=l442 lab=n1}
C {devices/lab_pin.sym} 20 2990 0 0 {name=l443 lab=vdd}
C {devices/lab_pin.sym} 20 2960 0 0 {name=l444 lab=vdd}
C {sym/pfet.sym} 200 2960 0 0 {name=NPen1 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 220 2930 0 0 {name=l445 lab=sel}
C {devices/lab_pin.sym} 180 2960 0 1 {name=l446 lab=open1_b}
C {devices/lab_pin.sym} 220 2990 0 0 {name=l447 lab=open1_mid}
C {devices/lab_pin.sym} 220 2960 0 0 {name=l448 lab=vdd}
C {sym/pfet.sym} 400 2960 0 0 {name=NPopen3 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 420 2930 0 0 {name=l449 lab=open3_mid}
C {devices/lab_pin.sym} 380 2960 0 1 {name=l450 lab=p2}
C {devices/lab_pin.sym} 420 2990 0 0 {name=l451 lab=vdd}
C {devices/lab_pin.sym} 420 2960 0 0 {name=l452 lab=vdd}
C {sym/pfet.sym} 600 2960 0 0 {name=NPen3 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 620 2930 0 0 {name=l453 lab=sel}
C {devices/lab_pin.sym} 580 2960 0 1 {name=l454 lab=open3_b}
C {devices/lab_pin.sym} 620 2990 0 0 {name=l455 lab=open3_mid}
C {devices/lab_pin.sym} 620 2960 0 0 {name=l456 lab=vdd}
C {sym/pfet.sym} 800 2960 0 0 {name=NPforce model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 820 2930 0 0 {name=l457 lab=sel}
C {devices/lab_pin.sym} 780 2960 0 1 {name=l458 lab=force_b}
C {devices/lab_pin.sym} 820 2990 0 0 {name=l459 lab=vdd}
C {devices/lab_pin.sym} 820 2960 0 0 {name=l460 lab=vdd}
T {pull-down 4 + 4 fins, then 8 and 4, then 8: sel falls on the rising p2 unless forced} 0 3120 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 3190 0 0 {name=NNclose1 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 3160 0 0 {name=l461 lab=sel}
C {devices/lab_pin.sym} -20 3190 0 1 {name=l462 lab=n1}
C {devices/lab_pin.sym} 20 3220 0 0 {name=l463 lab=close_mid}
C {devices/lab_pin.sym} 20 3190 0 0 {name=l464 lab=vss}
C {sym/nfet.sym} 200 3190 0 0 {name=NNdis1 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 220 3160 0 0 {name=l465 lab=sel}
C {devices/lab_pin.sym} 180 3190 0 1 {name=l466 lab=open1_b}
C {devices/lab_pin.sym} 220 3220 0 0 {name=l467 lab=close_mid}
C {devices/lab_pin.sym} 220 3190 0 0 {name=l468 lab=vss}
C {sym/nfet.sym} 400 3190 0 0 {name=NNclose3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 420 3160 0 0 {name=l469 lab=close_mid}
C {devices/lab_pin.sym} 380 3190 0 1 {name=l470 lab=p2}
C {devices/lab_pin.sym} 420 3220 0 0 {name=l471 lab=close_low}
C {devices/lab_pin.sym} 420 3190 0 0 {name=l472 lab=vss}
C {sym/nfet.sym} 600 3190 0 0 {name=NNdis3 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 620 3160 0 0 {name=l473 lab=close_mid}
C {devices/lab_pin.sym} 580 3190 0 1 {name=l474 lab=open3_b}
C {devices/lab_pin.sym} 620 3220 0 0 {name=l475 lab=close_low}
C {devices/lab_pin.sym} 620 3190 0 0 {name=l476 lab=vss}
C {sym/nfet.sym} 800 3190 0 0 {name=NNforce model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 820 3160 0 0 {name=l477 lab=close_low}
C {devices/lab_pin.sym} 780 3190 0 1 {name=l478 lab=force_b}
C {devices/lab_pin.sym} 820 3220 0 0 {name=l479 lab=vss}
C {devices/lab_pin.sym} 820 3190 0 0 {name=l480 lab=vss}
T {dummy inverters: every ring phase carries about 20 fins of gate here, so the eight phases keep one delay} 0 3350 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 3420 0 0 {name=NPdummy_p0 model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 20 3390 0 0 {name=l481 lab=dummy_p0}
C {devices/lab_pin.sym} -20 3420 0 1 {name=l482 lab=p0}
C {devices/lab_pin.sym} 20 3450 0 0 {name=l483 lab=vdd}
C {devices/lab_pin.sym} 20 3420 0 0 {name=l484 lab=vdd}
C {sym/nfet.sym} 200 3420 0 0 {name=NNdummy_p0 model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 220 3390 0 0 {name=l485 lab=dummy_p0}
C {devices/lab_pin.sym} 180 3420 0 1 {name=l486 lab=p0}
C {devices/lab_pin.sym} 220 3450 0 0 {name=l487 lab=vss}
C {devices/lab_pin.sym} 220 3420 0 0 {name=l488 lab=vss}
C {sym/pfet.sym} 400 3420 0 0 {name=NPdummy_n0 model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 420 3390 0 0 {name=l489 lab=dummy_n0}
C {devices/lab_pin.sym} 380 3420 0 1 {name=l490 lab=n0}
C {devices/lab_pin.sym} 420 3450 0 0 {name=l491 lab=vdd}
C {devices/lab_pin.sym} 420 3420 0 0 {name=l492 lab=vdd}
C {sym/nfet.sym} 600 3420 0 0 {name=NNdummy_n0 model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 620 3390 0 0 {name=l493 lab=dummy_n0}
C {devices/lab_pin.sym} 580 3420 0 1 {name=l494 lab=n0}
C {devices/lab_pin.sym} 620 3450 0 0 {name=l495 lab=vss}
C {devices/lab_pin.sym} 620 3420 0 0 {name=l496 lab=vss}
C {sym/pfet.sym} 800 3420 0 0 {name=NPdummy_p1 model=pmos_lvt nfin=9}
C {devices/lab_pin.sym} 820 3390 0 0 {name=l497 lab=dummy_p1}
C {devices/lab_pin.sym} 780 3420 0 1 {name=l498 lab=p1}
C {devices/lab_pin.sym} 820 3450 0 0 {name=l499 lab=vdd}
C {devices/lab_pin.sym} 820 3420 0 0 {name=l500 lab=vdd}
C {sym/nfet.sym} 1000 3420 0 0 {name=NNdummy_p1 model=nmos_lvt nfin=9}
C {devices/lab_pin.sym} 1020 3390 0 0 {name=l501 lab=dummy_p1}
C {devices/lab_pin.sym} 980 3420 0 1 {name=l502 lab=p1}
C {devices/lab_pin.sym} 1020 3450 0 0 {name=l503 lab=vss}
C {devices/lab_pin.sym} 1020 3420 0 0 {name=l504 lab=vss}
C {sym/pfet.sym} 1200 3420 0 0 {name=NPdummy_n1 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1220 3390 0 0 {name=l505 lab=dummy_n1}
C {devices/lab_pin.sym} 1180 3420 0 1 {name=l506 lab=n1}
C {devices/lab_pin.sym} 1220 3450 0 0 {name=l507 lab=vdd}
C {devices/lab_pin.sym} 1220 3420 0 0 {name=l508 lab=vdd}
C {sym/nfet.sym} 1400 3420 0 0 {name=NNdummy_n1 model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1420 3390 0 0 {name=l509 lab=dummy_n1}
C {devices/lab_pin.sym} 1380 3420 0 1 {name=l510 lab=n1}
C {devices/lab_pin.sym} 1420 3450 0 0 {name=l511 lab=vss}
C {devices/lab_pin.sym} 1420 3420 0 0 {name=l512 lab=vss}
C {sym/pfet.sym} 0 3530 0 0 {name=NPdummy_n2 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 3500 0 0 {name=l513 lab=dummy_n2}
C {devices/lab_pin.sym} -20 3530 0 1 {name=l514 lab=n2}
C {devices/lab_pin.sym} 20 3560 0 0 {name=l515 lab=vdd}
C {devices/lab_pin.sym} 20 3530 0 0 {name=l516 lab=vdd}
C {sym/nfet.sym} 200 3530 0 0 {name=NNdummy_n2 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 220 3500 0 0 {name=l517 lab=dummy_n2}
C {devices/lab_pin.sym} 180 3530 0 1 {name=l518 lab=n2}
C {devices/lab_pin.sym} 220 3560 0 0 {name=l519 lab=vss}
C {devices/lab_pin.sym} 220 3530 0 0 {name=l520 lab=vss}
C {sym/pfet.sym} 400 3530 0 0 {name=NPdummy_p3 model=pmos_lvt nfin=10}
C {devices/lab_pin.sym} 420 3500 0 0 {name=l521 lab=dummy_p3}
C {devices/lab_pin.sym} 380 3530 0 1 {name=l522 lab=p3}
C {devices/lab_pin.sym} 420 3560 0 0 {name=l523 lab=vdd}
C {devices/lab_pin.sym} 420 3530 0 0 {name=l524 lab=vdd}
C {sym/nfet.sym} 600 3530 0 0 {name=NNdummy_p3 model=nmos_lvt nfin=10}
C {devices/lab_pin.sym} 620 3500 0 0 {name=l525 lab=dummy_p3}
C {devices/lab_pin.sym} 580 3530 0 1 {name=l526 lab=p3}
C {devices/lab_pin.sym} 620 3560 0 0 {name=l527 lab=vss}
C {devices/lab_pin.sym} 620 3530 0 0 {name=l528 lab=vss}
C {sym/pfet.sym} 800 3530 0 0 {name=NPdummy_n3 model=pmos_lvt nfin=10}
C {devices/lab_pin.sym} 820 3500 0 0 {name=l529 lab=dummy_n3}
C {devices/lab_pin.sym} 780 3530 0 1 {name=l530 lab=n3}
C {devices/lab_pin.sym} 820 3560 0 0 {name=l531 lab=vdd}
C {devices/lab_pin.sym} 820 3530 0 0 {name=l532 lab=vdd}
C {sym/nfet.sym} 1000 3530 0 0 {name=NNdummy_n3 model=nmos_lvt nfin=10}
C {devices/lab_pin.sym} 1020 3500 0 0 {name=l533 lab=dummy_n3}
C {devices/lab_pin.sym} 980 3530 0 1 {name=l534 lab=n3}
C {devices/lab_pin.sym} 1020 3560 0 0 {name=l535 lab=vss}
C {devices/lab_pin.sym} 1020 3530 0 0 {name=l536 lab=vss}
C {sym/pfet.sym} 1200 3530 0 0 {name=NPdummy_nat model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 1220 3500 0 0 {name=l537 lab=dummy_nat}
C {devices/lab_pin.sym} 1180 3530 0 1 {name=l538 lab=nat}
C {devices/lab_pin.sym} 1220 3560 0 0 {name=l539 lab=vdd}
C {devices/lab_pin.sym} 1220 3530 0 0 {name=l540 lab=vdd}
C {sym/nfet.sym} 1400 3530 0 0 {name=NNdummy_nat model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 1420 3500 0 0 {name=l541 lab=dummy_nat}
C {devices/lab_pin.sym} 1380 3530 0 1 {name=l542 lab=nat}
C {devices/lab_pin.sym} 1420 3560 0 0 {name=l543 lab=vss}
C {devices/lab_pin.sym} 1420 3530 0 0 {name=l544 lab=vss}
