* floe-bridge switch gate driver

.subckt floe_driver IN VDD VSSP OUT STATE
* stage 1, drives STATE
* its trip point sits at the comparator output's balance, so near the trip the chain amplifies as one
* 2 um for a fast STATE edge, which also drives the auxiliary divider and kick capacitor
* the pMOS is twice the taper because STATE rising is the turn-on edge
Xstage1_p STATE IN VDD VDD sg13_hv_pmos w=16u l=0.5u ng=2
Xstage1_n STATE IN VSSP VSSP sg13_hv_nmos w=2u l=0.5u ng=1

* stage 2
* taper of four; the nMOS at 3/4 of the pMOS pulls the turn-on edge
Xstage2_p second STATE VDD VDD sg13_hv_pmos w=32u l=0.5u ng=4
Xstage2_n second STATE VSSP VSSP sg13_hv_nmos w=24u l=0.5u ng=3

* stage 3
* taper of four into stage 4
Xstage3_p third second VDD VDD sg13_hv_pmos w=128u l=0.5u ng=16
Xstage3_n third second VSSP VSSP sg13_hv_nmos w=32u l=0.5u ng=4

* stage 4, drives the switch gate
* the pMOS side is wide because turn-off is the timed edge; the 160 um nMOS speeds the turn-on into the 0.5 pF switch gate
Xstage4_p OUT third VDD VDD sg13_hv_pmos w=240u l=0.5u ng=24
Xstage4_n OUT third VSSP VSSP sg13_hv_nmos w=160u l=0.5u ng=16
.ends floe_driver
