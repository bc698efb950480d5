v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=nat}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=refp}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=sel}
C {devices/opin.sym} -400 150 0 0 {name=p6 lab=inj_early}
T {replica of the mux held on its reference branch: the devices, capacitors and output loads of bc_ring_inj} 0 -200 0 0 0.15 0.15 {}
T {under their names there, with sel high (enables on, ring branch off), ring inputs as at the injected edge} 0 -180 0 0 0.15 0.15 {}
T {band switches off and vctrl at mid-supply, because the detector has neither port} 0 -160 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 0 0 0 {name=NRAPE model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ra_pe}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 150 0 0 0 {name=NRAPD model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 170 -30 0 1 {name=l5 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 130 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 30 0 1 {name=l7 sig_type=std_logic lab=ra_pe}
C {devices/lab_pin.sym} 170 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 300 0 0 0 {name=NRAND model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=ra_ne}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 450 0 0 0 {name=NRANE model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l13 sig_type=std_logic lab=ra_ne}
C {devices/lab_pin.sym} 430 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 30 0 1 {name=l15 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 470 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 0 0 0 {name=NQAPE model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=qa_pe}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 750 0 0 0 {name=NQAPD model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l21 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 730 0 0 0 {name=l22 sig_type=std_logic lab=refn_local}
C {devices/lab_pin.sym} 770 30 0 1 {name=l23 sig_type=std_logic lab=qa_pe}
C {devices/lab_pin.sym} 770 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 900 0 0 0 {name=NQAND model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l25 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=refn_local}
C {devices/lab_pin.sym} 920 30 0 1 {name=l27 sig_type=std_logic lab=qa_ne}
C {devices/lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1050 0 0 0 {name=NQANE model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 1070 -30 0 1 {name=l29 sig_type=std_logic lab=qa_ne}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1070 30 0 1 {name=l31 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1070 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1200 0 0 0 {name=NRBPE model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l33 sig_type=std_logic lab=rb_pe}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1350 0 0 0 {name=NRBPD model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 1370 -30 0 1 {name=l37 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1370 30 0 1 {name=l39 sig_type=std_logic lab=rb_pe}
C {devices/lab_pin.sym} 1370 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1500 0 0 0 {name=NRBND model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l41 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l43 sig_type=std_logic lab=rb_ne}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1650 0 0 0 {name=NRBNE model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 1670 -30 0 1 {name=l45 sig_type=std_logic lab=rb_ne}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 30 0 1 {name=l47 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1670 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 120 0 0 {name=NQBPE model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 20 90 0 1 {name=l49 sig_type=std_logic lab=qb_pe}
C {devices/lab_pin.sym} -20 120 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 120 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 150 120 0 0 {name=NQBPD model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 170 90 0 1 {name=l53 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 130 120 0 0 {name=l54 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 170 150 0 1 {name=l55 sig_type=std_logic lab=qb_pe}
C {devices/lab_pin.sym} 170 120 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 300 120 0 0 {name=NQBND model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 320 90 0 1 {name=l57 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 280 120 0 0 {name=l58 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 320 150 0 1 {name=l59 sig_type=std_logic lab=qb_ne}
C {devices/lab_pin.sym} 320 120 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 450 120 0 0 {name=NQBNE model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 470 90 0 1 {name=l61 sig_type=std_logic lab=qb_ne}
C {devices/lab_pin.sym} 430 120 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 150 0 1 {name=l63 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 470 120 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 120 0 0 {name=NFF model=nmos_lvt nfin=12}
C {devices/lab_pin.sym} 620 90 0 1 {name=l65 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 580 120 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 150 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 120 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 750 120 0 0 {name=NFC model=nmos_lvt nfin=40}
C {devices/lab_pin.sym} 770 90 0 1 {name=l69 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 730 120 0 0 {name=l70 sig_type=std_logic lab=control}
C {devices/lab_pin.sym} 770 150 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 120 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 900 120 0 0 {name=NKAP model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 920 90 0 1 {name=l73 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 880 120 0 0 {name=l74 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 920 150 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 120 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1050 120 0 0 {name=NKAN model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 1070 90 0 1 {name=l77 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1030 120 0 0 {name=l78 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1070 150 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 120 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1200 120 0 0 {name=NKBP model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l81 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l82 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1350 120 0 0 {name=NKBN model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 1370 90 0 1 {name=l85 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1330 120 0 0 {name=l86 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1370 150 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 120 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1500 120 0 0 {name=NBAP model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l89 sig_type=std_logic lab=injn}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l90 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1650 120 0 0 {name=NBAN model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 1670 90 0 1 {name=l93 sig_type=std_logic lab=injn}
C {devices/lab_pin.sym} 1630 120 0 0 {name=l94 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1670 150 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 120 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 240 0 0 {name=NBBP model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 20 210 0 1 {name=l97 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} -20 240 0 0 {name=l98 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 20 270 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 240 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 150 240 0 0 {name=NBBN model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 170 210 0 1 {name=l101 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 130 240 0 0 {name=l102 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 170 270 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 240 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 240 0 0 {name=NAS0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 320 210 0 1 {name=l105 sig_type=std_logic lab=a_s0}
C {devices/lab_pin.sym} 280 240 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 270 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 240 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 450 240 0 0 {name=NAS1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 470 210 0 1 {name=l109 sig_type=std_logic lab=a_s1}
C {devices/lab_pin.sym} 430 240 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 270 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 240 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 600 240 0 0 {name=NAS2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 620 210 0 1 {name=l113 sig_type=std_logic lab=a_s2}
C {devices/lab_pin.sym} 580 240 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 270 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 240 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 750 240 0 0 {name=NAS3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 770 210 0 1 {name=l117 sig_type=std_logic lab=a_s3}
C {devices/lab_pin.sym} 730 240 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 270 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 240 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 900 240 0 0 {name=NAS4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 920 210 0 1 {name=l121 sig_type=std_logic lab=a_s4}
C {devices/lab_pin.sym} 880 240 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 270 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 240 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1050 240 0 0 {name=NAS5 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 1070 210 0 1 {name=l125 sig_type=std_logic lab=a_s5}
C {devices/lab_pin.sym} 1030 240 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 270 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 240 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 240 0 0 {name=NAS6 model=nmos_lvt nfin=64}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l129 sig_type=std_logic lab=a_s6}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1350 240 0 0 {name=NBS0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1370 210 0 1 {name=l133 sig_type=std_logic lab=b_s0}
C {devices/lab_pin.sym} 1330 240 0 0 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 270 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 240 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1500 240 0 0 {name=NBS1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l137 sig_type=std_logic lab=b_s1}
C {devices/lab_pin.sym} 1480 240 0 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 240 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1650 240 0 0 {name=NBS2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1670 210 0 1 {name=l141 sig_type=std_logic lab=b_s2}
C {devices/lab_pin.sym} 1630 240 0 0 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 270 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 240 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 360 0 0 {name=NBS3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 330 0 1 {name=l145 sig_type=std_logic lab=b_s3}
C {devices/lab_pin.sym} -20 360 0 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 390 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 360 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 150 360 0 0 {name=NBS4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 170 330 0 1 {name=l149 sig_type=std_logic lab=b_s4}
C {devices/lab_pin.sym} 130 360 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 390 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 360 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 360 0 0 {name=NBS5 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 320 330 0 1 {name=l153 sig_type=std_logic lab=b_s5}
C {devices/lab_pin.sym} 280 360 0 0 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 390 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 360 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 450 360 0 0 {name=NBS6 model=nmos_lvt nfin=64}
C {devices/lab_pin.sym} 470 330 0 1 {name=l157 sig_type=std_logic lab=b_s6}
C {devices/lab_pin.sym} 430 360 0 0 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 390 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 360 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 600 360 0 0 {name=NLA1PE model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 620 330 0 1 {name=l161 sig_type=std_logic lab=la1_pe}
C {devices/lab_pin.sym} 580 360 0 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 390 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 360 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 750 360 0 0 {name=NLA1PD model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 770 330 0 1 {name=l165 sig_type=std_logic lab=la_1}
C {devices/lab_pin.sym} 730 360 0 0 {name=l166 sig_type=std_logic lab=injn}
C {devices/lab_pin.sym} 770 390 0 1 {name=l167 sig_type=std_logic lab=la1_pe}
C {devices/lab_pin.sym} 770 360 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 900 360 0 0 {name=NLA1ND model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 920 330 0 1 {name=l169 sig_type=std_logic lab=la_1}
C {devices/lab_pin.sym} 880 360 0 0 {name=l170 sig_type=std_logic lab=injn}
C {devices/lab_pin.sym} 920 390 0 1 {name=l171 sig_type=std_logic lab=la1_ne}
C {devices/lab_pin.sym} 920 360 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1050 360 0 0 {name=NLA1NE model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 1070 330 0 1 {name=l173 sig_type=std_logic lab=la1_ne}
C {devices/lab_pin.sym} 1030 360 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1070 390 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 360 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1200 360 0 0 {name=NLB1PE model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l177 sig_type=std_logic lab=lb1_pe}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 360 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1350 360 0 0 {name=NLB1PD model=pmos_lvt nfin=20}
C {devices/lab_pin.sym} 1370 330 0 1 {name=l181 sig_type=std_logic lab=lb_1}
C {devices/lab_pin.sym} 1330 360 0 0 {name=l182 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 1370 390 0 1 {name=l183 sig_type=std_logic lab=lb1_pe}
C {devices/lab_pin.sym} 1370 360 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1500 360 0 0 {name=NLB1ND model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l185 sig_type=std_logic lab=lb_1}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l186 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l187 sig_type=std_logic lab=lb1_ne}
C {devices/lab_pin.sym} 1520 360 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1650 360 0 0 {name=NLB1NE model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 1670 330 0 1 {name=l189 sig_type=std_logic lab=lb1_ne}
C {devices/lab_pin.sym} 1630 360 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1670 390 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 360 0 1 {name=l192 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 600 0 0 {name=CFA value="\{1.265f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l193 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 0 630 0 0 {name=l194 sig_type=std_logic lab=vss}
C {devices/capa.sym} 120 600 0 0 {name=CFB value="\{1.265f*cscale\}" m=1}
C {devices/lab_pin.sym} 120 570 0 0 {name=l195 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 120 630 0 0 {name=l196 sig_type=std_logic lab=vss}
C {devices/capa.sym} 240 600 0 0 {name=CA0 value="\{0.3733f*cscale\}" m=1}
C {devices/lab_pin.sym} 240 570 0 0 {name=l197 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 240 630 0 0 {name=l198 sig_type=std_logic lab=a_s0}
C {devices/capa.sym} 360 600 0 0 {name=CA1 value="\{0.624f*cscale\}" m=1}
C {devices/lab_pin.sym} 360 570 0 0 {name=l199 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 360 630 0 0 {name=l200 sig_type=std_logic lab=a_s1}
C {devices/capa.sym} 480 600 0 0 {name=CA2 value="\{1.107f*cscale\}" m=1}
C {devices/lab_pin.sym} 480 570 0 0 {name=l201 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 480 630 0 0 {name=l202 sig_type=std_logic lab=a_s2}
C {devices/capa.sym} 600 600 0 0 {name=CA3 value="\{2.063f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l203 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 600 630 0 0 {name=l204 sig_type=std_logic lab=a_s3}
C {devices/capa.sym} 720 600 0 0 {name=CA4 value="\{3.962f*cscale\}" m=1}
C {devices/lab_pin.sym} 720 570 0 0 {name=l205 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 720 630 0 0 {name=l206 sig_type=std_logic lab=a_s4}
C {devices/capa.sym} 840 600 0 0 {name=CA5 value="\{7.755f*cscale\}" m=1}
C {devices/lab_pin.sym} 840 570 0 0 {name=l207 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 840 630 0 0 {name=l208 sig_type=std_logic lab=a_s5}
C {devices/capa.sym} 960 600 0 0 {name=CA6 value="\{15.331f*cscale\}" m=1}
C {devices/lab_pin.sym} 960 570 0 0 {name=l209 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 960 630 0 0 {name=l210 sig_type=std_logic lab=a_s6}
C {devices/capa.sym} 1080 600 0 0 {name=CB0 value="\{0.3733f*cscale\}" m=1}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l211 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1080 630 0 0 {name=l212 sig_type=std_logic lab=b_s0}
C {devices/capa.sym} 1200 600 0 0 {name=CB1 value="\{0.624f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l213 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l214 sig_type=std_logic lab=b_s1}
C {devices/capa.sym} 1320 600 0 0 {name=CB2 value="\{1.107f*cscale\}" m=1}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l215 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l216 sig_type=std_logic lab=b_s2}
C {devices/capa.sym} 1440 600 0 0 {name=CB3 value="\{2.063f*cscale\}" m=1}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l217 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1440 630 0 0 {name=l218 sig_type=std_logic lab=b_s3}
C {devices/capa.sym} 1560 600 0 0 {name=CB4 value="\{3.962f*cscale\}" m=1}
C {devices/lab_pin.sym} 1560 570 0 0 {name=l219 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1560 630 0 0 {name=l220 sig_type=std_logic lab=b_s4}
C {devices/capa.sym} 1680 600 0 0 {name=CB5 value="\{7.755f*cscale\}" m=1}
C {devices/lab_pin.sym} 1680 570 0 0 {name=l221 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1680 630 0 0 {name=l222 sig_type=std_logic lab=b_s5}
C {devices/capa.sym} 0 700 0 0 {name=CB6 value="\{15.331f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l223 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 0 730 0 0 {name=l224 sig_type=std_logic lab=b_s6}
T {refn from refp through one inverter sized like the reference buffer's driver} 2000 -100 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2000 0 0 0 {name=NPrefn model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l225 sig_type=std_logic lab=refn_local}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l226 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 2000 100 0 0 {name=NNrefn model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l229 sig_type=std_logic lab=refn_local}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l230 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l232 sig_type=std_logic lab=vss}
T {100 kOhm divider: mid-supply for the footer in place of vctrl} 2000 200 0 0 0.15 0.15 {}
C {devices/res.sym} 2000 260 0 0 {name=Rcontrol_top value="\{100k*rscale\}" m=1}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 290 0 0 {name=l234 sig_type=std_logic lab=control}
C {devices/res.sym} 2000 360 0 0 {name=Rcontrol_bottom value="\{100k*rscale\}" m=1}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l235 sig_type=std_logic lab=control}
C {devices/lab_pin.sym} 2000 390 0 0 {name=l236 sig_type=std_logic lab=vss}
T {the select generator's gates on nat, so inj carries what nat carries} 2000 440 0 0 0.15 0.15 {}
C {sym/DLLx1_ASAP7_75t_L.sym} 2000 520 0 0 {name=Xload_latch}
C {devices/lab_pin.sym} 2000 580 0 0 {name=l237 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 480 0 0 {name=l238 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 520 0 0 {name=l239 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 1940 540 0 0 {name=l240 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 520 0 1 {name=l241 sig_type=std_logic lab=load_latch}
C {sym/AND2x2_ASAP7_75t_L.sym} 2200 520 0 0 {name=Xload_gate}
C {devices/lab_pin.sym} 2200 580 0 0 {name=l242 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2200 480 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 520 0 0 {name=l244 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 540 0 0 {name=l245 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 2260 520 0 1 {name=l246 sig_type=std_logic lab=load_gate}
T {both edges gated by sel through equal gates, so only the injected edge and its natural edge meet} 2600 -100 0 0 0.15 0.15 {}
C {sym/AND2x2_ASAP7_75t_L.sym} 2600 0 0 0 {name=Xarm_inj}
C {devices/lab_pin.sym} 2600 60 0 0 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2600 -40 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l249 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 2540 20 0 0 {name=l250 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 2660 0 0 1 {name=l251 sig_type=std_logic lab=inj_armed}
C {sym/AND2x2_ASAP7_75t_L.sym} 2600 200 0 0 {name=Xarm_nat}
C {devices/lab_pin.sym} 2600 260 0 0 {name=l252 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2600 160 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 200 0 0 {name=l254 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 2540 220 0 0 {name=l255 sig_type=std_logic lab=nat}
C {devices/lab_pin.sym} 2660 200 0 1 {name=l256 sig_type=std_logic lab=nat_armed}
T {mutex of two equal NANDs: the first rising input wins, and the pair is symmetric by construction} 2600 380 0 0 0.15 0.15 {}
C {sym/NAND2xp5_ASAP7_75t_L.sym} 2800 0 0 0 {name=Xwin_inj}
C {devices/lab_pin.sym} 2800 60 0 0 {name=l257 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2800 -40 0 0 {name=l258 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2740 0 0 0 {name=l259 sig_type=std_logic lab=inj_armed}
C {devices/lab_pin.sym} 2740 20 0 0 {name=l260 sig_type=std_logic lab=nat_first}
C {devices/lab_pin.sym} 2860 0 0 1 {name=l261 sig_type=std_logic lab=inj_first}
C {sym/NAND2xp5_ASAP7_75t_L.sym} 2800 200 0 0 {name=Xwin_nat}
C {devices/lab_pin.sym} 2800 260 0 0 {name=l262 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2800 160 0 0 {name=l263 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2740 200 0 0 {name=l264 sig_type=std_logic lab=nat_armed}
C {devices/lab_pin.sym} 2740 220 0 0 {name=l265 sig_type=std_logic lab=inj_first}
C {devices/lab_pin.sym} 2860 200 0 1 {name=l266 sig_type=std_logic lab=nat_first}
T {read once both edges are in, two inverters after the later one and before sel falls} 2600 560 0 0 0.15 0.15 {}
C {sym/AND2x2_ASAP7_75t_L.sym} 2600 600 0 0 {name=Xboth}
C {devices/lab_pin.sym} 2600 660 0 0 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2600 560 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 600 0 0 {name=l269 sig_type=std_logic lab=nat_armed}
C {devices/lab_pin.sym} 2540 620 0 0 {name=l270 sig_type=std_logic lab=inj_armed}
C {devices/lab_pin.sym} 2660 600 0 1 {name=l271 sig_type=std_logic lab=both}
C {sym/INVxp67_ASAP7_75t_L.sym} 2800 600 0 0 {name=Xread_delay}
C {devices/lab_pin.sym} 2800 660 0 0 {name=l272 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2800 560 0 0 {name=l273 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2740 600 0 0 {name=l274 sig_type=std_logic lab=both}
C {devices/lab_pin.sym} 2860 600 0 1 {name=l275 sig_type=std_logic lab=both_b}
C {sym/INVxp67_ASAP7_75t_L.sym} 3000 600 0 0 {name=Xread}
C {devices/lab_pin.sym} 3000 660 0 0 {name=l276 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3000 560 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2940 600 0 0 {name=l278 sig_type=std_logic lab=both_b}
C {devices/lab_pin.sym} 3060 600 0 1 {name=l279 sig_type=std_logic lab=read}
T {inj_first low means the injected edge won: QN gives inj_early, held to the next injection} 3000 -100 0 0 0.15 0.15 {}
C {sym/DFFHQNx1_ASAP7_75t_L.sym} 3000 0 0 0 {name=Xearly}
C {devices/lab_pin.sym} 3000 80 0 0 {name=l280 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3000 -40 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2940 0 0 0 {name=l282 sig_type=std_logic lab=read}
C {devices/lab_pin.sym} 2940 20 0 0 {name=l283 sig_type=std_logic lab=inj_first}
C {devices/lab_pin.sym} 3060 0 0 1 {name=l284 sig_type=std_logic lab=inj_early}
T {equal flop on the other output keeps the mutex balanced} 3000 160 0 0 0.15 0.15 {}
C {sym/DFFHQNx1_ASAP7_75t_L.sym} 3000 200 0 0 {name=Xbalance}
C {devices/lab_pin.sym} 3000 280 0 0 {name=l285 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3000 160 0 0 {name=l286 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2940 200 0 0 {name=l287 sig_type=std_logic lab=read}
C {devices/lab_pin.sym} 2940 220 0 0 {name=l288 sig_type=std_logic lab=nat_first}
C {devices/lab_pin.sym} 3060 200 0 1 {name=l289 sig_type=std_logic lab=nat_early}
