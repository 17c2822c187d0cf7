* floe-bridge dynamic body bias

.subckt floe_bodybias IN VOUT NW
* cross-gated pair
* 10 um only has to charge the switch n-well, a few pF, within a transition of the input
Xwell_from_in NW VOUT IN NW sg13_hv_pmos w=10u l=0.5u ng=2
Xwell_from_out NW IN VOUT NW sg13_hv_pmos w=10u l=0.5u ng=2
.ends floe_bodybias
