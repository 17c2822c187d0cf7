floe-bridge disabled comparator and driver testbench

.include ../netlist/floe_comparator.sp
.include ../netlist/floe_driver.sp

* defaults for a run by hand
.param supply=1.8
.options method=gear reltol=1e-4

* low-supply mode, EN low and ENB high
* the comparator and the driver have their own supplies, so that each current is read alone
Vsupply_compare VDD_compare 0 {supply}
Vsupply_drive VDD_drive 0 {supply}
Ven EN 0 0
Venb ENB 0 {supply}
Vin IN 0 0
Vsense_vssa VSSA 0 0
Xcompare IN VDD_compare VSSA 0 STATE compare EN floe_comparator
Xdrive compare VDD_drive 0 gate STATE EN ENB floe_driver

* switch gate forced from elsewhere, as the pass gate does
Vforce gate 0 0

.control
set num_threads=1

* comparator supply current over the input range
dc Vin 0 2.6 10m
let compare_na = abs(i(Vsupply_compare))*1e9
meas dc compare_max_na max compare_na
meas dc compare_out_low find v(compare) at=0
meas dc compare_out_high find v(compare) at=2.5
set compare_max = $&compare_max_na
set compare_low = $&compare_out_low
set compare_high = $&compare_out_high

* driver output current with the switch gate forced from 0 V to above VDD
dc Vforce 0 2.3 10m
let gate_na = i(Vforce)*1e9
meas dc gate_low_na find gate_na at=0
meas dc gate_high_na find gate_na at=2.2
* the stage-4 pMOS has its gate and n-well on VDD, so it conducts from its drain once the switch gate rises above VDD
meas dc gate_10na_v when gate_na=-10

echo "disable: compare_max_na $compare_max compare_out_low_v $compare_low compare_out_high_v $compare_high gate_low_na $&gate_low_na gate_high_na $&gate_high_na gate_10na_v $&gate_10na_v"
.endc

.end
