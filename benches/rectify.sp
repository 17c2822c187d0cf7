floe-bridge rectify testbench

.include ../netlist/floe_bridge.sp
.include coil_tank.sp

* defaults for a run by hand
.param vdd=2.0
.include search_start.sp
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
