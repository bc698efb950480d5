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
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=sel}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=refp}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=refn}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=fbp}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=fbn}
C {devices/opin.sym} -400 600 0 0 {name=p16 lab=outp}
C {devices/opin.sym} -400 640 0 0 {name=p17 lab=outn}
C {devices/opin.sym} -400 680 0 0 {name=p18 lab=nat}
C {sym/pfet.sym} -300 -400 0 0 {name=NSELBP model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l19 lab=selb}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l20 lab=sel}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l22 lab=vdd}
C {sym/nfet.sym} -300 -300 0 0 {name=NSELBN model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l23 lab=selb}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l24 lab=sel}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l26 lab=vss}
C {sym/pfet.sym} -150 -400 0 0 {name=NSELDP model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} -130 -430 0 0 {name=l27 lab=seld}
C {devices/lab_pin.sym} -170 -400 0 0 {name=l28 lab=selb}
C {devices/lab_pin.sym} -130 -370 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -130 -400 0 0 {name=l30 lab=vdd}
C {sym/nfet.sym} -150 -300 0 0 {name=NSELDN model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} -130 -330 0 0 {name=l31 lab=seld}
C {devices/lab_pin.sym} -170 -300 0 0 {name=l32 lab=selb}
C {devices/lab_pin.sym} -130 -270 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} -130 -300 0 0 {name=l34 lab=vss}
T {sel buffers 8 and 16 fins: the enables switch 11 and 18 ps after sel} -300 -460 0 0 0.15 0.15 {}
T {mux: side a takes fbp or refn and gives outn, side b takes fbn or refp and gives outp} 0 -160 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 0 0 0 {name=NRAPE model=pmos_lvt nfin=15}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l35 lab=ra_pe}
C {devices/lab_pin.sym} -20 0 0 0 {name=l36 lab=seld}
C {devices/lab_pin.sym} 20 30 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l38 lab=vdd}
C {sym/pfet.sym} 0 100 0 0 {name=NRAPD model=pmos_lvt nfin=15}
C {devices/lab_pin.sym} 20 70 0 0 {name=l39 lab=xa}
C {devices/lab_pin.sym} -20 100 0 0 {name=l40 lab=fbp}
C {devices/lab_pin.sym} 20 130 0 0 {name=l41 lab=ra_pe}
C {devices/lab_pin.sym} 20 100 0 0 {name=l42 lab=vdd}
C {sym/nfet.sym} 0 200 0 0 {name=NRAND model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 20 170 0 0 {name=l43 lab=xa}
C {devices/lab_pin.sym} -20 200 0 0 {name=l44 lab=fbp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l45 lab=ra_ne}
C {devices/lab_pin.sym} 20 200 0 0 {name=l46 lab=vss}
C {sym/nfet.sym} 0 300 0 0 {name=NRANE model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 20 270 0 0 {name=l47 lab=ra_ne}
C {devices/lab_pin.sym} -20 300 0 0 {name=l48 lab=selb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l49 lab=foot}
C {devices/lab_pin.sym} 20 300 0 0 {name=l50 lab=vss}
C {sym/pfet.sym} 150 0 0 0 {name=NQAPD model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l51 lab=qa_pe}
C {devices/lab_pin.sym} 130 0 0 0 {name=l52 lab=refn}
C {devices/lab_pin.sym} 170 30 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 170 0 0 0 {name=l54 lab=vdd}
C {sym/pfet.sym} 150 100 0 0 {name=NQAPE model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 170 70 0 0 {name=l55 lab=xa}
C {devices/lab_pin.sym} 130 100 0 0 {name=l56 lab=selb}
C {devices/lab_pin.sym} 170 130 0 0 {name=l57 lab=qa_pe}
C {devices/lab_pin.sym} 170 100 0 0 {name=l58 lab=vdd}
C {sym/nfet.sym} 150 200 0 0 {name=NQANE model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 170 170 0 0 {name=l59 lab=xa}
C {devices/lab_pin.sym} 130 200 0 0 {name=l60 lab=seld}
C {devices/lab_pin.sym} 170 230 0 0 {name=l61 lab=qa_ne}
C {devices/lab_pin.sym} 170 200 0 0 {name=l62 lab=vss}
C {sym/nfet.sym} 150 300 0 0 {name=NQAND model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 170 270 0 0 {name=l63 lab=qa_ne}
C {devices/lab_pin.sym} 130 300 0 0 {name=l64 lab=refn}
C {devices/lab_pin.sym} 170 330 0 0 {name=l65 lab=foot}
C {devices/lab_pin.sym} 170 300 0 0 {name=l66 lab=vss}
C {sym/pfet.sym} 300 0 0 0 {name=NRBPE model=pmos_lvt nfin=15}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l67 lab=rb_pe}
C {devices/lab_pin.sym} 280 0 0 0 {name=l68 lab=seld}
C {devices/lab_pin.sym} 320 30 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l70 lab=vdd}
C {sym/pfet.sym} 300 100 0 0 {name=NRBPD model=pmos_lvt nfin=15}
C {devices/lab_pin.sym} 320 70 0 0 {name=l71 lab=xb}
C {devices/lab_pin.sym} 280 100 0 0 {name=l72 lab=fbn}
C {devices/lab_pin.sym} 320 130 0 0 {name=l73 lab=rb_pe}
C {devices/lab_pin.sym} 320 100 0 0 {name=l74 lab=vdd}
C {sym/nfet.sym} 300 200 0 0 {name=NRBND model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 320 170 0 0 {name=l75 lab=xb}
C {devices/lab_pin.sym} 280 200 0 0 {name=l76 lab=fbn}
C {devices/lab_pin.sym} 320 230 0 0 {name=l77 lab=rb_ne}
C {devices/lab_pin.sym} 320 200 0 0 {name=l78 lab=vss}
C {sym/nfet.sym} 300 300 0 0 {name=NRBNE model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 320 270 0 0 {name=l79 lab=rb_ne}
C {devices/lab_pin.sym} 280 300 0 0 {name=l80 lab=selb}
C {devices/lab_pin.sym} 320 330 0 0 {name=l81 lab=foot}
C {devices/lab_pin.sym} 320 300 0 0 {name=l82 lab=vss}
C {sym/pfet.sym} 450 0 0 0 {name=NQBPD model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l83 lab=qb_pe}
C {devices/lab_pin.sym} 430 0 0 0 {name=l84 lab=refp}
C {devices/lab_pin.sym} 470 30 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 470 0 0 0 {name=l86 lab=vdd}
C {sym/pfet.sym} 450 100 0 0 {name=NQBPE model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 470 70 0 0 {name=l87 lab=xb}
C {devices/lab_pin.sym} 430 100 0 0 {name=l88 lab=selb}
C {devices/lab_pin.sym} 470 130 0 0 {name=l89 lab=qb_pe}
C {devices/lab_pin.sym} 470 100 0 0 {name=l90 lab=vdd}
C {sym/nfet.sym} 450 200 0 0 {name=NQBNE model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 470 170 0 0 {name=l91 lab=xb}
C {devices/lab_pin.sym} 430 200 0 0 {name=l92 lab=seld}
C {devices/lab_pin.sym} 470 230 0 0 {name=l93 lab=qb_ne}
C {devices/lab_pin.sym} 470 200 0 0 {name=l94 lab=vss}
C {sym/nfet.sym} 450 300 0 0 {name=NQBND model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 470 270 0 0 {name=l95 lab=qb_ne}
C {devices/lab_pin.sym} 430 300 0 0 {name=l96 lab=refp}
C {devices/lab_pin.sym} 470 330 0 0 {name=l97 lab=foot}
C {devices/lab_pin.sym} 470 300 0 0 {name=l98 lab=vss}
T {ring branch 15 fins, enable over data; the reference branch and its disabled copies 20 fins} 0 -80 0 0 0.15 0.15 {}
T {ring branch on while sel is low, reference branch while sel is high} 0 -60 0 0 0.15 0.15 {}
C {sym/nfet.sym} 650 400 0 0 {name=NFF model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 670 370 0 0 {name=l99 lab=foot}
C {devices/lab_pin.sym} 630 400 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 670 430 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 670 400 0 0 {name=l102 lab=vss}
C {sym/nfet.sym} 800 400 0 0 {name=NFC model=nmos_lvt nfin=24}
C {devices/lab_pin.sym} 820 370 0 0 {name=l103 lab=foot}
C {devices/lab_pin.sym} 780 400 0 0 {name=l104 lab=vctrl}
C {devices/lab_pin.sym} 820 430 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l106 lab=vss}
T {footer 15 fins on vdd and 24 on vctrl: Kvco/f 0.52 /V at the 4 GHz lock point} 650 460 0 0 0.15 0.15 {}
C {sym/pfet.sym} 650 0 0 0 {name=NKAP model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 670 -30 0 0 {name=l107 lab=xb}
C {devices/lab_pin.sym} 630 0 0 0 {name=l108 lab=xa}
C {devices/lab_pin.sym} 670 30 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 670 0 0 0 {name=l110 lab=vdd}
C {sym/nfet.sym} 650 100 0 0 {name=NKAN model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 670 70 0 0 {name=l111 lab=xb}
C {devices/lab_pin.sym} 630 100 0 0 {name=l112 lab=xa}
C {devices/lab_pin.sym} 670 130 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 670 100 0 0 {name=l114 lab=vss}
C {sym/pfet.sym} 800 0 0 0 {name=NKBP model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l115 lab=xa}
C {devices/lab_pin.sym} 780 0 0 0 {name=l116 lab=xb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l118 lab=vdd}
C {sym/nfet.sym} 800 100 0 0 {name=NKBN model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 820 70 0 0 {name=l119 lab=xa}
C {devices/lab_pin.sym} 780 100 0 0 {name=l120 lab=xb}
C {devices/lab_pin.sym} 820 130 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 820 100 0 0 {name=l122 lab=vss}
T {keeper 6 fins: keeps xa and xb complementary at a third of the drive} 650 -60 0 0 0.15 0.15 {}
C {sym/pfet.sym} 950 0 0 0 {name=NBAP model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 970 -30 0 0 {name=l123 lab=outn}
C {devices/lab_pin.sym} 930 0 0 0 {name=l124 lab=xa}
C {devices/lab_pin.sym} 970 30 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 970 0 0 0 {name=l126 lab=vdd}
C {sym/nfet.sym} 950 100 0 0 {name=NBAN model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 970 70 0 0 {name=l127 lab=outn}
C {devices/lab_pin.sym} 930 100 0 0 {name=l128 lab=xa}
C {devices/lab_pin.sym} 970 130 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 970 100 0 0 {name=l130 lab=vss}
C {sym/pfet.sym} 1100 0 0 0 {name=NBBP model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l131 lab=outp}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l132 lab=xb}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l134 lab=vdd}
C {sym/nfet.sym} 1100 100 0 0 {name=NBBN model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l135 lab=outp}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l136 lab=xb}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l138 lab=vss}
T {output buffer 20 fins: next stage and a few fins outside} 950 -60 0 0 0.15 0.15 {}
T {outputs swapped: outn follows side a, so the stage inverts across the pair} 950 -40 0 0 0.15 0.15 {}
C {devices/capa.sym} 1250 30 0 0 {name=CFA value="\{0.995f*cscale\}" m=1}
C {devices/lab_pin.sym} 1250 0 0 0 {name=l139 lab=xa}
C {devices/lab_pin.sym} 1250 60 0 0 {name=l140 lab=vss}
C {devices/capa.sym} 1350 30 0 0 {name=CFB value="\{0.995f*cscale\}" m=1}
C {devices/lab_pin.sym} 1350 0 0 0 {name=l141 lab=xb}
C {devices/lab_pin.sym} 1350 60 0 0 {name=l142 lab=vss}
T {fixed load 0.995f: band 0 at 5.65 GHz} 1250 -60 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 600 0 0 {name=CA0 value="\{0.3664f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l143 lab=xa}
C {devices/lab_pin.sym} 0 630 0 0 {name=l144 lab=a_s0}
C {sym/nfet.sym} 0 700 0 0 {name=NAS0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l145 lab=a_s0}
C {devices/lab_pin.sym} -20 700 0 0 {name=l146 lab=band0}
C {devices/lab_pin.sym} 20 730 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 20 700 0 0 {name=l148 lab=vss}
C {devices/capa.sym} 120 600 0 0 {name=CA1 value="\{0.6116f*cscale\}" m=1}
C {devices/lab_pin.sym} 120 570 0 0 {name=l149 lab=xa}
C {devices/lab_pin.sym} 120 630 0 0 {name=l150 lab=a_s1}
C {sym/nfet.sym} 120 700 0 0 {name=NAS1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 140 670 0 0 {name=l151 lab=a_s1}
C {devices/lab_pin.sym} 100 700 0 0 {name=l152 lab=band1}
C {devices/lab_pin.sym} 140 730 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 140 700 0 0 {name=l154 lab=vss}
C {devices/capa.sym} 240 600 0 0 {name=CA2 value="\{1.093f*cscale\}" m=1}
C {devices/lab_pin.sym} 240 570 0 0 {name=l155 lab=xa}
C {devices/lab_pin.sym} 240 630 0 0 {name=l156 lab=a_s2}
C {sym/nfet.sym} 240 700 0 0 {name=NAS2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 260 670 0 0 {name=l157 lab=a_s2}
C {devices/lab_pin.sym} 220 700 0 0 {name=l158 lab=band2}
C {devices/lab_pin.sym} 260 730 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 260 700 0 0 {name=l160 lab=vss}
C {devices/capa.sym} 360 600 0 0 {name=CA3 value="\{2.03f*cscale\}" m=1}
C {devices/lab_pin.sym} 360 570 0 0 {name=l161 lab=xa}
C {devices/lab_pin.sym} 360 630 0 0 {name=l162 lab=a_s3}
C {sym/nfet.sym} 360 700 0 0 {name=NAS3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 380 670 0 0 {name=l163 lab=a_s3}
C {devices/lab_pin.sym} 340 700 0 0 {name=l164 lab=band3}
C {devices/lab_pin.sym} 380 730 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 380 700 0 0 {name=l166 lab=vss}
C {devices/capa.sym} 480 600 0 0 {name=CA4 value="\{3.885f*cscale\}" m=1}
C {devices/lab_pin.sym} 480 570 0 0 {name=l167 lab=xa}
C {devices/lab_pin.sym} 480 630 0 0 {name=l168 lab=a_s4}
C {sym/nfet.sym} 480 700 0 0 {name=NAS4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 500 670 0 0 {name=l169 lab=a_s4}
C {devices/lab_pin.sym} 460 700 0 0 {name=l170 lab=band4}
C {devices/lab_pin.sym} 500 730 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 500 700 0 0 {name=l172 lab=vss}
C {devices/capa.sym} 600 600 0 0 {name=CA5 value="\{7.602f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l173 lab=xa}
C {devices/lab_pin.sym} 600 630 0 0 {name=l174 lab=a_s5}
C {sym/nfet.sym} 600 700 0 0 {name=NAS5 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 620 670 0 0 {name=l175 lab=a_s5}
C {devices/lab_pin.sym} 580 700 0 0 {name=l176 lab=band5}
C {devices/lab_pin.sym} 620 730 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 620 700 0 0 {name=l178 lab=vss}
C {devices/capa.sym} 720 600 0 0 {name=CA6 value="\{15.06f*cscale\}" m=1}
C {devices/lab_pin.sym} 720 570 0 0 {name=l179 lab=xa}
C {devices/lab_pin.sym} 720 630 0 0 {name=l180 lab=a_s6}
C {sym/nfet.sym} 720 700 0 0 {name=NAS6 model=nmos_lvt nfin=64}
C {devices/lab_pin.sym} 740 670 0 0 {name=l181 lab=a_s6}
C {devices/lab_pin.sym} 700 700 0 0 {name=l182 lab=band6}
C {devices/lab_pin.sym} 740 730 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 740 700 0 0 {name=l184 lab=vss}
C {devices/capa.sym} 0 800 0 0 {name=CB0 value="\{0.3664f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l185 lab=xb}
C {devices/lab_pin.sym} 0 830 0 0 {name=l186 lab=b_s0}
C {sym/nfet.sym} 0 900 0 0 {name=NBS0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 870 0 0 {name=l187 lab=b_s0}
C {devices/lab_pin.sym} -20 900 0 0 {name=l188 lab=band0}
C {devices/lab_pin.sym} 20 930 0 0 {name=l189 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l190 lab=vss}
C {devices/capa.sym} 120 800 0 0 {name=CB1 value="\{0.6116f*cscale\}" m=1}
C {devices/lab_pin.sym} 120 770 0 0 {name=l191 lab=xb}
C {devices/lab_pin.sym} 120 830 0 0 {name=l192 lab=b_s1}
C {sym/nfet.sym} 120 900 0 0 {name=NBS1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 140 870 0 0 {name=l193 lab=b_s1}
C {devices/lab_pin.sym} 100 900 0 0 {name=l194 lab=band1}
C {devices/lab_pin.sym} 140 930 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 140 900 0 0 {name=l196 lab=vss}
C {devices/capa.sym} 240 800 0 0 {name=CB2 value="\{1.093f*cscale\}" m=1}
C {devices/lab_pin.sym} 240 770 0 0 {name=l197 lab=xb}
C {devices/lab_pin.sym} 240 830 0 0 {name=l198 lab=b_s2}
C {sym/nfet.sym} 240 900 0 0 {name=NBS2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 260 870 0 0 {name=l199 lab=b_s2}
C {devices/lab_pin.sym} 220 900 0 0 {name=l200 lab=band2}
C {devices/lab_pin.sym} 260 930 0 0 {name=l201 lab=vss}
C {devices/lab_pin.sym} 260 900 0 0 {name=l202 lab=vss}
C {devices/capa.sym} 360 800 0 0 {name=CB3 value="\{2.03f*cscale\}" m=1}
C {devices/lab_pin.sym} 360 770 0 0 {name=l203 lab=xb}
C {devices/lab_pin.sym} 360 830 0 0 {name=l204 lab=b_s3}
C {sym/nfet.sym} 360 900 0 0 {name=NBS3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 380 870 0 0 {name=l205 lab=b_s3}
C {devices/lab_pin.sym} 340 900 0 0 {name=l206 lab=band3}
C {devices/lab_pin.sym} 380 930 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 380 900 0 0 {name=l208 lab=vss}
C {devices/capa.sym} 480 800 0 0 {name=CB4 value="\{3.885f*cscale\}" m=1}
C {devices/lab_pin.sym} 480 770 0 0 {name=l209 lab=xb}
C {devices/lab_pin.sym} 480 830 0 0 {name=l210 lab=b_s4}
C {sym/nfet.sym} 480 900 0 0 {name=NBS4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 500 870 0 0 {name=l211 lab=b_s4}
C {devices/lab_pin.sym} 460 900 0 0 {name=l212 lab=band4}
C {devices/lab_pin.sym} 500 930 0 0 {name=l213 lab=vss}
C {devices/lab_pin.sym} 500 900 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 600 800 0 0 {name=CB5 value="\{7.602f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 770 0 0 {name=l215 lab=xb}
C {devices/lab_pin.sym} 600 830 0 0 {name=l216 lab=b_s5}
C {sym/nfet.sym} 600 900 0 0 {name=NBS5 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 620 870 0 0 {name=l217 lab=b_s5}
C {devices/lab_pin.sym} 580 900 0 0 {name=l218 lab=band5}
C {devices/lab_pin.sym} 620 930 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 620 900 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 720 800 0 0 {name=CB6 value="\{15.06f*cscale\}" m=1}
C {devices/lab_pin.sym} 720 770 0 0 {name=l221 lab=xb}
C {devices/lab_pin.sym} 720 830 0 0 {name=l222 lab=b_s6}
C {sym/nfet.sym} 720 900 0 0 {name=NBS6 model=nmos_lvt nfin=64}
C {devices/lab_pin.sym} 740 870 0 0 {name=l223 lab=b_s6}
C {devices/lab_pin.sym} 700 900 0 0 {name=l224 lab=band6}
C {devices/lab_pin.sym} 740 930 0 0 {name=l225 lab=vss}
C {devices/lab_pin.sym} 740 900 0 0 {name=l226 lab=vss}
T {bands: unit 1.28 % of the band 0 period; the low bits are raised for their switch node's wire and junction} 0 540 0 0 0.15 0.15 {}
T {switch fins follow the capacitor, so every bit has the same time constant} 0 560 0 0 0.15 0.15 {}
T {nat: the mux held on its ring branch, with the same bands and the same load, so nat rises when outp would} 0 1060 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 1200 0 0 {name=NRRAPE model=pmos_lvt nfin=15}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l227 lab=rra_pe}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l228 lab=vss}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l230 lab=vdd}
C {sym/pfet.sym} 0 1300 0 0 {name=NRRAPD model=pmos_lvt nfin=15}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l231 lab=rxa}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l232 lab=fbp}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l233 lab=rra_pe}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l234 lab=vdd}
C {sym/nfet.sym} 0 1400 0 0 {name=NRRAND model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l235 lab=rxa}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l236 lab=fbp}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l237 lab=rra_ne}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l238 lab=vss}
C {sym/nfet.sym} 0 1500 0 0 {name=NRRANE model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l239 lab=rra_ne}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l240 lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l241 lab=rfoot}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l242 lab=vss}
C {sym/pfet.sym} 150 1200 0 0 {name=NRQAPD model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 170 1170 0 0 {name=l243 lab=rqa_pe}
C {devices/lab_pin.sym} 130 1200 0 0 {name=l244 lab=refn}
C {devices/lab_pin.sym} 170 1230 0 0 {name=l245 lab=vdd}
C {devices/lab_pin.sym} 170 1200 0 0 {name=l246 lab=vdd}
C {sym/pfet.sym} 150 1300 0 0 {name=NRQAPE model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 170 1270 0 0 {name=l247 lab=rxa}
C {devices/lab_pin.sym} 130 1300 0 0 {name=l248 lab=vdd}
C {devices/lab_pin.sym} 170 1330 0 0 {name=l249 lab=rqa_pe}
C {devices/lab_pin.sym} 170 1300 0 0 {name=l250 lab=vdd}
C {sym/nfet.sym} 150 1400 0 0 {name=NRQANE model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 170 1370 0 0 {name=l251 lab=rxa}
C {devices/lab_pin.sym} 130 1400 0 0 {name=l252 lab=vss}
C {devices/lab_pin.sym} 170 1430 0 0 {name=l253 lab=rqa_ne}
C {devices/lab_pin.sym} 170 1400 0 0 {name=l254 lab=vss}
C {sym/nfet.sym} 150 1500 0 0 {name=NRQAND model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 170 1470 0 0 {name=l255 lab=rqa_ne}
C {devices/lab_pin.sym} 130 1500 0 0 {name=l256 lab=refn}
C {devices/lab_pin.sym} 170 1530 0 0 {name=l257 lab=rfoot}
C {devices/lab_pin.sym} 170 1500 0 0 {name=l258 lab=vss}
C {sym/pfet.sym} 300 1200 0 0 {name=NRRBPE model=pmos_lvt nfin=15}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l259 lab=rrb_pe}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l260 lab=vss}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l262 lab=vdd}
C {sym/pfet.sym} 300 1300 0 0 {name=NRRBPD model=pmos_lvt nfin=15}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l263 lab=rxb}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l264 lab=fbn}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l265 lab=rrb_pe}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l266 lab=vdd}
C {sym/nfet.sym} 300 1400 0 0 {name=NRRBND model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l267 lab=rxb}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l268 lab=fbn}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l269 lab=rrb_ne}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l270 lab=vss}
C {sym/nfet.sym} 300 1500 0 0 {name=NRRBNE model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l271 lab=rrb_ne}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l272 lab=vdd}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l273 lab=rfoot}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l274 lab=vss}
C {sym/pfet.sym} 450 1200 0 0 {name=NRQBPD model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 470 1170 0 0 {name=l275 lab=rqb_pe}
C {devices/lab_pin.sym} 430 1200 0 0 {name=l276 lab=refp}
C {devices/lab_pin.sym} 470 1230 0 0 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 470 1200 0 0 {name=l278 lab=vdd}
C {sym/pfet.sym} 450 1300 0 0 {name=NRQBPE model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 470 1270 0 0 {name=l279 lab=rxb}
C {devices/lab_pin.sym} 430 1300 0 0 {name=l280 lab=vdd}
C {devices/lab_pin.sym} 470 1330 0 0 {name=l281 lab=rqb_pe}
C {devices/lab_pin.sym} 470 1300 0 0 {name=l282 lab=vdd}
C {sym/nfet.sym} 450 1400 0 0 {name=NRQBNE model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 470 1370 0 0 {name=l283 lab=rxb}
C {devices/lab_pin.sym} 430 1400 0 0 {name=l284 lab=vss}
C {devices/lab_pin.sym} 470 1430 0 0 {name=l285 lab=rqb_ne}
C {devices/lab_pin.sym} 470 1400 0 0 {name=l286 lab=vss}
C {sym/nfet.sym} 450 1500 0 0 {name=NRQBND model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 470 1470 0 0 {name=l287 lab=rqb_ne}
C {devices/lab_pin.sym} 430 1500 0 0 {name=l288 lab=refp}
C {devices/lab_pin.sym} 470 1530 0 0 {name=l289 lab=rfoot}
C {devices/lab_pin.sym} 470 1500 0 0 {name=l290 lab=vss}
C {sym/nfet.sym} 650 1600 0 0 {name=NRFF model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 670 1570 0 0 {name=l291 lab=rfoot}
C {devices/lab_pin.sym} 630 1600 0 0 {name=l292 lab=vdd}
C {devices/lab_pin.sym} 670 1630 0 0 {name=l293 lab=vss}
C {devices/lab_pin.sym} 670 1600 0 0 {name=l294 lab=vss}
C {sym/nfet.sym} 800 1600 0 0 {name=NRFC model=nmos_lvt nfin=24}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l295 lab=rfoot}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l296 lab=vctrl}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l297 lab=vss}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l298 lab=vss}
C {sym/pfet.sym} 650 1200 0 0 {name=NRKAP model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 670 1170 0 0 {name=l299 lab=rxb}
C {devices/lab_pin.sym} 630 1200 0 0 {name=l300 lab=rxa}
C {devices/lab_pin.sym} 670 1230 0 0 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 670 1200 0 0 {name=l302 lab=vdd}
C {sym/nfet.sym} 650 1300 0 0 {name=NRKAN model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 670 1270 0 0 {name=l303 lab=rxb}
C {devices/lab_pin.sym} 630 1300 0 0 {name=l304 lab=rxa}
C {devices/lab_pin.sym} 670 1330 0 0 {name=l305 lab=vss}
C {devices/lab_pin.sym} 670 1300 0 0 {name=l306 lab=vss}
C {sym/pfet.sym} 800 1200 0 0 {name=NRKBP model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l307 lab=rxa}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l308 lab=rxb}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l310 lab=vdd}
C {sym/nfet.sym} 800 1300 0 0 {name=NRKBN model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l311 lab=rxa}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l312 lab=rxb}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l313 lab=vss}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l314 lab=vss}
C {sym/pfet.sym} 950 1200 0 0 {name=NRBAP model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 970 1170 0 0 {name=l315 lab=natn}
C {devices/lab_pin.sym} 930 1200 0 0 {name=l316 lab=rxa}
C {devices/lab_pin.sym} 970 1230 0 0 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 970 1200 0 0 {name=l318 lab=vdd}
C {sym/nfet.sym} 950 1300 0 0 {name=NRBAN model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 970 1270 0 0 {name=l319 lab=natn}
C {devices/lab_pin.sym} 930 1300 0 0 {name=l320 lab=rxa}
C {devices/lab_pin.sym} 970 1330 0 0 {name=l321 lab=vss}
C {devices/lab_pin.sym} 970 1300 0 0 {name=l322 lab=vss}
C {sym/pfet.sym} 1100 1200 0 0 {name=NRBBP model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 1120 1170 0 0 {name=l323 lab=nat}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l324 lab=rxb}
C {devices/lab_pin.sym} 1120 1230 0 0 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 1120 1200 0 0 {name=l326 lab=vdd}
C {sym/nfet.sym} 1100 1300 0 0 {name=NRBBN model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 1120 1270 0 0 {name=l327 lab=nat}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l328 lab=rxb}
C {devices/lab_pin.sym} 1120 1330 0 0 {name=l329 lab=vss}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l330 lab=vss}
C {devices/capa.sym} 1250 1230 0 0 {name=CRFA value="\{0.995f*cscale\}" m=1}
C {devices/lab_pin.sym} 1250 1200 0 0 {name=l331 lab=rxa}
C {devices/lab_pin.sym} 1250 1260 0 0 {name=l332 lab=vss}
C {devices/capa.sym} 1350 1230 0 0 {name=CRFB value="\{0.995f*cscale\}" m=1}
C {devices/lab_pin.sym} 1350 1200 0 0 {name=l333 lab=rxb}
C {devices/lab_pin.sym} 1350 1260 0 0 {name=l334 lab=vss}
C {devices/capa.sym} 0 1800 0 0 {name=CRA0 value="\{0.3664f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l335 lab=rxa}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l336 lab=ra_s0}
C {sym/nfet.sym} 0 1900 0 0 {name=NRAS0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l337 lab=ra_s0}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l338 lab=band0}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l339 lab=vss}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l340 lab=vss}
C {devices/capa.sym} 120 1800 0 0 {name=CRA1 value="\{0.6116f*cscale\}" m=1}
C {devices/lab_pin.sym} 120 1770 0 0 {name=l341 lab=rxa}
C {devices/lab_pin.sym} 120 1830 0 0 {name=l342 lab=ra_s1}
C {sym/nfet.sym} 120 1900 0 0 {name=NRAS1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 140 1870 0 0 {name=l343 lab=ra_s1}
C {devices/lab_pin.sym} 100 1900 0 0 {name=l344 lab=band1}
C {devices/lab_pin.sym} 140 1930 0 0 {name=l345 lab=vss}
C {devices/lab_pin.sym} 140 1900 0 0 {name=l346 lab=vss}
C {devices/capa.sym} 240 1800 0 0 {name=CRA2 value="\{1.093f*cscale\}" m=1}
C {devices/lab_pin.sym} 240 1770 0 0 {name=l347 lab=rxa}
C {devices/lab_pin.sym} 240 1830 0 0 {name=l348 lab=ra_s2}
C {sym/nfet.sym} 240 1900 0 0 {name=NRAS2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 260 1870 0 0 {name=l349 lab=ra_s2}
C {devices/lab_pin.sym} 220 1900 0 0 {name=l350 lab=band2}
C {devices/lab_pin.sym} 260 1930 0 0 {name=l351 lab=vss}
C {devices/lab_pin.sym} 260 1900 0 0 {name=l352 lab=vss}
C {devices/capa.sym} 360 1800 0 0 {name=CRA3 value="\{2.03f*cscale\}" m=1}
C {devices/lab_pin.sym} 360 1770 0 0 {name=l353 lab=rxa}
C {devices/lab_pin.sym} 360 1830 0 0 {name=l354 lab=ra_s3}
C {sym/nfet.sym} 360 1900 0 0 {name=NRAS3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 380 1870 0 0 {name=l355 lab=ra_s3}
C {devices/lab_pin.sym} 340 1900 0 0 {name=l356 lab=band3}
C {devices/lab_pin.sym} 380 1930 0 0 {name=l357 lab=vss}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l358 lab=vss}
C {devices/capa.sym} 480 1800 0 0 {name=CRA4 value="\{3.885f*cscale\}" m=1}
C {devices/lab_pin.sym} 480 1770 0 0 {name=l359 lab=rxa}
C {devices/lab_pin.sym} 480 1830 0 0 {name=l360 lab=ra_s4}
C {sym/nfet.sym} 480 1900 0 0 {name=NRAS4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 500 1870 0 0 {name=l361 lab=ra_s4}
C {devices/lab_pin.sym} 460 1900 0 0 {name=l362 lab=band4}
C {devices/lab_pin.sym} 500 1930 0 0 {name=l363 lab=vss}
C {devices/lab_pin.sym} 500 1900 0 0 {name=l364 lab=vss}
C {devices/capa.sym} 600 1800 0 0 {name=CRA5 value="\{7.602f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l365 lab=rxa}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l366 lab=ra_s5}
C {sym/nfet.sym} 600 1900 0 0 {name=NRAS5 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 620 1870 0 0 {name=l367 lab=ra_s5}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l368 lab=band5}
C {devices/lab_pin.sym} 620 1930 0 0 {name=l369 lab=vss}
C {devices/lab_pin.sym} 620 1900 0 0 {name=l370 lab=vss}
C {devices/capa.sym} 720 1800 0 0 {name=CRA6 value="\{15.06f*cscale\}" m=1}
C {devices/lab_pin.sym} 720 1770 0 0 {name=l371 lab=rxa}
C {devices/lab_pin.sym} 720 1830 0 0 {name=l372 lab=ra_s6}
C {sym/nfet.sym} 720 1900 0 0 {name=NRAS6 model=nmos_lvt nfin=64}
C {devices/lab_pin.sym} 740 1870 0 0 {name=l373 lab=ra_s6}
C {devices/lab_pin.sym} 700 1900 0 0 {name=l374 lab=band6}
C {devices/lab_pin.sym} 740 1930 0 0 {name=l375 lab=vss}
C {devices/lab_pin.sym} 740 1900 0 0 {name=l376 lab=vss}
C {devices/capa.sym} 0 2000 0 0 {name=CRB0 value="\{0.3664f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l377 lab=rxb}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l378 lab=rb_s0}
C {sym/nfet.sym} 0 2100 0 0 {name=NRBS0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l379 lab=rb_s0}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l380 lab=band0}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l381 lab=vss}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l382 lab=vss}
C {devices/capa.sym} 120 2000 0 0 {name=CRB1 value="\{0.6116f*cscale\}" m=1}
C {devices/lab_pin.sym} 120 1970 0 0 {name=l383 lab=rxb}
C {devices/lab_pin.sym} 120 2030 0 0 {name=l384 lab=rb_s1}
C {sym/nfet.sym} 120 2100 0 0 {name=NRBS1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 140 2070 0 0 {name=l385 lab=rb_s1}
C {devices/lab_pin.sym} 100 2100 0 0 {name=l386 lab=band1}
C {devices/lab_pin.sym} 140 2130 0 0 {name=l387 lab=vss}
C {devices/lab_pin.sym} 140 2100 0 0 {name=l388 lab=vss}
C {devices/capa.sym} 240 2000 0 0 {name=CRB2 value="\{1.093f*cscale\}" m=1}
C {devices/lab_pin.sym} 240 1970 0 0 {name=l389 lab=rxb}
C {devices/lab_pin.sym} 240 2030 0 0 {name=l390 lab=rb_s2}
C {sym/nfet.sym} 240 2100 0 0 {name=NRBS2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 260 2070 0 0 {name=l391 lab=rb_s2}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l392 lab=band2}
C {devices/lab_pin.sym} 260 2130 0 0 {name=l393 lab=vss}
C {devices/lab_pin.sym} 260 2100 0 0 {name=l394 lab=vss}
C {devices/capa.sym} 360 2000 0 0 {name=CRB3 value="\{2.03f*cscale\}" m=1}
C {devices/lab_pin.sym} 360 1970 0 0 {name=l395 lab=rxb}
C {devices/lab_pin.sym} 360 2030 0 0 {name=l396 lab=rb_s3}
C {sym/nfet.sym} 360 2100 0 0 {name=NRBS3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 380 2070 0 0 {name=l397 lab=rb_s3}
C {devices/lab_pin.sym} 340 2100 0 0 {name=l398 lab=band3}
C {devices/lab_pin.sym} 380 2130 0 0 {name=l399 lab=vss}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l400 lab=vss}
C {devices/capa.sym} 480 2000 0 0 {name=CRB4 value="\{3.885f*cscale\}" m=1}
C {devices/lab_pin.sym} 480 1970 0 0 {name=l401 lab=rxb}
C {devices/lab_pin.sym} 480 2030 0 0 {name=l402 lab=rb_s4}
C {sym/nfet.sym} 480 2100 0 0 {name=NRBS4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 500 2070 0 0 {name=l403 lab=rb_s4}
C {devices/lab_pin.sym} 460 2100 0 0 {name=l404 lab=band4}
C {devices/lab_pin.sym} 500 2130 0 0 {name=l405 lab=vss}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l406 lab=vss}
C {devices/capa.sym} 600 2000 0 0 {name=CRB5 value="\{7.602f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 1970 0 0 {name=l407 lab=rxb}
C {devices/lab_pin.sym} 600 2030 0 0 {name=l408 lab=rb_s5}
C {sym/nfet.sym} 600 2100 0 0 {name=NRBS5 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l409 lab=rb_s5}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l410 lab=band5}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l411 lab=vss}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l412 lab=vss}
C {devices/capa.sym} 720 2000 0 0 {name=CRB6 value="\{15.06f*cscale\}" m=1}
C {devices/lab_pin.sym} 720 1970 0 0 {name=l413 lab=rxb}
C {devices/lab_pin.sym} 720 2030 0 0 {name=l414 lab=rb_s6}
C {sym/nfet.sym} 720 2100 0 0 {name=NRBS6 model=nmos_lvt nfin=64}
C {devices/lab_pin.sym} 740 2070 0 0 {name=l415 lab=rb_s6}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l416 lab=band6}
C {devices/lab_pin.sym} 740 2130 0 0 {name=l417 lab=vss}
C {devices/lab_pin.sym} 740 2100 0 0 {name=l418 lab=vss}
C {sym/pfet.sym} 1500 1200 0 0 {name=NLA1PE model=pmos_lvt nfin=15}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l419 lab=la1_pe}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l420 lab=vss}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l421 lab=vdd}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l422 lab=vdd}
C {sym/pfet.sym} 1500 1300 0 0 {name=NLA1PD model=pmos_lvt nfin=15}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l423 lab=la_1}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l424 lab=natn}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l425 lab=la1_pe}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l426 lab=vdd}
C {sym/nfet.sym} 1500 1400 0 0 {name=NLA1ND model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=l427 lab=la_1}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l428 lab=natn}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=l429 lab=la1_ne}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l430 lab=vss}
C {sym/nfet.sym} 1500 1500 0 0 {name=NLA1NE model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l431 lab=la1_ne}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l432 lab=vdd}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l433 lab=vss}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l434 lab=vss}
C {sym/pfet.sym} 1800 1200 0 0 {name=NLB1PE model=pmos_lvt nfin=15}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l435 lab=lb1_pe}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l436 lab=vss}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l437 lab=vdd}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l438 lab=vdd}
C {sym/pfet.sym} 1800 1300 0 0 {name=NLB1PD model=pmos_lvt nfin=15}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l439 lab=lb_1}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l440 lab=nat}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l441 lab=lb1_pe}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l442 lab=vdd}
C {sym/nfet.sym} 1800 1400 0 0 {name=NLB1ND model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l443 lab=lb_1}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l444 lab=nat}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l445 lab=lb1_ne}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=l446 lab=vss}
C {sym/nfet.sym} 1800 1500 0 0 {name=NLB1NE model=nmos_lvt nfin=15}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l447 lab=lb1_ne}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l448 lab=vdd}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l449 lab=vss}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l450 lab=vss}
T {dummy next stage on nat and natn: the input load that outp and outn see} 1500 1140 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2000 -700 0 0 {name=NN16P model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 2020 -730 0 0 {name=l451 lab=n16b}
C {devices/lab_pin.sym} 1980 -700 0 0 {name=l452 lab=n16}
C {devices/lab_pin.sym} 2020 -670 0 0 {name=l453 lab=vdd}
C {devices/lab_pin.sym} 2020 -700 0 0 {name=l454 lab=vdd}
C {sym/nfet.sym} 2000 -600 0 0 {name=NN16N model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2020 -630 0 0 {name=l455 lab=n16b}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l456 lab=n16}
C {devices/lab_pin.sym} 2020 -570 0 0 {name=l457 lab=vss}
C {devices/lab_pin.sym} 2020 -600 0 0 {name=l458 lab=vss}
C {sym/pfet.sym} 2200 -700 0 0 {name=NFENP1 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 2220 -730 0 0 {name=l459 lab=fen_mid}
C {devices/lab_pin.sym} 2180 -700 0 0 {name=l460 lab=sel}
C {devices/lab_pin.sym} 2220 -670 0 0 {name=l461 lab=vdd}
C {devices/lab_pin.sym} 2220 -700 0 0 {name=l462 lab=vdd}
C {sym/pfet.sym} 2200 -600 0 0 {name=NFENP2 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 2220 -630 0 0 {name=l463 lab=fen}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l464 lab=n16b}
C {devices/lab_pin.sym} 2220 -570 0 0 {name=l465 lab=fen_mid}
C {devices/lab_pin.sym} 2220 -600 0 0 {name=l466 lab=vdd}
C {sym/nfet.sym} 2350 -700 0 0 {name=NFENN1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2370 -730 0 0 {name=l467 lab=fen}
C {devices/lab_pin.sym} 2330 -700 0 0 {name=l468 lab=sel}
C {devices/lab_pin.sym} 2370 -670 0 0 {name=l469 lab=vss}
C {devices/lab_pin.sym} 2370 -700 0 0 {name=l470 lab=vss}
C {sym/nfet.sym} 2350 -600 0 0 {name=NFENN2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2370 -630 0 0 {name=l471 lab=fen}
C {devices/lab_pin.sym} 2330 -600 0 0 {name=l472 lab=n16b}
C {devices/lab_pin.sym} 2370 -570 0 0 {name=l473 lab=vss}
C {devices/lab_pin.sym} 2370 -600 0 0 {name=l474 lab=vss}
C {sym/pfet.sym} 2500 -700 0 0 {name=NFENBP model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 2520 -730 0 0 {name=l475 lab=fenb}
C {devices/lab_pin.sym} 2480 -700 0 0 {name=l476 lab=fen}
C {devices/lab_pin.sym} 2520 -670 0 0 {name=l477 lab=vdd}
C {devices/lab_pin.sym} 2520 -700 0 0 {name=l478 lab=vdd}
C {sym/nfet.sym} 2500 -600 0 0 {name=NFENBN model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2520 -630 0 0 {name=l479 lab=fenb}
C {devices/lab_pin.sym} 2480 -600 0 0 {name=l480 lab=fen}
C {devices/lab_pin.sym} 2520 -570 0 0 {name=l481 lab=vss}
C {devices/lab_pin.sym} 2520 -600 0 0 {name=l482 lab=vss}
C {sym/pfet.sym} 2000 0 0 0 {name=NFAPD model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l483 lab=fa_p}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l484 lab=fbp}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l485 lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l486 lab=vdd}
C {sym/pfet.sym} 2000 100 0 0 {name=NFAPE model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l487 lab=xa}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l488 lab=fenb}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l489 lab=fa_p}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l490 lab=vdd}
C {sym/nfet.sym} 2000 200 0 0 {name=NFANE model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l491 lab=xa}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l492 lab=fen}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l493 lab=fa_n}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l494 lab=vss}
C {sym/nfet.sym} 2000 300 0 0 {name=NFAND model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l495 lab=fa_n}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l496 lab=fbp}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l497 lab=foot}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l498 lab=vss}
C {sym/pfet.sym} 2150 0 0 0 {name=NFBPD model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 2170 -30 0 0 {name=l499 lab=fb_p}
C {devices/lab_pin.sym} 2130 0 0 0 {name=l500 lab=fbn}
C {devices/lab_pin.sym} 2170 30 0 0 {name=l501 lab=vdd}
C {devices/lab_pin.sym} 2170 0 0 0 {name=l502 lab=vdd}
C {sym/pfet.sym} 2150 100 0 0 {name=NFBPE model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 2170 70 0 0 {name=l503 lab=xb}
C {devices/lab_pin.sym} 2130 100 0 0 {name=l504 lab=fenb}
C {devices/lab_pin.sym} 2170 130 0 0 {name=l505 lab=fb_p}
C {devices/lab_pin.sym} 2170 100 0 0 {name=l506 lab=vdd}
C {sym/nfet.sym} 2150 200 0 0 {name=NFBNE model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 2170 170 0 0 {name=l507 lab=xb}
C {devices/lab_pin.sym} 2130 200 0 0 {name=l508 lab=fen}
C {devices/lab_pin.sym} 2170 230 0 0 {name=l509 lab=fb_n}
C {devices/lab_pin.sym} 2170 200 0 0 {name=l510 lab=vss}
C {sym/nfet.sym} 2150 300 0 0 {name=NFBND model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 2170 270 0 0 {name=l511 lab=fb_n}
C {devices/lab_pin.sym} 2130 300 0 0 {name=l512 lab=fbn}
C {devices/lab_pin.sym} 2170 330 0 0 {name=l513 lab=foot}
C {devices/lab_pin.sym} 2170 300 0 0 {name=l514 lab=vss}
C {sym/nfet.sym} 2300 300 0 0 {name=NF16 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2320 270 0 0 {name=l515 lab=foot}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l516 lab=n16}
C {devices/lab_pin.sym} 2320 330 0 0 {name=l517 lab=vss}
C {devices/lab_pin.sym} 2320 300 0 0 {name=l518 lab=vss}
C {sym/pfet.sym} 2000 1200 0 0 {name=NRFAPD model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l519 lab=rfa_p}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l520 lab=fbp}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l521 lab=vdd}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l522 lab=vdd}
C {sym/pfet.sym} 2000 1300 0 0 {name=NRFAPE model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l523 lab=rxa}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l524 lab=n16b}
C {devices/lab_pin.sym} 2020 1330 0 0 {name=l525 lab=rfa_p}
C {devices/lab_pin.sym} 2020 1300 0 0 {name=l526 lab=vdd}
C {sym/nfet.sym} 2000 1400 0 0 {name=NRFANE model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l527 lab=rxa}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l528 lab=n16}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l529 lab=rfa_n}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l530 lab=vss}
C {sym/nfet.sym} 2000 1500 0 0 {name=NRFAND model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l531 lab=rfa_n}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l532 lab=fbp}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l533 lab=rfoot}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l534 lab=vss}
C {sym/pfet.sym} 2150 1200 0 0 {name=NRFBPD model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 2170 1170 0 0 {name=l535 lab=rfb_p}
C {devices/lab_pin.sym} 2130 1200 0 0 {name=l536 lab=fbn}
C {devices/lab_pin.sym} 2170 1230 0 0 {name=l537 lab=vdd}
C {devices/lab_pin.sym} 2170 1200 0 0 {name=l538 lab=vdd}
C {sym/pfet.sym} 2150 1300 0 0 {name=NRFBPE model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 2170 1270 0 0 {name=l539 lab=rxb}
C {devices/lab_pin.sym} 2130 1300 0 0 {name=l540 lab=n16b}
C {devices/lab_pin.sym} 2170 1330 0 0 {name=l541 lab=rfb_p}
C {devices/lab_pin.sym} 2170 1300 0 0 {name=l542 lab=vdd}
C {sym/nfet.sym} 2150 1400 0 0 {name=NRFBNE model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 2170 1370 0 0 {name=l543 lab=rxb}
C {devices/lab_pin.sym} 2130 1400 0 0 {name=l544 lab=n16}
C {devices/lab_pin.sym} 2170 1430 0 0 {name=l545 lab=rfb_n}
C {devices/lab_pin.sym} 2170 1400 0 0 {name=l546 lab=vss}
C {sym/nfet.sym} 2150 1500 0 0 {name=NRFBND model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 2170 1470 0 0 {name=l547 lab=rfb_n}
C {devices/lab_pin.sym} 2130 1500 0 0 {name=l548 lab=fbn}
C {devices/lab_pin.sym} 2170 1530 0 0 {name=l549 lab=rfoot}
C {devices/lab_pin.sym} 2170 1500 0 0 {name=l550 lab=vss}
C {sym/nfet.sym} 2300 1500 0 0 {name=NRF16 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2320 1470 0 0 {name=l551 lab=rfoot}
C {devices/lab_pin.sym} 2280 1500 0 0 {name=l552 lab=n16}
C {devices/lab_pin.sym} 2320 1530 0 0 {name=l553 lab=vss}
C {devices/lab_pin.sym} 2320 1500 0 0 {name=l554 lab=vss}
C {sym/pfet.sym} 2000 2000 0 0 {name=NLA2PD model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 2020 1970 0 0 {name=l555 lab=la2_p}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l556 lab=natn}
C {devices/lab_pin.sym} 2020 2030 0 0 {name=l557 lab=vdd}
C {devices/lab_pin.sym} 2020 2000 0 0 {name=l558 lab=vdd}
C {sym/pfet.sym} 2000 2100 0 0 {name=NLA2PE model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=l559 lab=la_1}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l560 lab=n16b}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l561 lab=la2_p}
C {devices/lab_pin.sym} 2020 2100 0 0 {name=l562 lab=vdd}
C {sym/nfet.sym} 2000 2200 0 0 {name=NLA2NE model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 2020 2170 0 0 {name=l563 lab=la_1}
C {devices/lab_pin.sym} 1980 2200 0 0 {name=l564 lab=n16}
C {devices/lab_pin.sym} 2020 2230 0 0 {name=l565 lab=la2_n}
C {devices/lab_pin.sym} 2020 2200 0 0 {name=l566 lab=vss}
C {sym/nfet.sym} 2000 2300 0 0 {name=NLA2ND model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 2020 2270 0 0 {name=l567 lab=la2_n}
C {devices/lab_pin.sym} 1980 2300 0 0 {name=l568 lab=natn}
C {devices/lab_pin.sym} 2020 2330 0 0 {name=l569 lab=vss}
C {devices/lab_pin.sym} 2020 2300 0 0 {name=l570 lab=vss}
C {sym/pfet.sym} 2150 2000 0 0 {name=NLB2PD model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 2170 1970 0 0 {name=l571 lab=lb2_p}
C {devices/lab_pin.sym} 2130 2000 0 0 {name=l572 lab=nat}
C {devices/lab_pin.sym} 2170 2030 0 0 {name=l573 lab=vdd}
C {devices/lab_pin.sym} 2170 2000 0 0 {name=l574 lab=vdd}
C {sym/pfet.sym} 2150 2100 0 0 {name=NLB2PE model=pmos_lvt nfin=7}
C {devices/lab_pin.sym} 2170 2070 0 0 {name=l575 lab=lb_1}
C {devices/lab_pin.sym} 2130 2100 0 0 {name=l576 lab=n16b}
C {devices/lab_pin.sym} 2170 2130 0 0 {name=l577 lab=lb2_p}
C {devices/lab_pin.sym} 2170 2100 0 0 {name=l578 lab=vdd}
C {sym/nfet.sym} 2150 2200 0 0 {name=NLB2NE model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 2170 2170 0 0 {name=l579 lab=lb_1}
C {devices/lab_pin.sym} 2130 2200 0 0 {name=l580 lab=n16}
C {devices/lab_pin.sym} 2170 2230 0 0 {name=l581 lab=lb2_n}
C {devices/lab_pin.sym} 2170 2200 0 0 {name=l582 lab=vss}
C {sym/nfet.sym} 2150 2300 0 0 {name=NLB2ND model=nmos_lvt nfin=7}
C {devices/lab_pin.sym} 2170 2270 0 0 {name=l583 lab=lb2_n}
C {devices/lab_pin.sym} 2130 2300 0 0 {name=l584 lab=nat}
C {devices/lab_pin.sym} 2170 2330 0 0 {name=l585 lab=vss}
C {devices/lab_pin.sym} 2170 2300 0 0 {name=l586 lab=vss}
T {n16 branch 7 fins beside the 15-fin ring branch, and 4 more footer fins: x16 runs 1.26 to 1.39 times faster from band 0 to band 127} 1600 -160 0 0 0.15 0.15 {}
T {enables next to xa and xb, so the branch adds only their drains while n16 is low} 1600 -140 0 0 0.15 0.15 {}
T {n16 inverter 1 fin: a static level} 1600 -340 0 0 0.15 0.15 {}
T {reference branch: data at the rails, enables at xa and xb, so reference edges stay off the ring nodes while sel is low} 0 -120 0 0 0.15 0.15 {}
T {its pull-down shares the vctrl footer with the ring branch, so the stages after an injected edge see a ring edge} 0 -100 0 0 0.15 0.15 {}
T {fen is n16 and not sel, timed as selb and seld: 4 and 2 fins for the nor, 4 for its inverter} 2000 -760 0 0 0.15 0.15 {}
T {nat replica: its own n16 branch on n16 directly, and the n16 branch's data gates on the dummy next stage} 2000 1140 0 0 0.15 0.15 {}
