floe-bridge switch resistance testbench

.include ../netlist/floe_core.sp
.include ../netlist/floe_npair.sp

* defaults for a run by hand
.param vdd=2.0
.param supply={0.93*vdd}
.param slew=0.2e9
.param low_drive={0.35*supply}
.param high_drive={0.7*supply}
.param pair_low=-0.4
.param pair_high=-0.8
.options method=gear reltol=1e-4

* each input in turn: an edge at 0.2 V/ns, then two plateaus of current, the second twice the first
* the drive grows with the supply because the release trip does, so IN stays above it on both plateaus
Vsource_p source_p 0 PWL(0 0 5n 0 {5n+(supply+low_drive)/slew} {supply+low_drive} 60n {supply+low_drive} 62n {supply+high_drive} 100n {supply+high_drive} {100n+(supply+high_drive)/slew} 0)
Rsource_p source_p sense_p 50
Vsense_p sense_p INP 0
Vsource_n source_n 0 PWL(0 0 135n 0 {135n+(supply+low_drive)/slew} {supply+low_drive} 190n {supply+low_drive} 192n {supply+high_drive} 230n {supply+high_drive} {230n+(supply+high_drive)/slew} 0)
Rsource_n source_n sense_n 50
Vsense_n sense_n INN 0

* output held at the supply, with the rectifier's load
Vhold hold 0 {supply}
Rhold hold VOUT 2
Cload VOUT 0 1n
Rload VOUT 0 1k
Vsense_out vout_pin VOUT 0
Vsense_vdd VOUT VDD 0
Vsense_vssa VSSA 0 0
Vsense_vssp VSSP 0 0

Xcore INP INN vout_pin VDD VSSA VSSP floe_core

* nMOS pair on its own: current drawn out of one drain while the other input, its gate, sits at the supply
Vgate_source gate_source 0 PWL(0 0 5n 0 {5n+supply/slew} {supply} 100n {supply} {100n+supply/slew} 0)
Rgate_source gate_source pair_gate 1k
Vdrain_source drain_source 0 PWL(0 0 20n 0 22n {pair_low} 60n {pair_low} 62n {pair_high} 100n {pair_high} 102n 0)
Rdrain_source drain_source pair_sense 100
Vsense_pair pair_sense pair_drain 0
Xpair pair_drain pair_gate 0 floe_npair

Vgate_source_n gate_source_n 0 PWL(0 0 135n 0 {135n+supply/slew} {supply} 230n {supply} {230n+supply/slew} 0)
Rgate_source_n gate_source_n pair_gate_n 1k
Vdrain_source_n drain_source_n 0 PWL(0 0 150n 0 152n {pair_low} 190n {pair_low} 192n {pair_high} 230n {pair_high} 232n 0)
Rdrain_source_n drain_source_n pair_sense_n 100
Vsense_pair_n pair_sense_n pair_drain_n 0
Xpair_n pair_gate_n pair_drain_n 0 floe_npair

* both handover latches start in the active mode
.include active_start.sp

.control
set num_threads=1
save v(INP) v(INN) v(vout_pin) v(xcore.gate_p) v(xcore.gate_n) i(Vsense_out) v(pair_drain) v(pair_drain_n) i(Vsense_pair) i(Vsense_pair_n)
tran 50p 270n

* read both plateaus of each switch
let drop = v(INP) - v(vout_pin)
meas tran drop_p_low avg drop from=50n to=58n
meas tran drop_p_high avg drop from=90n to=98n
meas tran current_p_low avg i(Vsense_out) from=50n to=58n
meas tran current_p_high avg i(Vsense_out) from=90n to=98n
meas tran gate_p_on max v(xcore.gate_p) from=50n to=98n
let dropn = v(INN) - v(vout_pin)
meas tran drop_n_low avg dropn from=180n to=188n
meas tran drop_n_high avg dropn from=220n to=228n
meas tran current_n_low avg i(Vsense_out) from=180n to=188n
meas tran current_n_high avg i(Vsense_out) from=220n to=228n
meas tran gate_n_on max v(xcore.gate_n) from=180n to=228n

* read the pair, whose drain current flows out of the drain as in the rectifier
meas tran pair_p_low avg v(pair_drain) from=50n to=58n
meas tran pair_p_high avg v(pair_drain) from=90n to=98n
meas tran pair_current_p_low avg i(Vsense_pair) from=50n to=58n
meas tran pair_current_p_high avg i(Vsense_pair) from=90n to=98n
meas tran pair_n_low avg v(pair_drain_n) from=180n to=188n
meas tran pair_n_high avg v(pair_drain_n) from=220n to=228n
meas tran pair_current_n_low avg i(Vsense_pair_n) from=180n to=188n
meas tran pair_current_n_high avg i(Vsense_pair_n) from=220n to=228n

* take each resistance as the slope between the plateaus
let switch_p_ohm = (drop_p_high - drop_p_low)/(current_p_high - current_p_low)
let switch_n_ohm = (drop_n_high - drop_n_low)/(current_n_high - current_n_low)
let pair_p_ohm = (pair_p_high - pair_p_low)/(pair_current_p_high - pair_current_p_low)
let pair_n_ohm = (pair_n_high - pair_n_low)/(pair_current_n_high - pair_current_n_low)
let switch_p_ma = current_p_high*1000
let switch_n_ma = current_n_high*1000
print switch_p_ohm
print switch_n_ohm
print pair_p_ohm
print pair_n_ohm
print switch_p_ma
print switch_n_ma
print gate_p_on
print gate_n_on
.endc

.end
