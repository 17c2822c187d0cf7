* floe-bridge pMOS power switch

.subckt floe_pswitch IN VOUT G NW
* power switch
* 300 um, narrower than the 440 um loss minimum, steepens the tap's slope at the current zero (Rp about 34 ohm); 30 fingers of 10 um
Xswitch VOUT G IN NW sg13_hv_pmos w=300u l=0.5u ng=30
.ends floe_pswitch
