* floe-bridge core

.include floe_comparator.sp
.include floe_driver.sp
.include floe_bodybias.sp
.include floe_pswitch.sp
.include floe_ready.sp
.include floe_auxrail.sp
.include floe_enable.sp
.include floe_passgate.sp

.subckt floe_core INP INN VOUT VDD VSSA VSSP
* supply detector and auxiliary rail, one for both halves
Xready VDD VSSA VSSP ready nready floe_ready
Xrail INP INN vaux VSSP floe_auxrail

* upper half on INP
Xenable_p INP INN nready VDD VSSA VSSP en_p enb_p floe_enable
Xcompare_p INP VDD VSSA VSSP state_p compare_p en_p floe_comparator
Xdrive_p compare_p VDD VSSP gate_p state_p en_p enb_p floe_driver
Xpass_p INN gate_p en_p vaux VDD VSSA VSSP floe_passgate
Xwell_p INP VOUT well_p floe_bodybias
Xswitch_p INP VOUT gate_p well_p floe_pswitch

* upper half on INN
Xenable_n INN INP nready VDD VSSA VSSP en_n enb_n floe_enable
Xcompare_n INN VDD VSSA VSSP state_n compare_n en_n floe_comparator
Xdrive_n compare_n VDD VSSP gate_n state_n en_n enb_n floe_driver
Xpass_n INP gate_n en_n vaux VDD VSSA VSSP floe_passgate
Xwell_n INN VOUT well_n floe_bodybias
Xswitch_n INN VOUT gate_n well_n floe_pswitch
.ends floe_core
