* floe-bridge top level

.include floe_core.sp
.include floe_npair.sp
.include floe_edgecap.sp

.subckt floe_bridge INP INN VOUT VDD VSSA VSSP
Xcore INP INN VOUT VDD VSSA VSSP floe_core
Xpair INP INN VSSP floe_npair
Xedge INP INN VSSP floe_edgecap
.ends floe_bridge
