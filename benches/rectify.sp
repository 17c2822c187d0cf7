floe-bridge rectify testbench

.include ../netlist/floe_bridge.sp
.include coil_tank.sp

* defaults for a run by hand
.param vdd=2.0
* the search starts where the settled runs at tt lay: 1.175, 1.237 and 1.241 times the target at 1.6, 2.0
* and 2.6 V peak (1.15 to 1.25 times it at the other corners), so that most runs take one or two passes
.param emf={vdd*(vdd < 2 ? 1.175+0.155*(vdd-1.6) : 1.237+0.0067*(vdd-2))}
.param vout_start={0.95*vdd}
.csparam target={vdd}
.csparam vout_start={vout_start}
.csparam emf_start={emf}

.control
set num_threads=1
.include search.ctl

* write the settled run
let vin_p = v(INP)
let vin_n = v(INN)
let vout = v(VOUT)
let icoil = i(Vcoil)
let iswitch = i(Vsense_out)
let gate_p = v(xdut.xcore.gate_p)
let gate_n = v(xdut.xcore.gate_n)
let issa = i(Vsense_vssa)
let iload = i(Vsense_load)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata rectify.dat vin_p vin_n vout icoil iswitch gate_p gate_n issa iload
echo "rectify: wrote rectify.dat"
.endc

.end
