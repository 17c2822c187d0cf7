floe-bridge cold-start testbench

.include ../netlist/floe_bridge.sp
.include coil_tank.sp

* defaults for a run by hand
.param vdd=1.6
.param emf={0.87*vdd}
.param vout_start={0.9*vdd}
.csparam target={vdd}

.control
set num_threads=1
let period = 1/13.56e6
let stop = 13*period
let window = stop - 5*period
let emf_now = 0.87*target
let vout_now = 0.9*target
let pass = 0
let settled = 0

* search the EMF for the target amplitude
while pass < 8
  alterparam emf = $&emf_now
  alterparam vout_start = $&vout_now
  reset
  echo "search pass $&pass: EMF $&emf_now V"
  tran 20p $&stop 0 50p
  let vd = v(INP) - v(INN)
  meas tran vd_high max vd from=$&window to=$&stop
  meas tran vd_low min vd from=$&window to=$&stop
  meas tran vout_mean avg v(VOUT) from=$&window to=$&stop
  let amplitude = (vd_high - vd_low)/2
  let vout_now = vout_mean
  echo "search pass $&pass: amplitude $&amplitude V against $&target V"
  if abs(amplitude/target - 1) < 0.003
    let settled = 1
    break
  end
  let emf_now = emf_now*sqrt(target/amplitude)
  let pass = pass + 1
end
if settled = 0
  echo "Error: amplitude search did not settle"
end
meas tran vout_settled avg v(VOUT) from=$&window to=$&stop
let vout_90 = 0.9*vout_settled
set vout_90 = $&vout_90

* start cold from an empty output
echo "cold start: EMF $&emf_now V, settled output $&vout_settled V"
alterparam vout_start = 0
reset
tran 50p 8u 0 100p
meas tran rise_time when v(VOUT)=$vout_90 rise=1
let rise_us = rise_time*1e6
let peak_voltage_v = vecmax(v(VOUT))
foreach stress vecmax(v(INP)) vecmax(v(INN)) vecmax(v(VOUT)-v(INP)) vecmax(v(VOUT)-v(INN))
  let candidate = $stress
  if candidate > peak_voltage_v
    let peak_voltage_v = candidate
  end
end
print rise_us
print peak_voltage_v
.endc

.end
