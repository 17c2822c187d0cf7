* floe-bridge passive reference pair

.include ../netlist/floe_pswitch.sp
.include ../netlist/floe_bodybias.sp

.subckt floe_passive_pair INP INN VOUT VSSA VSSP
* switches gated by the opposite input
Xwell_p INP VOUT well_p floe_bodybias
Xswitch_p INP VOUT INN well_p floe_pswitch
Xwell_n INN VOUT well_n floe_bodybias
Xswitch_n INN VOUT INP well_n floe_pswitch

* comparator main dividers as input loads
* body on VSSP as in the core, and the rectifier's auxiliary legs are left out because they hang on STATE
Xload_p_top INP tap_p VSSP rhigh w=4u l=51.03u
Xload_p_bottom tap_p VSSA VSSP rhigh w=4u l=46.16u
Xload_n_top INN tap_n VSSP rhigh w=4u l=51.03u
Xload_n_bottom tap_n VSSA VSSP rhigh w=4u l=46.16u

* ground pair and edge capacitors
Xpair INP INN VSSP floe_npair
Xedge INP INN VSSP floe_edgecap
.ends floe_passive_pair
