* cells for the trim detector's mismatch tests: four transistors in the mux, two in a plain stage and in the
* reference buffer, three in the detector
.subckt bc_ring_inj vdd vss sel refp fbp outp nat
NRAPD xa fbp ra_pe vdd pmos_lvt nfin=20 l=20n
NRAND xa fbp ra_ne vss nmos_lvt nfin=20 l=20n
NBBP outp xb vdd vdd pmos_lvt nfin=20 l=20n
NRBBP nat rxb vdd vdd pmos_lvt nfin=20 l=20n
CFA xa vss {0.995f*cscale} m=1
.ends bc_ring_inj
.subckt bc_ring_stage vdd vss inp outp
NRAPD xa inp ra_pe vdd pmos_lvt nfin=20 l=20n
NRAND xa inp ra_ne vss nmos_lvt nfin=20 l=20n
.ends bc_ring_stage
.subckt bc_refbuf vdd vss ref_in refp refn ref_pd ref_clk
NP_input ref_bar ref_in vdd vdd pmos_lvt nfin=2 l=20n
NN_input ref_bar ref_in vss vss nmos_lvt nfin=2 l=20n
.ends bc_refbuf
.subckt bc_bbpd vdd vss p0 nat sel inj_early
NPIN_P0 first_p0 p0 vdd vdd pmos_lvt nfin=2 l=20n
NNIN_P0 first_p0 p0 stack_p0 vss nmos_lvt nfin=2 l=20n
NNARM foot arm vss vss nmos_lvt nfin=4 l=20n
Cw_foot foot vss {cwire}
.ends bc_bbpd
