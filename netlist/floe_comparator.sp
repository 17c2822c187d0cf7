* floe-bridge comparator

.subckt floe_comparator IN VDD VSSA VSUB STATE OUT EN
* main divider
* about 34 kohm holds the mean divider current near 27 uA; with the speed-up capacitor the tap time constant is about 8 ns
* the ratio of 0.475 moves the release trip about 5 % above VDD, ahead of the comparator's lag
* 4 um wide strips for a quarter of the 1 um strips' mismatch
Xmain_top IN tap VSUB rhigh w=4u l=51.03u
Xmain_bottom tap VSSA VSUB rhigh w=4u l=46.16u

* auxiliary divider from STATE
* 5.6 % of the top conductance lifts the tap while the switch conducts, 100 mV of hysteresis at IN
* the release must not undo itself when an early release leaves current in the coil
Xaux STATE tap VSUB rhigh w=0.5u l=98.54u
* a step of about 47 mV at the tap (100 mV referred to IN) when STATE switches makes each edge regenerative
Xkick STATE tap cap_cmim w=4u l=4u

* speed-up capacitor
* about 0.86 pF makes the tap follow a fast input edge at about 0.9 of its swing, so the comparator trips as IN reaches VDD
Xspeedup IN tap cap_cmim w=24u l=24u

* inverter
* L = 0.5 um is where the thresholds of sg13_hv_nmos and sg13_hv_pmos lie closest; Wp/Wn = 4.6 as tuned in the whole rectifier
* about 45 uA at the trip while its switch conducts
Xinv_p OUT tap VDD VDD sg13_hv_pmos w=18.4u l=0.5u ng=2
Xinv_n OUT tap foot VSUB sg13_hv_nmos w=4u l=0.5u ng=1

* enable
* the footer opens the pull-down while EN is low, so the inverter draws no crowbar current at any IN
* the trip current reaches a few hundred uA at 2.4 V, and the footer's drop moves the trip at IN by about
* 1.7 mV at ff_hot there (0.8 mV at 720 um), small against the 60 to 113 mV spread of the corners
Xfooter foot EN VSSA VSUB sg13_hv_nmos w=360u l=0.5u ng=36
* only holds OUT at VDD against leakage while EN is low; small, so OUT keeps its load
Xhold OUT EN VDD VDD sg13_hv_pmos w=1.5u l=0.5u ng=1
.ends floe_comparator
