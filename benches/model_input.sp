floe-bridge input capacitance testbench

.include ../netlist/floe_core.sp
.include ../netlist/floe_npair.sp
.include ../netlist/floe_edgecap.sp

* defaults for a run by hand
.param vdd=2.0
.param supply={0.93*vdd}
.param swing={0.5*supply}
.param ramp=20n
.options method=gear reltol=1e-4

* each input in turn ramps up to half the supply and back, so its comparator never trips
* the divider's DC current flows the same way on both ramps and cancels in their difference
Vsource_p source_p 0 PWL(0 0 10n 0 {10n+ramp} {swing} {30n+ramp} {swing} {30n+2*ramp} 0 {40n+2*ramp} 0)
Rsource_p source_p sense_p 100
Vsense_p sense_p INP 0
Vsource_n source_n 0 PWL(0 0 {50n+2*ramp} 0 {50n+3*ramp} {swing} {70n+3*ramp} {swing} {70n+4*ramp} 0 {80n+4*ramp} 0)
Rsource_n source_n sense_n 100
Vsense_n sense_n INN 0

* output held at the supply, with the rectifier's load
Vhold hold 0 {supply}
Rhold hold VOUT 2
Cload VOUT 0 1n
Rload VOUT 0 1k
Vsense_vdd VOUT VDD 0
Vsense_vssa VSSA 0 0
Vsense_vssp VSSP 0 0

Xcore INP INN VOUT VDD VSSA VSSP floe_core
Xpair INP INN VSSP floe_npair
Xedge INP INN VSSP floe_edgecap

.control
set num_threads=1
save v(INP) v(INN) i(Vsense_p) i(Vsense_n)
tran 20p 170n

* charge and swing of the rising and falling half of each ramp
meas tran charge_p_up integ i(Vsense_p) from=5n to=40n
meas tran charge_p_down integ i(Vsense_p) from=40n to=75n
meas tran low_p find v(INP) at=5n
meas tran high_p find v(INP) at=40n
meas tran end_p find v(INP) at=75n
meas tran charge_n_up integ i(Vsense_n) from=85n to=120n
meas tran charge_n_down integ i(Vsense_n) from=120n to=155n
meas tran low_n find v(INN) at=85n
meas tran high_n find v(INN) at=120n
meas tran end_n find v(INN) at=155n
let input_p_pf = 1e12*(charge_p_up - charge_p_down)/((high_p - low_p) + (high_p - end_p))
let input_n_pf = 1e12*(charge_n_up - charge_n_down)/((high_n - low_n) + (high_n - end_n))
print input_p_pf
print input_n_pf
.endc

.end
