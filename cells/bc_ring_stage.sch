v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=band0}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=band1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=band2}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=band3}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=band4}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=band5}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=band6}
C {devices/ipin.sym} -400 380 0 0 {name=p30 lab=n16}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=inp}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=inn}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=outp}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=outn}
T {the second tristate of each side is a disabled copy of the mux's reference branch, so every stage delays as the mux stage} 0 -160 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 0 0 0 {name=NRAPE model=pmos_lvt nfin=15}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l15 lab=ra_pe}
C {devices/lab_pin.sym} -20 0 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 20 30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l18 lab=vdd}
C {sym/pfet.sym} 0 100 0 0 {name=NRAPD model=pmos_lvt nfin=15}
C {devices/lab_pin.sym} 20 70 0 0 {name=l19 lab=xa}
C {devices/lab_pin.sym} -20 100 0 0 {name=l20 lab=inp}
C {devices/lab_pin.sym} 20 130 0 0 {name=l21 lab=ra_pe}
C {devices/lab_pin.sym} 20 100 0 0 {name=l22 lab=vdd}
C {sym/nfet.sym} 0 200 0 0 {name=NRAND model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 20 170 0 0 {name=l23 lab=xa}
C {devices/lab_pin.sym} -20 200 0 0 {name=l24 lab=inp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=ra_ne}
C {devices/lab_pin.sym} 20 200 0 0 {name=l26 lab=vss}
C {sym/nfet.sym} 0 300 0 0 {name=NRANE model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 lab=ra_ne}
C {devices/lab_pin.sym} -20 300 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l29 lab=foot}
C {devices/lab_pin.sym} 20 300 0 0 {name=l30 lab=vss}
C {sym/pfet.sym} 150 0 0 0 {name=NQAPD model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l31 lab=qa_pe}
C {devices/lab_pin.sym} 130 0 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 170 30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 170 0 0 0 {name=l34 lab=vdd}
C {sym/pfet.sym} 150 100 0 0 {name=NQAPE model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 170 70 0 0 {name=l35 lab=xa}
C {devices/lab_pin.sym} 130 100 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 170 130 0 0 {name=l37 lab=qa_pe}
C {devices/lab_pin.sym} 170 100 0 0 {name=l38 lab=vdd}
C {sym/nfet.sym} 150 200 0 0 {name=NQANE model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 170 170 0 0 {name=l39 lab=xa}
C {devices/lab_pin.sym} 130 200 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 170 230 0 0 {name=l41 lab=qa_ne}
C {devices/lab_pin.sym} 170 200 0 0 {name=l42 lab=vss}
C {sym/nfet.sym} 150 300 0 0 {name=NQAND model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 170 270 0 0 {name=l43 lab=qa_ne}
C {devices/lab_pin.sym} 130 300 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 170 330 0 0 {name=l45 lab=foot}
C {devices/lab_pin.sym} 170 300 0 0 {name=l46 lab=vss}
C {sym/pfet.sym} 300 0 0 0 {name=NRBPE model=pmos_lvt nfin=15}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l47 lab=rb_pe}
C {devices/lab_pin.sym} 280 0 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 320 30 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l50 lab=vdd}
C {sym/pfet.sym} 300 100 0 0 {name=NRBPD model=pmos_lvt nfin=15}
C {devices/lab_pin.sym} 320 70 0 0 {name=l51 lab=xb}
C {devices/lab_pin.sym} 280 100 0 0 {name=l52 lab=inn}
C {devices/lab_pin.sym} 320 130 0 0 {name=l53 lab=rb_pe}
C {devices/lab_pin.sym} 320 100 0 0 {name=l54 lab=vdd}
C {sym/nfet.sym} 300 200 0 0 {name=NRBND model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 320 170 0 0 {name=l55 lab=xb}
C {devices/lab_pin.sym} 280 200 0 0 {name=l56 lab=inn}
C {devices/lab_pin.sym} 320 230 0 0 {name=l57 lab=rb_ne}
C {devices/lab_pin.sym} 320 200 0 0 {name=l58 lab=vss}
C {sym/nfet.sym} 300 300 0 0 {name=NRBNE model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 320 270 0 0 {name=l59 lab=rb_ne}
C {devices/lab_pin.sym} 280 300 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 320 330 0 0 {name=l61 lab=foot}
C {devices/lab_pin.sym} 320 300 0 0 {name=l62 lab=vss}
C {sym/pfet.sym} 450 0 0 0 {name=NQBPD model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l63 lab=qb_pe}
C {devices/lab_pin.sym} 430 0 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 470 30 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 470 0 0 0 {name=l66 lab=vdd}
C {sym/pfet.sym} 450 100 0 0 {name=NQBPE model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 470 70 0 0 {name=l67 lab=xb}
C {devices/lab_pin.sym} 430 100 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 470 130 0 0 {name=l69 lab=qb_pe}
C {devices/lab_pin.sym} 470 100 0 0 {name=l70 lab=vdd}
C {sym/nfet.sym} 450 200 0 0 {name=NQBNE model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 470 170 0 0 {name=l71 lab=xb}
C {devices/lab_pin.sym} 430 200 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 470 230 0 0 {name=l73 lab=qb_ne}
C {devices/lab_pin.sym} 470 200 0 0 {name=l74 lab=vss}
C {sym/nfet.sym} 450 300 0 0 {name=NQBND model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 470 270 0 0 {name=l75 lab=qb_ne}
C {devices/lab_pin.sym} 430 300 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 470 330 0 0 {name=l77 lab=foot}
C {devices/lab_pin.sym} 470 300 0 0 {name=l78 lab=vss}
T {ring branch 15 fins, enable over data; the reference branch and its disabled copies 20 fins} 0 -80 0 0 0.15 0.15 {}
T {disabled branch gates held as the mux's are while refp is low} 0 -60 0 0 0.15 0.15 {}
C {sym/nfet.sym} 650 400 0 0 {name=NFF model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 670 370 0 0 {name=l79 lab=foot}
C {devices/lab_pin.sym} 630 400 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 670 430 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 670 400 0 0 {name=l82 lab=vss}
C {sym/nfet.sym} 800 400 0 0 {name=NFC model=nmos_lvt nfin=24}
C {devices/lab_pin.sym} 820 370 0 0 {name=l83 lab=foot}
C {devices/lab_pin.sym} 780 400 0 0 {name=l84 lab=vctrl}
C {devices/lab_pin.sym} 820 430 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l86 lab=vss}
T {footer 15 fins on vdd and 24 on vctrl: Kvco/f 0.52 /V at the 4 GHz lock point} 650 460 0 0 0.15 0.15 {}
C {sym/pfet.sym} 650 0 0 0 {name=NKAP model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 670 -30 0 0 {name=l87 lab=xb}
C {devices/lab_pin.sym} 630 0 0 0 {name=l88 lab=xa}
C {devices/lab_pin.sym} 670 30 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 670 0 0 0 {name=l90 lab=vdd}
C {sym/nfet.sym} 650 100 0 0 {name=NKAN model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 670 70 0 0 {name=l91 lab=xb}
C {devices/lab_pin.sym} 630 100 0 0 {name=l92 lab=xa}
C {devices/lab_pin.sym} 670 130 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 670 100 0 0 {name=l94 lab=vss}
C {sym/pfet.sym} 800 0 0 0 {name=NKBP model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l95 lab=xa}
C {devices/lab_pin.sym} 780 0 0 0 {name=l96 lab=xb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l98 lab=vdd}
C {sym/nfet.sym} 800 100 0 0 {name=NKBN model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 820 70 0 0 {name=l99 lab=xa}
C {devices/lab_pin.sym} 780 100 0 0 {name=l100 lab=xb}
C {devices/lab_pin.sym} 820 130 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 820 100 0 0 {name=l102 lab=vss}
T {keeper 6 fins: keeps xa and xb complementary at a third of the drive} 650 -60 0 0 0.15 0.15 {}
C {sym/pfet.sym} 950 0 0 0 {name=NBAP model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 970 -30 0 0 {name=l103 lab=outn}
C {devices/lab_pin.sym} 930 0 0 0 {name=l104 lab=xa}
C {devices/lab_pin.sym} 970 30 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 970 0 0 0 {name=l106 lab=vdd}
C {sym/nfet.sym} 950 100 0 0 {name=NBAN model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 970 70 0 0 {name=l107 lab=outn}
C {devices/lab_pin.sym} 930 100 0 0 {name=l108 lab=xa}
C {devices/lab_pin.sym} 970 130 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 970 100 0 0 {name=l110 lab=vss}
C {sym/pfet.sym} 1100 0 0 0 {name=NBBP model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l111 lab=outp}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l112 lab=xb}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l114 lab=vdd}
C {sym/nfet.sym} 1100 100 0 0 {name=NBBN model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l115 lab=outp}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l116 lab=xb}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l118 lab=vss}
T {output buffer 20 fins: next stage and a few fins outside} 950 -60 0 0 0.15 0.15 {}
T {outputs swapped: outn follows side a, so the stage inverts across the pair} 950 -40 0 0 0.15 0.15 {}
C {devices/capa.sym} 1250 30 0 0 {name=CFA value="\{0.995f*cscale\}" m=1}
C {devices/lab_pin.sym} 1250 0 0 0 {name=l119 lab=xa}
C {devices/lab_pin.sym} 1250 60 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 1350 30 0 0 {name=CFB value="\{0.995f*cscale\}" m=1}
C {devices/lab_pin.sym} 1350 0 0 0 {name=l121 lab=xb}
C {devices/lab_pin.sym} 1350 60 0 0 {name=l122 lab=vss}
T {fixed load 0.995f: band 0 at 5.65 GHz} 1250 -60 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 600 0 0 {name=CA0 value="\{0.3664f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l123 lab=xa}
C {devices/lab_pin.sym} 0 630 0 0 {name=l124 lab=a_s0}
C {sym/nfet.sym} 0 700 0 0 {name=NAS0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l125 lab=a_s0}
C {devices/lab_pin.sym} -20 700 0 0 {name=l126 lab=band0}
C {devices/lab_pin.sym} 20 730 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 20 700 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 120 600 0 0 {name=CA1 value="\{0.6116f*cscale\}" m=1}
C {devices/lab_pin.sym} 120 570 0 0 {name=l129 lab=xa}
C {devices/lab_pin.sym} 120 630 0 0 {name=l130 lab=a_s1}
C {sym/nfet.sym} 120 700 0 0 {name=NAS1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 140 670 0 0 {name=l131 lab=a_s1}
C {devices/lab_pin.sym} 100 700 0 0 {name=l132 lab=band1}
C {devices/lab_pin.sym} 140 730 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 140 700 0 0 {name=l134 lab=vss}
C {devices/capa.sym} 240 600 0 0 {name=CA2 value="\{1.093f*cscale\}" m=1}
C {devices/lab_pin.sym} 240 570 0 0 {name=l135 lab=xa}
C {devices/lab_pin.sym} 240 630 0 0 {name=l136 lab=a_s2}
C {sym/nfet.sym} 240 700 0 0 {name=NAS2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 260 670 0 0 {name=l137 lab=a_s2}
C {devices/lab_pin.sym} 220 700 0 0 {name=l138 lab=band2}
C {devices/lab_pin.sym} 260 730 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 260 700 0 0 {name=l140 lab=vss}
C {devices/capa.sym} 360 600 0 0 {name=CA3 value="\{2.03f*cscale\}" m=1}
C {devices/lab_pin.sym} 360 570 0 0 {name=l141 lab=xa}
C {devices/lab_pin.sym} 360 630 0 0 {name=l142 lab=a_s3}
C {sym/nfet.sym} 360 700 0 0 {name=NAS3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 380 670 0 0 {name=l143 lab=a_s3}
C {devices/lab_pin.sym} 340 700 0 0 {name=l144 lab=band3}
C {devices/lab_pin.sym} 380 730 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 380 700 0 0 {name=l146 lab=vss}
C {devices/capa.sym} 480 600 0 0 {name=CA4 value="\{3.885f*cscale\}" m=1}
C {devices/lab_pin.sym} 480 570 0 0 {name=l147 lab=xa}
C {devices/lab_pin.sym} 480 630 0 0 {name=l148 lab=a_s4}
C {sym/nfet.sym} 480 700 0 0 {name=NAS4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 500 670 0 0 {name=l149 lab=a_s4}
C {devices/lab_pin.sym} 460 700 0 0 {name=l150 lab=band4}
C {devices/lab_pin.sym} 500 730 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 500 700 0 0 {name=l152 lab=vss}
C {devices/capa.sym} 600 600 0 0 {name=CA5 value="\{7.602f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l153 lab=xa}
C {devices/lab_pin.sym} 600 630 0 0 {name=l154 lab=a_s5}
C {sym/nfet.sym} 600 700 0 0 {name=NAS5 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 620 670 0 0 {name=l155 lab=a_s5}
C {devices/lab_pin.sym} 580 700 0 0 {name=l156 lab=band5}
C {devices/lab_pin.sym} 620 730 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 620 700 0 0 {name=l158 lab=vss}
C {devices/capa.sym} 720 600 0 0 {name=CA6 value="\{15.06f*cscale\}" m=1}
C {devices/lab_pin.sym} 720 570 0 0 {name=l159 lab=xa}
C {devices/lab_pin.sym} 720 630 0 0 {name=l160 lab=a_s6}
C {sym/nfet.sym} 720 700 0 0 {name=NAS6 model=nmos_lvt nfin=64}
C {devices/lab_pin.sym} 740 670 0 0 {name=l161 lab=a_s6}
C {devices/lab_pin.sym} 700 700 0 0 {name=l162 lab=band6}
C {devices/lab_pin.sym} 740 730 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 740 700 0 0 {name=l164 lab=vss}
C {devices/capa.sym} 0 800 0 0 {name=CB0 value="\{0.3664f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l165 lab=xb}
C {devices/lab_pin.sym} 0 830 0 0 {name=l166 lab=b_s0}
C {sym/nfet.sym} 0 900 0 0 {name=NBS0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 870 0 0 {name=l167 lab=b_s0}
C {devices/lab_pin.sym} -20 900 0 0 {name=l168 lab=band0}
C {devices/lab_pin.sym} 20 930 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l170 lab=vss}
C {devices/capa.sym} 120 800 0 0 {name=CB1 value="\{0.6116f*cscale\}" m=1}
C {devices/lab_pin.sym} 120 770 0 0 {name=l171 lab=xb}
C {devices/lab_pin.sym} 120 830 0 0 {name=l172 lab=b_s1}
C {sym/nfet.sym} 120 900 0 0 {name=NBS1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 140 870 0 0 {name=l173 lab=b_s1}
C {devices/lab_pin.sym} 100 900 0 0 {name=l174 lab=band1}
C {devices/lab_pin.sym} 140 930 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 140 900 0 0 {name=l176 lab=vss}
C {devices/capa.sym} 240 800 0 0 {name=CB2 value="\{1.093f*cscale\}" m=1}
C {devices/lab_pin.sym} 240 770 0 0 {name=l177 lab=xb}
C {devices/lab_pin.sym} 240 830 0 0 {name=l178 lab=b_s2}
C {sym/nfet.sym} 240 900 0 0 {name=NBS2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 260 870 0 0 {name=l179 lab=b_s2}
C {devices/lab_pin.sym} 220 900 0 0 {name=l180 lab=band2}
C {devices/lab_pin.sym} 260 930 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 260 900 0 0 {name=l182 lab=vss}
C {devices/capa.sym} 360 800 0 0 {name=CB3 value="\{2.03f*cscale\}" m=1}
C {devices/lab_pin.sym} 360 770 0 0 {name=l183 lab=xb}
C {devices/lab_pin.sym} 360 830 0 0 {name=l184 lab=b_s3}
C {sym/nfet.sym} 360 900 0 0 {name=NBS3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 380 870 0 0 {name=l185 lab=b_s3}
C {devices/lab_pin.sym} 340 900 0 0 {name=l186 lab=band3}
C {devices/lab_pin.sym} 380 930 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 380 900 0 0 {name=l188 lab=vss}
C {devices/capa.sym} 480 800 0 0 {name=CB4 value="\{3.885f*cscale\}" m=1}
C {devices/lab_pin.sym} 480 770 0 0 {name=l189 lab=xb}
C {devices/lab_pin.sym} 480 830 0 0 {name=l190 lab=b_s4}
C {sym/nfet.sym} 480 900 0 0 {name=NBS4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 500 870 0 0 {name=l191 lab=b_s4}
C {devices/lab_pin.sym} 460 900 0 0 {name=l192 lab=band4}
C {devices/lab_pin.sym} 500 930 0 0 {name=l193 lab=vss}
C {devices/lab_pin.sym} 500 900 0 0 {name=l194 lab=vss}
C {devices/capa.sym} 600 800 0 0 {name=CB5 value="\{7.602f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 770 0 0 {name=l195 lab=xb}
C {devices/lab_pin.sym} 600 830 0 0 {name=l196 lab=b_s5}
C {sym/nfet.sym} 600 900 0 0 {name=NBS5 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 620 870 0 0 {name=l197 lab=b_s5}
C {devices/lab_pin.sym} 580 900 0 0 {name=l198 lab=band5}
C {devices/lab_pin.sym} 620 930 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 620 900 0 0 {name=l200 lab=vss}
C {devices/capa.sym} 720 800 0 0 {name=CB6 value="\{15.06f*cscale\}" m=1}
C {devices/lab_pin.sym} 720 770 0 0 {name=l201 lab=xb}
C {devices/lab_pin.sym} 720 830 0 0 {name=l202 lab=b_s6}
C {sym/nfet.sym} 720 900 0 0 {name=NBS6 model=nmos_lvt nfin=64}
C {devices/lab_pin.sym} 740 870 0 0 {name=l203 lab=b_s6}
C {devices/lab_pin.sym} 700 900 0 0 {name=l204 lab=band6}
C {devices/lab_pin.sym} 740 930 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 740 900 0 0 {name=l206 lab=vss}
T {bands: unit 1.28 % of the band 0 period; the low bits are raised for their switch node's wire and junction} 0 540 0 0 0.15 0.15 {}
T {switch fins follow the capacitor, so every bit has the same time constant} 0 560 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1600 -300 0 0 {name=NN16P model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l207 lab=n16b}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l208 lab=n16}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l210 lab=vdd}
C {sym/nfet.sym} 1600 -200 0 0 {name=NN16N model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l211 lab=n16b}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l212 lab=n16}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l213 lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l214 lab=vss}
C {sym/pfet.sym} 1600 0 0 0 {name=NFAPD model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l215 lab=fa_p}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l216 lab=inp}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l218 lab=vdd}
C {sym/pfet.sym} 1600 100 0 0 {name=NFAPE model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l219 lab=xa}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l220 lab=n16b}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l221 lab=fa_p}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l222 lab=vdd}
C {sym/nfet.sym} 1600 200 0 0 {name=NFANE model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l223 lab=xa}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l224 lab=n16}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l225 lab=fa_n}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l226 lab=vss}
C {sym/nfet.sym} 1600 300 0 0 {name=NFAND model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l227 lab=fa_n}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l228 lab=inp}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l229 lab=foot}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l230 lab=vss}
C {sym/pfet.sym} 1750 0 0 0 {name=NFBPD model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 1770 -30 0 0 {name=l231 lab=fb_p}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l232 lab=inn}
C {devices/lab_pin.sym} 1770 30 0 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 1770 0 0 0 {name=l234 lab=vdd}
C {sym/pfet.sym} 1750 100 0 0 {name=NFBPE model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 1770 70 0 0 {name=l235 lab=xb}
C {devices/lab_pin.sym} 1730 100 0 0 {name=l236 lab=n16b}
C {devices/lab_pin.sym} 1770 130 0 0 {name=l237 lab=fb_p}
C {devices/lab_pin.sym} 1770 100 0 0 {name=l238 lab=vdd}
C {sym/nfet.sym} 1750 200 0 0 {name=NFBNE model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 1770 170 0 0 {name=l239 lab=xb}
C {devices/lab_pin.sym} 1730 200 0 0 {name=l240 lab=n16}
C {devices/lab_pin.sym} 1770 230 0 0 {name=l241 lab=fb_n}
C {devices/lab_pin.sym} 1770 200 0 0 {name=l242 lab=vss}
C {sym/nfet.sym} 1750 300 0 0 {name=NFBND model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 1770 270 0 0 {name=l243 lab=fb_n}
C {devices/lab_pin.sym} 1730 300 0 0 {name=l244 lab=inn}
C {devices/lab_pin.sym} 1770 330 0 0 {name=l245 lab=foot}
C {devices/lab_pin.sym} 1770 300 0 0 {name=l246 lab=vss}
C {sym/nfet.sym} 1900 300 0 0 {name=NF16 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l247 lab=foot}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l248 lab=n16}
C {devices/lab_pin.sym} 1920 330 0 0 {name=l249 lab=vss}
C {devices/lab_pin.sym} 1920 300 0 0 {name=l250 lab=vss}
T {n16 branch 7 fins beside the 15-fin ring branch, and 4 more footer fins: x16 runs 1.26 to 1.39 times faster from band 0 to band 127} 1600 -160 0 0 0.15 0.15 {}
T {enables next to xa and xb, so the branch adds only their drains while n16 is low} 1600 -140 0 0 0.15 0.15 {}
T {n16 inverter 1 fin: a static level} 1600 -340 0 0 0.15 0.15 {}
T {reference branch: data at the rails, enables at xa and xb, so reference edges stay off the ring nodes while sel is low} 0 -120 0 0 0.15 0.15 {}
T {its pull-down shares the vctrl footer with the ring branch, so the stages after an injected edge see a ring edge} 0 -100 0 0 0.15 0.15 {}
