* floe-bridge pMOS power switch

.subckt floe_pswitch IN VOUT G NW
* power switch
* 500 um sets conduction loss (Irms^2 Rp, Rp about 20 ohm) equal to the gate-drive loss; 50 fingers of 10 um
Xswitch VOUT G IN NW sg13_hv_pmos w=300u l=0.5u ng=30
.ends floe_pswitch
