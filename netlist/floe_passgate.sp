* floe-bridge passive-mode pass gate

.subckt floe_passgate OPP GATE EN VAUX VDD VSSA VSUB
* pass pMOS, gated by EN
* W/L = 16 holds the active-mode leakage at OPP = VOUT + 0.3 V near 7 nA at ff 70 C
* L = 1 um halves the leakage per square against 0.5 um for a sixth less drive
Xpass_p GATE EN OPP well sg13_hv_pmos w=16u l=1u ng=2

* pass nMOS, gated by PASS
* carries the falling edge, where the switch turns on; with PASS at the input peak, 80 um keeps the rectifier
* at 1.004 of the passive pair's output at ss 0 C, EMF 1.6 V
Xpass_n GATE PASS OPP VSUB sg13_hv_nmos w=80u l=0.6u ng=8

* PASS inverter on VAUX
* it only moves PASS at a handover
Xinvert_p PASS EN VAUX VAUX sg13_hv_pmos w=4u l=0.5u ng=1
Xinvert_n PASS EN VSSA VSUB sg13_hv_nmos w=1.5u l=0.6u ng=1

* PASS hold capacitor
* The pass nMOS channel would pull PASS down by about 0.15 V at each falling edge. About 1 pF to VAUX
* holds it, so that the nMOS keeps its overdrive through the edge.
Xhold PASS VAUX cap_cmim w=26u l=26u

* well of the pass pMOS
* cross-gated like the switch's body-bias pair, so the well is the higher of OPP and VDD; the gate never
* rises above either, and a small pair is enough for this small well
Xwell_from_opp well VDD OPP well sg13_hv_pmos w=2u l=0.5u ng=1
Xwell_from_vdd well OPP VDD well sg13_hv_pmos w=2u l=0.5u ng=1
.ends floe_passgate
