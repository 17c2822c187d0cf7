* floe-bridge core

.include floe_comparator.sp
.include floe_driver.sp
.include floe_bodybias.sp
.include floe_pswitch.sp

.subckt floe_core INP INN VOUT VDD VSSA VSSP
* both enables tied to the active mode until the low-supply mode is built

* upper half on INP
Xcompare_p INP VDD VSSA VSSP state_p compare_p VDD floe_comparator
Xdrive_p compare_p VDD VSSP gate_p state_p VDD VSSP floe_driver
Xwell_p INP VOUT well_p floe_bodybias
Xswitch_p INP VOUT gate_p well_p floe_pswitch

* upper half on INN
Xcompare_n INN VDD VSSA VSSP state_n compare_n VDD floe_comparator
Xdrive_n compare_n VDD VSSP gate_n state_n VDD VSSP floe_driver
Xwell_n INN VOUT well_n floe_bodybias
Xswitch_n INN VOUT gate_n well_n floe_pswitch
.ends floe_core
