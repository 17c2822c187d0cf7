floe-bridge core release testbench

.include ../netlist/floe_core.sp

* defaults for a run by hand, from the rectify run at tt, 2.0 V peak, extracted
.param vdd=2.0
.param settled=0.93
.param supply={settled*vdd}
.param slew=0.35e9
.param conduction=26.6n
.param plateau=3.1m
.param ramp=0.8e6
.param rsource=300
.param rswitch=30
.param start=5n
.csparam half={supply/2}
.csparam crossing={start+supply/slew}
.csparam ramp_begin={start+supply/slew+conduction-plateau*(rsource+rswitch)/(ramp*(rsource+rswitch))}
.options method=gear reltol=1e-4

* input as the coil drives it in the rectify run
* The edge rises at the input's slope where it crosses VOUT, and the plateau carries about the switch
* current of the conduction's middle (2.7 to 3.4 mA at tt). The ramp starts so that the current zero
* comes one conduction length after the crossing, and falls at the switch current's slope at its zero.
.param overdrive={plateau*(rsource+rswitch)}
.param slope={ramp*(rsource+rswitch)}
.param ramp_start={start+supply/slew+conduction-overdrive/slope}
Vsource source 0 PWL(0 0 {start} 0 {start+(supply+overdrive)/slew} {supply+overdrive}
+ {ramp_start} {supply+overdrive} {ramp_start+(supply+overdrive)/slope} 0 100n 0)
Rsource source INP {rsource}
Rsource_n INN 0 {rsource}

* output held at the rectify run's settled level, with the rectifier's load
Vhold hold 0 {supply}
Rhold hold VOUT 2
Cload VOUT 0 1n
Rload VOUT 0 1k
Vsense_out core_out VOUT 0
Vsense_vdd VOUT VDD 0
Vsense_vssa VSSA 0 0
Vsense_vssp VSSP 0 0

Xcore INP INN core_out VDD VSSA VSSP floe_core

* both handover latches start in the active mode
.include active_start.sp

.control
set num_threads=1
save v(INP) v(xcore.gate_p) i(Vsense_out)
tran 10p 100n

* time the release from the switch current's zero
* The zero is looked for from the ramp's start, because the gate's edge at turn-on can carry the current
* through zero for a moment just after the crossing.
meas tran current_zero when i(Vsense_out)=0 fall=1 td=$&ramp_begin
meas tran gate_high when v(xcore.gate_p)=$&half rise=1 td=$&crossing
let release_ns = (gate_high - current_zero)*1e9
meas tran mean_current avg i(Vsense_out) from=$&crossing to=$&current_zero
let switch_ma = mean_current*1000
print release_ns
print switch_ma
.endc

.end
