floe-bridge cold-start testbench

.include ../netlist/floe_bridge.sp
.include coil_tank.sp

* defaults for a run by hand
.param vdd=1.6
.include search_start.sp
.csparam target={vdd}
.csparam vout_start={vout_start}
.csparam emf_start={emf}

.control
set num_threads=1
.include search.ctl
meas tran vout_settled avg v(VOUT) from=$&window to=$&stop
let vout_90 = 0.9*vout_settled
set vout_90 = $&vout_90
set vout_settled = $&vout_settled

* start cold from an empty output
* The run goes on in 1 us chunks from 2 us and stops once the output has passed 90 % of the precharged
* run's level and two checks a chunk apart find it still within 0.4 %, as the EMF bench does, or at 12 us.
* An output that never gets to 90 % runs the whole 12 us and reads it, above the 10 us limit.
echo "cold start: EMF $&emf_now V, settled output $&vout_settled V"
alterparam vout_start = 0
reset
stop when time > 2u
tran 50p 12u 0 100p
* the loop's vectors live in the cold start's own plot, which the tran has just made current
let chunk = 1u
let longest = 12u
let tolerance = 0.004
let check_at = 2u
let done = 0
let steady_before = 0
let vout_before = 0
while done = 0
  let now = time[length(time) - 1]
  if now ge longest - period
    break
  end
  let first_start = now - 5*period
  let first_end = now - 4*period
  let last_start = now - period
  meas tran check_first avg v(VOUT) from=$&first_start to=$&first_end
  meas tran check_last avg v(VOUT) from=$&last_start to=$&now
  let drift = (check_last - check_first)/check_last
  let move = (check_last - vout_before)/check_last
  let steady = abs(drift) lt tolerance & check_last gt $vout_90
  let done = steady & steady_before & (abs(move) lt tolerance)
  echo "cold start at $&now s: output $&check_last V, drift $&drift, since the last check $&move"
  let steady_before = steady
  let vout_before = check_last
  if done = 0
    let check_at = check_at + chunk
    delete all
    if check_at lt longest
      stop when time > $&check_at
    end
    resume
  end
end
let stop_time = time[length(time) - 1]
let end_from = stop_time - 5*period
set end_from = $&end_from
set stop_time = $&stop_time
echo "cold start: stopped at $&stop_time s"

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
meas tran end_vout avg v(VOUT) from=$end_from to=$stop_time
let vd = v(INP) - v(INN)
meas tran end_vd_high max vd from=$end_from to=$stop_time
meas tran end_vd_low min vd from=$end_from to=$stop_time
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
