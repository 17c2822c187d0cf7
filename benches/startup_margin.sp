floe-bridge start-up margin testbench

.include ../netlist/floe_bridge.sp
.include coil_tank.sp

* output hold, open during the search
Rhold VOUT hold {rhold}
Vhold hold 0 PWL(0 0 1 0)

* defaults for a run by hand
.param vdd=1.6
.include search_start.sp
.param rhold=1t
.csparam target={vdd}
.csparam vout_start={vout_start}
.csparam emf_start={emf}

.control
set num_threads=1
.include search.ctl
meas tran vout_settled avg v(VOUT) from=$&window to=$&stop

* build the staircase up from 0 V and back down from the settled output
let steps = floor(vout_settled/0.1 + 0.5)
let level_step = vout_settled/steps
let hold_time = 10*period
let ramp_time = 20n
let count = 2*steps + 2
let levels = vector(count)
let index = 0
while index <= steps
  let levels[index] = index*level_step
  let levels[count - 1 - index] = index*level_step
  let index = index + 1
end
let points = vector(4*count)
let index = 0
while index < count
  let points[4*index] = index*hold_time + ramp_time*(index gt 0)
  let points[4*index + 1] = levels[index]
  let points[4*index + 2] = (index + 1)*hold_time
  let points[4*index + 3] = levels[index]
  let index = index + 1
end
let stair_stop = count*hold_time
echo "staircase: $&count levels of $&level_step V, settled output $&vout_settled V, EMF $&emf_now V"

* hold the output on the staircase
alterparam rhold = 1m
alterparam vout_start = 0
reset
alter @Vhold[pwl] = points
save v(INP) v(INN) v(VOUT) i(Vsense_out) i(Vsense_vdd) i(Vsense_load) v(xdut.xcore.gate_p) v(xdut.xcore.gate_n)
tran 50p $&stair_stop 0 100p

* write the held run
let vin_p = v(INP)
let vin_n = v(INN)
let vout = v(VOUT)
let iswitch = i(Vsense_out)
let isupply = i(Vsense_vdd)
let gate_p = v(xdut.xcore.gate_p)
let gate_n = v(xdut.xcore.gate_n)
let iload = i(Vsense_load)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata margin.dat vin_p vin_n vout iswitch isupply gate_p gate_n iload
echo "startup_margin: wrote margin.dat"
.endc

.end
