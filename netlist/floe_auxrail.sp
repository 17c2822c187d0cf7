* floe-bridge auxiliary rail

.subckt floe_auxrail INP INN VAUX VSUB
* rectifying diodes
* diode-connected pMOS, well on VAUX; with no DC load the rail is set by the input peaks of the cold start
Xdiode_p VAUX VAUX INP VAUX sg13_hv_pmos w=16u l=0.5u ng=2
Xdiode_n VAUX VAUX INN VAUX sg13_hv_pmos w=16u l=0.5u ng=2

* reservoir
* about 3.7 pF, so the charge the PASS nodes take at each edge moves the rail by a few millivolts
Xhold VAUX VSUB cap_cmim w=50u l=50u
.ends floe_auxrail
