v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=in}
C {devices/opin.sym} -200 90 0 0 {name=p4 lab=out}
C {sym/pfet.sym} 0 200 0 0 {name=NP1 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {4/3 fins: small load on the dcc output} -20 245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 200 0 0 {name=NN1 model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 400 200 0 0 {name=NP2 model=pmos_lvt nfin=13}
C {devices/lab_pin.sym} 420 170 0 1 {name=l9 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {taper of about 3.1 a stage} 380 245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 200 0 0 {name=NN2 model=nmos_lvt nfin=10}
C {devices/lab_pin.sym} 620 170 0 1 {name=l13 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 800 200 0 0 {name=NP3 model=pmos_lvt nfin=40}
C {devices/lab_pin.sym} 820 170 0 1 {name=l17 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 780 200 0 0 {name=l18 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 820 230 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {taper of about 3.1 a stage} 780 245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1000 200 0 0 {name=NN3 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l21 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1200 200 0 0 {name=NP4 model=pmos_lvt nfin=124}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l26 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {124/96 fins: 20 ps edges into 100 fF at ss, pfet wider for equal edges} 1180 245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1400 200 0 0 {name=NN4 model=nmos_lvt nfin=96}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l30 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l32 sig_type=std_logic lab=vss}
