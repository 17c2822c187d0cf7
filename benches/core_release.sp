floe-bridge core release testbench

.include ../netlist/floe_core.sp

* defaults for a run by hand
.param vdd=2.0
.param supply={0.93*vdd}
.param overdrive=2.4
.param slew=0.2e9
.param slope=0.23e9
.csparam half={supply/2}
.options method=gear reltol=1e-4

* input through the coil's few hundred ohms: a rising edge, conduction, then a ramp through VOUT
* the edge rises at 0.2 V/ns, as the edge capacitors of floe_npair set it
* the plateau's 7 mA holds IN about 0.25 V above VOUT, clear of the release trip, as the coil current does
* 0.23 V/ns across 334 ohm is the 0.68 mA/ns current slope at the zero of the rectify run at tt
Vsource source 0 PWL(0 0 5n 0 {5n+(supply+overdrive)/slew} {supply+overdrive} 45n {supply+overdrive} {45n+(supply+overdrive)/slope} 0 90n 0)
Rsource source sense 300
Vsense sense INP 0
Rsource_n INN 0 300

* output held at its settled level at tt (0.93 Vpeak), with the rectifier's load
Vhold hold 0 {supply}
Rhold hold VOUT 2
Cload VOUT 0 1n
Rload VOUT 0 1k
Vsense_vdd VOUT VDD 0
Vsense_vssa VSSA 0 0
Vsense_vssp VSSP 0 0

Xcore INP INN VOUT VDD VSSA VSSP floe_core

.control
set num_threads=1
tran 10p 90n
meas tran current_zero when i(Vsense)=0 fall=1 td=45n
meas tran gate_high when v(xcore.gate_p)=$&half rise=1 td=45n
let release_ns = (gate_high - current_zero)*1e9
meas tran peak_ma max i(Vsense) from=30n to=45n
let switch_ma = peak_ma*1000
print release_ns
print switch_ma
.endc

.end
