* floe-bridge comparator

.subckt floe_comparator IN VDD VSSA VSUB STATE OUT
* main divider
* about 93 kohm keeps the mean divider current near 10 uA; the ratio puts the release trip at IN = VDD
Xmain_top IN tap VSUB rhigh w=1u l=31.69u
Xmain_bottom tap VSSA VSUB rhigh w=1u l=31.54u

* auxiliary divider from STATE
* 4% of the top conductance lifts the tap while the switch conducts, 72 mV of hysteresis at IN
Xaux STATE tap VSUB rhigh w=0.5u l=362.8u
* a kick of about 100 mV at the tap makes each edge regenerative and outlasts the input's overshoot
Xkick STATE tap cap_cmim w=2u l=2u

* speed-up capacitor
* a 1.5 ns lead over the ramp at IN, which offsets the inverter's lag; the tap settles in about 4 ns, so the input edge is forgotten well before the release
Xspeedup IN tap cap_cmim w=12u l=12u

* inverter
* L = 0.5 um is where the thresholds of sg13_hv_nmos and sg13_hv_pmos match; Wp/Wn = 4.6 centres the trip at VDD/2
* about 50 uA at the trip while its switch conducts
Xinv_p OUT tap VDD VDD sg13_hv_pmos w=18.4u l=0.5u ng=2
Xinv_n OUT tap VSSA VSUB sg13_hv_nmos w=4u l=0.5u ng=1

* estimated wire loads
Cwire_tap tap VSUB 10f
Cwire_out OUT VSUB 5f
.ends floe_comparator
