floe-bridge comparator trip-point testbench

.include ../netlist/floe_comparator.sp
.include ../netlist/floe_driver.sp

* defaults for a run by hand
.param vdd=2.0
.options method=gear reltol=1e-4

* comparator with its driver as load, STATE held from a source
Vsupply VDD 0 1.8
Vin IN 0 1.8
Vstate STATE 0 0
Vsense_vssa VSSA 0 0
Xcompare IN VDD VSSA 0 STATE compare VDD floe_comparator
Xdrive compare VDD 0 gate spare VDD 0 floe_driver
Cgate gate 0 1.1p

.control
set num_threads=1
echo "supply_v trip_release_mv trip_turnon_mv hysteresis_mv"
foreach supply 1.35 1.5 1.65 1.8 1.95 2.1 2.25 2.4
  alter Vsupply dc = $supply
  let low = $supply - 0.3
  let high = $supply + 0.45
  set low = $&low
  set high = $&high

  * release trip with the switch on (STATE high)
  alter Vstate dc = $supply
  dc Vin $low $high 0.5m
  let above_mid = v(compare) - v(VDD)/2
  meas dc release find v(IN) when above_mid=0 cross=1
  let release_mv = 1000*(release - $supply)
  set release_mv = $&release_mv

  * turn-on trip with the switch off (STATE low)
  alter Vstate dc = 0
  dc Vin $low $high 0.5m
  let above_mid = v(compare) - v(VDD)/2
  meas dc turnon find v(IN) when above_mid=0 cross=1
  let turnon_mv = 1000*(turnon - $supply)
  let hysteresis_mv = turnon_mv - $release_mv
  echo "$supply $release_mv $&turnon_mv $&hysteresis_mv"
end
.endc

.end
