floe-bridge supply-ready detector testbench

.include ../netlist/floe_ready.sp

* defaults for a run by hand
* each test sets the four points of the supply PWL
.param t1=1m v1=2.2 t2=2m v2=0 t3=3m v3=0 t4=4m v4=0 ripple=0 ripple_start=30u
.options method=gear reltol=1e-4

* supply through the source resistance, ripple in series
* the ramp takes 1 ms each way, so the 1 us sense filter lags it by about 2 mV
Vsupply SUPPLY 0 PWL(0 0 {t1} {v1} {t2} {v2} {t3} {v3} {t4} {v4})
Vripple RIPPLED SUPPLY SIN(0 {ripple} 13.56meg {ripple_start})
Vsense_vdd RIPPLED FEED 0
Rsource FEED VDD 10

* detector with two 50 fF loads on each output
Vsense_vssa VSSA 0 0
Xready VDD VSSA 0 READY NREADY floe_ready
Cready_1 READY 0 50f
Cready_2 READY 0 50f
Cnready_1 NREADY 0 50f
Cnready_2 NREADY 0 50f

.control
set num_threads=1

* levels on the slow ramp
tran 10n 2m 0 50n
let above = v(READY) - v(VDD)/2
meas tran rising_v find v(VDD) when above=0 rise=1
meas tran falling_v find v(VDD) when above=0 fall=1 from=1m
let hysteresis_mv = 1000*(rising_v - falling_v)
echo "rising_v = $&rising_v"
echo "falling_v = $&falling_v"
echo "hysteresis_mv = $&hysteresis_mv"
set rising = $&rising_v
set falling = $&falling_v

* edges at the two trips, 10 to 90 % of VDD there
let rise_low = 0.1*rising_v
let rise_high = 0.9*rising_v
let fall_low = 0.1*falling_v
let fall_high = 0.9*falling_v
meas tran ready_rise trig v(READY) val=$&rise_low rise=1 targ v(READY) val=$&rise_high rise=1
meas tran nready_fall trig v(NREADY) val=$&rise_high fall=1 from=0.5m targ v(NREADY) val=$&rise_low fall=1 from=0.5m
meas tran ready_fall trig v(READY) val=$&fall_high fall=1 from=1m targ v(READY) val=$&fall_low fall=1 from=1m
meas tran nready_rise trig v(NREADY) val=$&fall_low rise=1 from=1m targ v(NREADY) val=$&fall_high rise=1 from=1m
let ready_rise_ns = 1e9*ready_rise
let ready_fall_ns = 1e9*ready_fall
let nready_rise_ns = 1e9*nready_rise
let nready_fall_ns = 1e9*nready_fall
echo "ready_rise_ns = $&ready_rise_ns"
echo "ready_fall_ns = $&ready_fall_ns"
echo "nready_rise_ns = $&nready_rise_ns"
echo "nready_fall_ns = $&nready_fall_ns"

* supply current and swing, held after a 20 us ramp
alterparam t1=20u
alterparam t2=60u
alterparam t3=61u
alterparam t4=62u
foreach supply 1.35 1.86 2.4
  alterparam v1=$supply
  alterparam v2=$supply
  alterparam v3=$supply
  alterparam v4=$supply
  reset
  tran 10n 60u 0 50n
  meas tran supply avg i(Vsense_vdd) from=40u to=60u
  meas tran vssa avg i(Vsense_vssa) from=40u to=60u
  meas tran ready_end find v(READY) at=60u
  meas tran nready_end find v(NREADY) at=60u
  let supply_ua = 1e6*supply
  let vssa_ua = 1e6*vssa
  let ready_v = ready_end
  let nready_v = nready_end
  set tag = "1v35"
  if $supply gt 1.5
    set tag = "1v86"
  end
  if $supply gt 2
    set tag = "2v4"
  end
  echo "supply_{$tag}_ua = $&supply_ua"
  echo "vssa_{$tag}_ua = $&vssa_ua"
  echo "ready_{$tag}_v = $&ready_v"
  echo "nready_{$tag}_v = $&nready_v"
end

* ripple 10 mV above the rising level, reached from above
let ripple_level = $rising + 0.01
alterparam t1=2u
alterparam v1=1.8
alterparam t2=10u
alterparam v2=1.8
alterparam t3=20u
alterparam v3=$&ripple_level
alterparam t4=40u
alterparam v4=$&ripple_level
alterparam ripple=12m
reset
tran 1n 40u 0 2n
let high = v(READY) gt v(VDD)/2
let count = length(high)
let changes = abs(high[1,count-1] - high[0,count-2])
let window = time[1,count-1] ge 30u
let ripple_high_toggles = mean(changes*window)*(count-1)
meas tran ripple_high_start find v(READY) at=30u
let ripple_high_start_v = ripple_high_start
echo "ripple_high_start_v = $&ripple_high_start_v"
echo "ripple_high_toggles = $&ripple_high_toggles"
set high_toggles = $&ripple_high_toggles

* ripple 10 mV below the falling level, reached from below
let ripple_level = $falling - 0.01
alterparam t1=20u
alterparam v1=$&ripple_level
alterparam v2=$&ripple_level
alterparam v3=$&ripple_level
alterparam v4=$&ripple_level
reset
tran 1n 40u 0 2n
let high = v(READY) gt v(VDD)/2
let count = length(high)
let changes = abs(high[1,count-1] - high[0,count-2])
let window = time[1,count-1] ge 30u
let ripple_low_toggles = mean(changes*window)*(count-1)
meas tran ripple_low_start find v(READY) at=30u
let ripple_low_start_v = ripple_low_start
echo "ripple_low_start_v = $&ripple_low_start_v"
echo "ripple_low_toggles = $&ripple_low_toggles"
let ripple_toggles = $high_toggles + ripple_low_toggles
echo "ripple_toggles = $&ripple_toggles"

* cold start to 1.8 V in 1 us
alterparam t1=1u
alterparam v1=1.8
alterparam t2=30u
alterparam v2=1.8
alterparam t3=31u
alterparam v3=1.8
alterparam t4=32u
alterparam v4=1.8
alterparam ripple=0
reset
tran 1n 30u 0 5n
let high = v(READY) gt v(VDD)/2
let count = length(high)
let changes = abs(high[1,count-1] - high[0,count-2])
let start_edges = mean(changes)*(count-1)
let above = v(READY) - v(VDD)/2
meas tran start_at when above=0 rise=1
meas tran passes_rising when v(VDD)=$rising rise=1
let start_us = 1e6*start_at
let start_after_level_us = 1e6*(start_at - passes_rising)
* margin below the lower of 0.3 V and VDD/2 until VDD passes the rising level, from VDD = 0.1 V
let limit = (v(VDD) lt 0.6)*v(VDD)/2 + (v(VDD) ge 0.6)*0.3
let before = (time lt passes_rising)*(v(VDD) gt 0.1)
let start_low_margin_mv = 1000*vecmin((limit - v(READY))*before + 10*(1 - before))
meas tran start_end find v(READY) at=29u
let start_end_v = start_end
echo "start_us = $&start_us"
echo "start_after_level_us = $&start_after_level_us"
echo "start_low_margin_mv = $&start_low_margin_mv"
echo "start_edges = $&start_edges"
echo "start_end_v = $&start_end_v"

* start to 1.2 V, or 50 mV below the rising level where that is lower
let low_level = $rising - 0.05
let low_level = (low_level lt 1.2)*low_level + (low_level ge 1.2)*1.2
echo "low_start_level_v = $&low_level"
alterparam v1=$&low_level
alterparam v2=$&low_level
alterparam v3=$&low_level
alterparam v4=$&low_level
reset
tran 1n 30u 0 5n
let high = v(READY) gt v(VDD)/2
let count = length(high)
let changes = abs(high[1,count-1] - high[0,count-2])
let low_start_edges = mean(changes)*(count-1)
let limit = (v(VDD) lt 0.6)*v(VDD)/2 + (v(VDD) ge 0.6)*0.3
let after = v(VDD) gt 0.1
let low_start_margin_mv = 1000*vecmin((limit - v(READY))*after + 10*(1 - after))
meas tran low_start_peak max v(READY)
let low_start_peak_v = low_start_peak
echo "low_start_edges = $&low_start_edges"
echo "low_start_margin_mv = $&low_start_margin_mv"
echo "low_start_peak_v = $&low_start_peak_v"
.endc

.end
