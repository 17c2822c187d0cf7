* floe-bridge switch gate driver

.subckt floe_driver IN VDD VSSP OUT STATE
* stage 1, drives STATE
* its trip point sits at the comparator output's balance, so near the trip the chain amplifies as one
Xstage1_p STATE IN VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
Xstage1_n STATE IN VSSP VSSP sg13_hv_nmos w=1u l=0.5u ng=1

* stage 2
Xstage2_p second STATE VDD VDD sg13_hv_pmos w=16u l=0.5u ng=2
Xstage2_n second STATE VSSP VSSP sg13_hv_nmos w=4u l=0.5u ng=1

* stage 3
Xstage3_p third second VDD VDD sg13_hv_pmos w=64u l=0.5u ng=8
Xstage3_n third second VSSP VSSP sg13_hv_nmos w=16u l=0.5u ng=2

* stage 4, drives the switch gate
* taper of four into the 1.1 pF switch gate; the pMOS side is wide because turn-off is the timed edge
Xstage4_p OUT third VDD VDD sg13_hv_pmos w=240u l=0.5u ng=24
Xstage4_n OUT third VSSP VSSP sg13_hv_nmos w=40u l=0.5u ng=4
.ends floe_driver
