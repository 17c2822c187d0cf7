* floe-bridge coil tank and load

* coil tank, split about the EMF
Vemf emf_p emf_n SIN(0 {emf} 13.56meg)
Rbleed emf_n 0 1g
Rcoil_p emf_p coil_p1 3.195
Lcoil_p coil_p1 coil_p2 0.75u
Ctune_p coil_p2 tank_p 183.6p
Vcoil tank_p INP 0
Rcoil_n emf_n coil_n1 3.195
Lcoil_n coil_n1 coil_n2 0.75u
Ctune_n coil_n2 INN 183.6p

* rectifier with VDD on VOUT and both grounds on ammeters
* the output pin has its own ammeter, so it reads the switch current alone
Xdut INP INN vout_pin VDD VSSA VSSP floe_bridge
Vsense_out vout_pin VOUT 0
Vsense_vdd VOUT VDD 0
Vsense_vssa VSSA 0 0
Vsense_vssp VSSP 0 0

* load, precharged
* the resistor has its own ammeter, so the output power holds for any load
.param rload=1k
Rload VOUT load_return {rload}
Vsense_load load_return 0 0
Cload VOUT 0 1n
.ic v(VOUT)={vout_start}
