v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=cp_out}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=vctrl}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=vmid}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=lf_preset}
T {c1 integrates, sized for 3.2 MHz on the ring's measured Kvco/f of 0.39 /V and an Icp of 20.5 uA at tt; r2 with c2 in series with c1 puts the ripple pole at 51 MHz} 0 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 0 0 0 {name=C1 value="\{0.36p*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=cp_out}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {devices/res.sym} 160 0 0 0 {name=R2 value="\{40k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l3 lab=cp_out}
C {devices/lab_pin.sym} 160 30 0 0 {name=l4 lab=vctrl}
C {devices/capa.sym} 320 0 0 0 {name=C2 value="\{0.1p*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vctrl}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=vss}
T {preset: 12-fin gates charge c1 from 0 V in 1.5 ns, 4 fins for c2} 0 170 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 240 0 0 {name=Npi model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 210 0 0 {name=l7 lab=preset_n}
C {devices/lab_pin.sym} -20 240 0 1 {name=l8 lab=lf_preset}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 20 240 0 0 {name=l10 lab=vss}
C {sym/pfet.sym} 160 240 0 0 {name=Npip model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 180 210 0 0 {name=l11 lab=preset_n}
C {devices/lab_pin.sym} 140 240 0 1 {name=l12 lab=lf_preset}
C {devices/lab_pin.sym} 180 270 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 180 240 0 0 {name=l14 lab=vdd}
C {sym/nfet.sym} 320 240 0 0 {name=Ntg1n model=nmos_lvt nfin=12}
C {devices/lab_pin.sym} 340 210 0 0 {name=l15 lab=cp_out}
C {devices/lab_pin.sym} 300 240 0 1 {name=l16 lab=lf_preset}
C {devices/lab_pin.sym} 340 270 0 0 {name=l17 lab=vmid}
C {devices/lab_pin.sym} 340 240 0 0 {name=l18 lab=vss}
C {sym/pfet.sym} 480 240 0 0 {name=Ntg1p model=pmos_lvt nfin=12}
C {devices/lab_pin.sym} 500 210 0 0 {name=l19 lab=cp_out}
C {devices/lab_pin.sym} 460 240 0 1 {name=l20 lab=preset_n}
C {devices/lab_pin.sym} 500 270 0 0 {name=l21 lab=vmid}
C {devices/lab_pin.sym} 500 240 0 0 {name=l22 lab=vdd}
C {sym/nfet.sym} 640 240 0 0 {name=Ntg2n model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 660 210 0 0 {name=l23 lab=vctrl}
C {devices/lab_pin.sym} 620 240 0 1 {name=l24 lab=lf_preset}
C {devices/lab_pin.sym} 660 270 0 0 {name=l25 lab=vmid}
C {devices/lab_pin.sym} 660 240 0 0 {name=l26 lab=vss}
C {sym/pfet.sym} 800 240 0 0 {name=Ntg2p model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 820 210 0 0 {name=l27 lab=vctrl}
C {devices/lab_pin.sym} 780 240 0 1 {name=l28 lab=preset_n}
C {devices/lab_pin.sym} 820 270 0 0 {name=l29 lab=vmid}
C {devices/lab_pin.sym} 820 240 0 0 {name=l30 lab=vdd}
