v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=vctrl}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=vctrl_high}
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=vctrl_low}
T {divider taps at 0.667 and 0.36 vdd, 1.2 uA at tt. The low tap sits above 1/3 because the p pair trips 0.01 to 0.03 vdd below its reference, most at 125 C} 0 -70 0 0 0.2 0.2 {}
C {devices/res.sym} 0 0 0 0 {name=R1 value="\{200k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=th_high}
C {devices/res.sym} 160 0 0 0 {name=R2 value="\{184k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l3 lab=th_high}
C {devices/lab_pin.sym} 160 30 0 0 {name=l4 lab=th_low}
C {devices/res.sym} 320 0 0 0 {name=R3 value="\{216k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=th_low}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=vss}
T {high side: n pair on 2-fin gates, about 0.3 fF on vctrl, tail resistor sets about 2 uA} 0 130 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 240 0 0 {name=Nh_in model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 210 0 0 {name=l7 lab=mh_gate}
C {devices/lab_pin.sym} -20 240 0 1 {name=l8 lab=vctrl}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=tail_h}
C {devices/lab_pin.sym} 20 240 0 0 {name=l10 lab=vss}
C {sym/nfet.sym} 160 240 0 0 {name=Nh_ref model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 180 210 0 0 {name=l11 lab=oh}
C {devices/lab_pin.sym} 140 240 0 1 {name=l12 lab=th_high}
C {devices/lab_pin.sym} 180 270 0 0 {name=l13 lab=tail_h}
C {devices/lab_pin.sym} 180 240 0 0 {name=l14 lab=vss}
C {devices/res.sym} 320 240 0 0 {name=Rh_tail value="\{100k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 320 210 0 0 {name=l15 lab=tail_h}
C {devices/lab_pin.sym} 320 270 0 0 {name=l16 lab=vss}
C {sym/pfet.sym} 480 240 0 0 {name=Nh_diode model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 210 0 0 {name=l17 lab=mh_gate}
C {devices/lab_pin.sym} 460 240 0 1 {name=l18 lab=mh_gate}
C {devices/lab_pin.sym} 500 270 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 500 240 0 0 {name=l20 lab=vdd}
C {sym/pfet.sym} 640 240 0 0 {name=Nh_mirror model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 210 0 0 {name=l21 lab=oh}
C {devices/lab_pin.sym} 620 240 0 1 {name=l22 lab=mh_gate}
C {devices/lab_pin.sym} 660 270 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 660 240 0 0 {name=l24 lab=vdd}
C {sym/pfet.sym} 800 240 0 0 {name=Nh_inv1p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 210 0 0 {name=l25 lab=oh_n}
C {devices/lab_pin.sym} 780 240 0 1 {name=l26 lab=oh}
C {devices/lab_pin.sym} 820 270 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 820 240 0 0 {name=l28 lab=vdd}
C {sym/nfet.sym} 960 240 0 0 {name=Nh_inv1n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 980 210 0 0 {name=l29 lab=oh_n}
C {devices/lab_pin.sym} 940 240 0 1 {name=l30 lab=oh}
C {devices/lab_pin.sym} 980 270 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 980 240 0 0 {name=l32 lab=vss}
C {sym/pfet.sym} 1120 240 0 0 {name=Nh_inv2p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1140 210 0 0 {name=l33 lab=vctrl_high}
C {devices/lab_pin.sym} 1100 240 0 1 {name=l34 lab=oh_n}
C {devices/lab_pin.sym} 1140 270 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1140 240 0 0 {name=l36 lab=vdd}
C {sym/nfet.sym} 1280 240 0 0 {name=Nh_inv2n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1300 210 0 0 {name=l37 lab=vctrl_high}
C {devices/lab_pin.sym} 1260 240 0 1 {name=l38 lab=oh_n}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l40 lab=vss}
T {low side: p pair, since 1/3 vdd leaves an n pair no headroom} 0 370 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 480 0 0 {name=Nl_in model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 450 0 0 {name=l41 lab=ml_out}
C {devices/lab_pin.sym} -20 480 0 1 {name=l42 lab=vctrl}
C {devices/lab_pin.sym} 20 510 0 0 {name=l43 lab=tail_l}
C {devices/lab_pin.sym} 20 480 0 0 {name=l44 lab=vdd}
C {sym/pfet.sym} 160 480 0 0 {name=Nl_ref model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 180 450 0 0 {name=l45 lab=ml_gate}
C {devices/lab_pin.sym} 140 480 0 1 {name=l46 lab=th_low}
C {devices/lab_pin.sym} 180 510 0 0 {name=l47 lab=tail_l}
C {devices/lab_pin.sym} 180 480 0 0 {name=l48 lab=vdd}
C {devices/res.sym} 320 480 0 0 {name=Rl_tail value="\{100k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 320 450 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 320 510 0 0 {name=l50 lab=tail_l}
C {sym/nfet.sym} 480 480 0 0 {name=Nl_diode model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 450 0 0 {name=l51 lab=ml_gate}
C {devices/lab_pin.sym} 460 480 0 1 {name=l52 lab=ml_gate}
C {devices/lab_pin.sym} 500 510 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 500 480 0 0 {name=l54 lab=vss}
C {sym/nfet.sym} 640 480 0 0 {name=Nl_mirror model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 450 0 0 {name=l55 lab=ml_out}
C {devices/lab_pin.sym} 620 480 0 1 {name=l56 lab=ml_gate}
C {devices/lab_pin.sym} 660 510 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 660 480 0 0 {name=l58 lab=vss}
C {sym/pfet.sym} 800 480 0 0 {name=Nl_inv1p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 450 0 0 {name=l59 lab=ol_n}
C {devices/lab_pin.sym} 780 480 0 1 {name=l60 lab=ml_out}
C {devices/lab_pin.sym} 820 510 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 820 480 0 0 {name=l62 lab=vdd}
C {sym/nfet.sym} 960 480 0 0 {name=Nl_inv1n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 980 450 0 0 {name=l63 lab=ol_n}
C {devices/lab_pin.sym} 940 480 0 1 {name=l64 lab=ml_out}
C {devices/lab_pin.sym} 980 510 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 980 480 0 0 {name=l66 lab=vss}
C {sym/pfet.sym} 1120 480 0 0 {name=Nl_inv2p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1140 450 0 0 {name=l67 lab=vctrl_low}
C {devices/lab_pin.sym} 1100 480 0 1 {name=l68 lab=ol_n}
C {devices/lab_pin.sym} 1140 510 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1140 480 0 0 {name=l70 lab=vdd}
C {sym/nfet.sym} 1280 480 0 0 {name=Nl_inv2n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l71 lab=vctrl_low}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l72 lab=ol_n}
C {devices/lab_pin.sym} 1300 510 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l74 lab=vss}
