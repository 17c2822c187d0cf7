floe-bridge gate charge testbench

.include ../netlist/floe_core.sp

* defaults for a run by hand
.param vdd=2.0
.param supply={0.93*vdd}
.param overdrive=0.25
.param slew=0.2e9
.param period={1/13.56e6}
.param edge={(supply+overdrive)/slew}
.csparam period={period}
.options method=gear reltol=1e-4

* one half switching at 13.56 MHz: a trapezoid to 0.25 V above VOUT with 0.2 V/ns edges
* 20 ohm lets about 5 mA flow at the plateau, which holds IN above the release trip
Vsource source 0 PULSE(0 {supply+overdrive} 5n {edge} {edge} {period/2-edge} {period})
Rsource source sense 20
Vsense sense INP 0
Rsource_n INN 0 300

* output held at the supply, with the rectifier's load
Vhold hold 0 {supply}
Rhold hold VOUT 2
Cload VOUT 0 1n
Rload VOUT 0 1k
Vsense_vdd VOUT VDD 0
Vsense_vssa VSSA 0 0
Vsense_vssp VSSP 0 0

Xcore INP INN VOUT VDD VSSA VSSP floe_core

* both handover latches start in the active mode
.include active_start.sp

.control
set num_threads=1
save v(INP) v(xcore.gate_p) i(Vsense_vssp) i(Vsense_vdd)
let stop = 3*period
tran 20p $&stop

* integrate the third period, after two to settle
let start = 2*period
meas tran charge_vssp integ i(Vsense_vssp) from=$&start to=$&stop
meas tran charge_vdd integ i(Vsense_vdd) from=$&start to=$&stop
meas tran gate_low min v(xcore.gate_p) from=$&start to=$&stop
let gate_charge_pc = charge_vssp*1e12
let vdd_charge_pc = charge_vdd*1e12
print gate_charge_pc
print vdd_charge_pc
print gate_low
.endc

.end
