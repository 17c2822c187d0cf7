* floe-bridge supply-ready detector

.subckt floe_ready VDD VSSA VSUB READY NREADY
* sense diode and its mirror
* L = 2 um at W/L = 2.6 places the levels; a shorter or denser pMOS lifts ss 70 C against ss 0 C
* P2 is one copy of P1 (m = 1), so N1 must carry the whole leg current
Xp1 sense sense VDD VDD sg13_hv_pmos w=5.2u l=2u ng=1
Xp2 decide sense VDD VDD sg13_hv_pmos w=5.2u l=2u ng=1

* threshold nMOS
* W/L = 1/7.5 needs about 270 mV more gate drive than W/L = 2 at tt, so the rising level sits at 1.60 V there,
* above the 1.34 to 1.37 V that the passive mode gives at 1.6 V peak at every corner and below the 1.76 to 1.78 V
* that it gives at the 2.0 V peak EMF; the weak device also narrows the corners' spread from 315 to 177 mV
* (doc/low_supply_mode.rst); 1 um wide, since a 0.5 um device lifts the level 20 mV and its contacts leave
* Metal1 below the minimum area
Xn1 decide sense VSSA VSUB sg13_hv_nmos w=1u l=7.5u ng=1

* sense leg
* eight equal strips of 250 kohm (2.0 Mohm) hold the leg near 0.35 uA at the trip and 0.5 uA at 1.86 V
Xleg1 sense leg1 VSUB rhigh w=0.5u l=84.6u
Xleg2 leg1 leg2 VSUB rhigh w=0.5u l=84.6u
Xleg3 leg2 leg3 VSUB rhigh w=0.5u l=84.6u
Xleg4 leg3 leg4 VSUB rhigh w=0.5u l=84.6u
Xleg5 leg4 leg5 VSUB rhigh w=0.5u l=84.6u
Xleg6 leg5 leg6 VSUB rhigh w=0.5u l=84.6u
Xleg7 leg6 tap VSUB rhigh w=0.5u l=84.6u
Xleg8 tap VSSA VSUB rhigh w=0.5u l=84.6u

* hysteresis
* shorting one strip of eight while not ready raises the leg current by 14 %, which lifts the rising level about 25 mV
* 2 um keeps the short near 2 % of a strip with VDD at 1.3 V
Xshort tap NREADY VSSA VSUB sg13_hv_nmos w=2u l=0.6u ng=1

* sense filter
* 0.86 pF against the diode's 1/gm at the trip gives about 170 ns, so the 13.56 MHz ripple reaches the
* sense node at about a tenth; the plate to VSSA holds the sense node low through a fast start
Xfilter sense VSSA cap_cmim w=24u l=24u

* kick capacitor
* couples the NREADY edge back into the decide node, so the two inverters regenerate
* without it the loop closes only through the sense filter and NREADY also takes about 200 ns to switch
Xkick NREADY decide cap_cmim w=4u l=4u

* output inverters
* 4 um and 6 um pMOS for edges near 4 ns into 100 fF with VDD at 1.3 V; nMOS at half the pMOS width
Xready_p READY decide VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
Xready_n READY decide VSSA VSUB sg13_hv_nmos w=2u l=0.6u ng=1
Xnready_p NREADY READY VDD VDD sg13_hv_pmos w=6u l=0.5u ng=1
Xnready_n NREADY READY VSSA VSUB sg13_hv_nmos w=3u l=0.6u ng=1
.ends floe_ready
