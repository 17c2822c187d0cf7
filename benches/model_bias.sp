floe-bridge comparator bias testbench

.include ../netlist/floe_core.sp

* defaults for a run by hand
.param vdd=2.0
.param supply={0.93*vdd}
.param sweep=2u
.csparam sweep={sweep}
.options method=gear reltol=1e-4

* INP falls from above the top of the table to 0 V in 2 us, slow against the tap's 8 ns
* the source is stiff, so the input steps by only about 25 mV at the release, within the hysteresis
Vsource source 0 PWL(0 0 20n {1.2*supply+0.1} 100n {1.2*supply+0.1} {100n+sweep} 0 {200n+sweep} 0)
Rsource source sense 10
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
save v(INP) v(VDD) i(Vsense_vssa)
let ramp_end = 100n + sweep
let stop = ramp_end + 60n
tran 1n $&stop 100n 2n

* measure the ramp's displacement current as the step at its end, once IN rests at 0 V
let before_end = ramp_end - 10n
let settled = ramp_end + 40n
meas tran ramp_current avg i(Vsense_vssa) from=$&before_end to=$&ramp_end
meas tran rest_current avg i(Vsense_vssa) from=$&settled to=$&stop
let displacement_ua = (ramp_current - rest_current)*1e6
let rest_ua = rest_current*1e6
print displacement_ua
print rest_ua

* write the falling part of the sweep
let vin = v(INP)
let vsupply = v(VDD)
let issa = i(Vsense_vssa)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bias.dat vin vsupply issa
echo "model_bias: wrote bias.dat"
.endc

.end
