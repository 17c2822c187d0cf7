floe-bridge release testbench of the comparator with its trip near Vtn and the short driver

.include ../netlist/floe_comparator_vtn.sp
.include ../netlist/floe_driver_short.sp

* defaults for a run by hand
.param vdd=2.0
.param supply=1.8
.param slope=18e6
.param edge=0.2e9
.csparam ramp={slope}
.csparam rise={edge}
.csparam half={supply/2}
.options method=gear reltol=1e-4

* input edge, conduction plateau 100 mV above VDD (about Ipk x Rp), then the ramp through VDD at the release
* 0.2 V/ns is the input edge with the edge capacitors, 18 mV/ns the slope of IN - VOUT at the current zero (tt, 2.0 V peak)
Vsupply VDD 0 {supply}
Vin IN 0 PWL(0 0 5n 0 {5n+(supply+0.2)/edge} {supply+0.2} 17n {supply+0.1} 42n {supply+0.1} 62n {supply+0.1-slope*20n})
Vsense_vssa VSSA 0 0
Xcompare IN VDD VSSA 0 STATE compare VDD floe_comparator_vtn
Xdrive compare VDD 0 gate STATE VDD 0 floe_driver_short
Xgate_load gate 0 cap_cmim w=18u l=18u

* settled copy on the plateau's level, for the edge residue at the tap
Vin_settled IN_settled 0 {supply+0.1}
Xsettled IN_settled VDD VSSA 0 VDD compare_settled VDD floe_comparator_vtn
Xdrive_settled compare_settled VDD 0 gate_settled spare VDD 0 floe_driver_short

.control
set num_threads=1
tran 5p 62n
let crossing_up = 5n + $&half*2/rise
meas tran gate_on when v(gate)=$&half fall=1
let turnon_ns = (gate_on - crossing_up)*1e9
let crossing = 42n + 0.1/ramp
meas tran gate_mid when v(gate)=$&half rise=1
let release_ns = (gate_mid - crossing)*1e9
meas tran tap_plateau find v(xcompare.tap) at=41n
meas tran tap_settled find v(xsettled.tap) at=41n
let residue_mv = (tap_plateau - tap_settled)*1000
print turnon_ns
print release_ns
print residue_mv
.endc

.end
