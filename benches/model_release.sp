floe-bridge switch timing testbench

.include ../netlist/floe_core.sp
.include ../netlist/floe_npair.sp
.include ../netlist/floe_edgecap.sp

* defaults for a run by hand
.param vdd=2.0
.param supply={0.93*vdd}
.param overdrive=2.4
.param slew=0.2e9
.param slope=0.23e9
.param top={5n+(supply+overdrive)/slew}
.csparam half={supply/2}
.csparam top={top}
.options method=gear reltol=1e-4

* input through the coil's few hundred ohms: a rising edge, then a ramp through VOUT
* the edge rises at 0.2 V/ns, as the edge capacitors set it
* 0.23 V/ns across the source and switch is the 0.68 mA/ns current slope at the zero of the rectify run at tt
* the ramp starts at the top of the edge, so the lobe lasts about 22 ns and carries about a half period's load charge
* the release moves by about 0.3 ns for each ns of lobe, from the speed-up capacitor's residue of the edge
Vsource source 0 PWL(0 0 5n 0 {top} {supply+overdrive} {top+(supply+overdrive)/slope} 0 90n 0)
Rsource source sense 300
Vsense sense INP 0
Rsource_n INN 0 300

* output held at the supply, with the rectifier's load
Vhold hold 0 {supply}
Rhold hold VOUT 2
Cload VOUT 0 1n
Rload VOUT 0 1k
Vsense_out vout_pin VOUT 0
Vsense_vdd VOUT VDD 0
Vsense_vssa VSSA 0 0
Vsense_vssp VSSP 0 0

* core with the pair and edge capacitors that load its inputs
Xcore INP INN vout_pin VDD VSSA VSSP floe_core
Xpair INP INN VSSP floe_npair
Xedge INP INN VSSP floe_edgecap

* both handover latches start in the active mode
.include active_start.sp

.control
set num_threads=1
save v(INP) v(vout_pin) v(xcore.gate_p) i(Vsense_out)
tran 10p 90n

* time the turn-on from the input rising through VOUT
let drop = v(INP) - v(vout_pin)
meas tran input_up when drop=0 rise=1
meas tran gate_low when v(xcore.gate_p)=$&half fall=1
let turnon_ns = (gate_low - input_up)*1e9

* time the release from the switch current's zero
meas tran current_zero when i(Vsense_out)=0 fall=1 td=$&top
meas tran gate_high when v(xcore.gate_p)=$&half rise=1 td=$&top
let release_ns = (gate_high - current_zero)*1e9
print turnon_ns
print release_ns
.endc

.end
