* floe-bridge switch gate driver at minimum length

.subckt floe_driver_short IN VDD VSSP OUT STATE EN ENB
* every device at the minimum length (0.4 um pMOS, 0.45 um nMOS), because with VOUT near 1.4 V the chain runs
* little above Vtn + abs(Vtp); it takes about 0.4 ns off the turn-on and 1.1 ns off the release at VOUT 1.46 V, tt

* stage 1, drives STATE
* its trip point sits at the comparator output's balance, so near the trip the chain amplifies as one
* 2 um for a fast STATE edge, which also drives the auxiliary divider and kick capacitor
* the pMOS is twice the taper because STATE rising is the turn-on edge
Xstage1_p STATE IN VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2
Xstage1_n STATE IN VSSP VSSP sg13_hv_nmos w=2u l=0.45u ng=1

* stage 2
* taper of four; the nMOS at 3/4 of the pMOS pulls the turn-on edge
Xstage2_p second STATE VDD VDD sg13_hv_pmos w=32u l=0.4u ng=4
Xstage2_n second STATE VSSP VSSP sg13_hv_nmos w=24u l=0.45u ng=3

* stage 3, NAND of second and EN into the stage-4 pMOS gate
* pull-up for the turn-on, at the edge rate per um of stage-4 gate that a 128 um stage-3 pMOS gives into both gates
Xnand_p pgate second VDD VDD sg13_hv_pmos w=76u l=0.4u ng=10
* pull-down for the release, the timed edge; with the wide EN device below it the pair matches a 32 um stage-3 nMOS into both gates
Xnand_n pgate second nand_mid VSSP sg13_hv_nmos w=18u l=0.45u ng=2
* static, next to VSSP so that its node stays near the rail; at 4 x Xnand_n the pair is nearly Xnand_n alone
Xnand_en nand_mid EN VSSP VSSP sg13_hv_nmos w=80u l=0.45u ng=8
* holds the stage-4 pMOS off while EN is low
Xnand_hold pgate EN VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1

* stage 3, NOR of second and ENB into the stage-4 nMOS gate
* pull-down for the release, turns the stage-4 nMOS off about as the stage-4 pMOS turns on
Xnor_n ngate second VSSP VSSP sg13_hv_nmos w=14u l=0.45u ng=2
* pull-up for the turn-on edge; with the wide ENB device above it the pair matches a 128 um stage-3 pMOS into both gates
Xnor_p ngate second nor_mid VDD sg13_hv_pmos w=48u l=0.4u ng=6
* static, next to VDD so that its node stays near the rail; at 2.5 x Xnor_p the pair is nearly Xnor_p alone
Xnor_en nor_mid ENB VDD VDD sg13_hv_pmos w=120u l=0.4u ng=12
* holds the stage-4 nMOS off while ENB is high
Xnor_hold ngate ENB VSSP VSSP sg13_hv_nmos w=1.5u l=0.45u ng=1

* stage 4, drives the switch gate
* the pMOS side is wide because turn-off is the timed edge; the 160 um nMOS speeds the turn-on into the 0.5 pF switch gate
Xstage4_p OUT pgate VDD VDD sg13_hv_pmos w=240u l=0.4u ng=24
Xstage4_n OUT ngate VSSP VSSP sg13_hv_nmos w=160u l=0.45u ng=16
.ends floe_driver_short
