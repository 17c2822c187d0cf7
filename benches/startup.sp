floe-bridge cold-start testbench

.include ../netlist/floe_bridge.sp
.include coil_tank.sp

* defaults for a run by hand
.param vdd=1.6
* the search starts at 1.22 times the target, where the EMF of the settled runs lay (1.15 to 1.25 times it at
* every corner and amplitude), so that it takes few passes
.param emf={1.22*vdd}
.param vout_start={0.95*vdd}
.csparam target={vdd}
.csparam vout_start={vout_start}
.csparam emf_start={emf}

.control
set num_threads=1
.include search.ctl
meas tran vout_settled avg v(VOUT) from=$&window to=$&stop
let vout_90 = 0.9*vout_settled
set vout_90 = $&vout_90
let end_from = 12u - 5*period
set end_from = $&end_from
set vout_settled = $&vout_settled

* start cold from an empty output
echo "cold start: EMF $&emf_now V, settled output $&vout_settled V"
alterparam vout_start = 0
reset
tran 50p 12u 0 100p

* write the output's rise for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(VOUT)

* take the rise as the time spent below 90 %, so an output that never gets there reads the whole 12 us
let below = v(VOUT) lt $vout_90
let time_below = integ(below)
let rise_us = time_below[length(time_below) - 1]*1e6
let peak_voltage_v = vecmax(v(VOUT))
foreach stress vecmax(v(INP)) vecmax(v(INN)) vecmax(v(VOUT)-v(INP)) vecmax(v(VOUT)-v(INN))
  let candidate = $stress
  if candidate > peak_voltage_v
    let peak_voltage_v = candidate
  end
end

* judge the state it ends in over the last five periods
meas tran end_vout avg v(VOUT) from=$end_from to=12u
let vd = v(INP) - v(INN)
meas tran end_vd_high max vd from=$end_from to=12u
meas tran end_vd_low min vd from=$end_from to=12u
let end_ratio = end_vout/((end_vd_high - end_vd_low)/2)
let end_match = end_vout/$vout_settled
let end_edges = 0
foreach gate v(xdut.xcore.gate_p) v(xdut.xcore.gate_n)
  let high = $gate gt 0.5*v(VOUT)
  let count = length(high)
  let later = high[1,$&count - 1]
  let earlier = high[0,$&count - 2]
  let inside = time[1,$&count - 1] ge $end_from
  let end_edges = end_edges + mean(abs(later - earlier)*inside)*(count - 1)
end
print rise_us
print peak_voltage_v
print end_ratio
print end_match
print end_edges
.endc

.end
