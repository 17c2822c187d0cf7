* floe-bridge comparator with its trip held near Vtn

.subckt floe_comparator_vtn IN VDD VSSA VSUB STATE OUT EN
* main divider
* about 46 kohm holds the mean divider current near 20 uA; with the speed-up capacitor the tap time constant is about 7 ns
* the ratio of 0.38 with the strong inverter nMOS below puts the release trip about 5 % above VDD at 1.86 V and
* 15 % above it at 1.4 V (slow ramp, tt), ahead of the comparator's and driver's lag at each supply
* 4 um wide strips for a quarter of the 1 um strips' mismatch
Xmain_top IN tap VSUB rhigh w=4u l=81.34u
Xmain_bottom tap VSSA VSUB rhigh w=4u l=49.86u

* auxiliary divider from STATE
* lifts the tap while the switch conducts, about 160 mV of hysteresis at IN with VDD at 1.86 V (120 mV at 1.4 V)
* the release must not undo itself when an early release leaves current in the coil
Xaux STATE tap VSUB rhigh w=0.5u l=98.54u
* a step at the tap when STATE switches makes each edge regenerative
Xkick STATE tap cap_cmim w=4u l=4u

* speed-up capacitor
* about 0.6 pF against the longer divider keeps the tap time constant near 7 ns and the tap at about 0.9 of a fast input edge
Xspeedup IN tap cap_cmim w=20u l=20u

* inverter
* the nMOS is stronger than the pMOS, so the threshold holds a fixed part near Vtn and the release trip at IN rises
* against VDD as VDD falls; at VOUT near 1.4 V the earlier trip covers the slower driver, and the low threshold
* moves the turn-on trip down the input edge
* 0.45 um nMOS for drive at small overdrive; the 6 um pMOS keeps the crowbar current at 2.0 V peak near that of floe_comparator's inverter
Xinv_p OUT tap VDD VDD sg13_hv_pmos w=6u l=0.5u ng=2
Xinv_n OUT tap foot VSUB sg13_hv_nmos w=11u l=0.45u ng=1

* enable
* the footer opens the pull-down while EN is low, so the inverter draws no crowbar current at any IN
Xfooter foot EN VSSA VSUB sg13_hv_nmos w=360u l=0.5u ng=36
* only holds OUT at VDD against leakage while EN is low; small, so OUT keeps its load
Xhold OUT EN VDD VDD sg13_hv_pmos w=1.5u l=0.5u ng=1
.ends floe_comparator_vtn
