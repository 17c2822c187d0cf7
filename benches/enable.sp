floe-bridge handover latch testbench

.include ../netlist/floe_enable.sp

* defaults for a run by hand
.param vdd=2.0
.param supply=1.35
.param swing={supply+0.1}
.csparam level={supply}
.csparam cycle={1/13.56e6}
.options method=gear reltol=1e-4

* supply and the two inputs, each through 100 ohm
* the inputs swing as at the rectifier: the upper one to swing, the lower one near 0 V, with 3 ns edges
.param period={1/13.56e6}
Vsupply VDD 0 {supply}
Vin_source in_source 0 PULSE(0 {swing} {0.5*period} 3n 3n {0.5*period-3n} {period})
Vopp_source opp_source 0 PULSE({swing} 0 {0.5*period} 3n 3n {0.5*period-3n} {period})
Rin in_source IN 100
Ropp opp_source OPP 100
Cin IN 0 1p
Copp OPP 0 1p
Vsense_vssa VSSA 0 0

* the supply becomes ready while IN is high and stops being ready while IN is high, three periods later
Vnready_source nready_source 0 PWL(0 {supply} {3.75*period} {supply} {3.75*period+4n} 0 {6.75*period} 0 {6.75*period+4n} {supply})
Rnready nready_source NREADY 1k
Xlatch IN OPP NREADY VDD VSSA 0 EN ENB floe_enable
Cen EN 0 300f
Cenb ENB 0 300f

.control
set num_threads=1
echo "enable: NREADY edges in the middle of the high half of IN"
let stop = 9*cycle
tran 10p $&stop
let half = level/2

* EN must follow NREADY only once IN has gone low
meas tran ready_up when v(NREADY)=$&half fall=1
meas tran ready_down when v(NREADY)=$&half rise=1
meas tran en_up when v(EN)=$&half rise=1
meas tran en_down when v(EN)=$&half fall=1
let from_up = ready_up
let from_down = ready_down
meas tran in_low_after_up when v(IN)=$&half fall=1 from=$&from_up
meas tran in_low_after_down when v(IN)=$&half fall=1 from=$&from_down
let rise_wait_ns = (en_up - in_low_after_up)*1e9
let fall_wait_ns = (en_down - in_low_after_down)*1e9
meas tran early_en_v max v(EN) from=0 to=$&from_up
print rise_wait_ns
print fall_wait_ns
print early_en_v
let settle_from = 7.5*cycle
let settle_to = 9*cycle
meas tran vssa_current avg i(Vsense_vssa) from=$&settle_from to=$&settle_to
let supply_na = abs(vssa_current)*1e9
print supply_na
.endc

.end
