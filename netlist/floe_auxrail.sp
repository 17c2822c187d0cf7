* floe-bridge auxiliary rail

.subckt floe_auxrail INP INN VAUX VSUB
* charging pMOS
* each is gated by the opposite input, so it is fully on while its own input is the upper one and the rail
* follows the input peaks; a diode-connected device charges only in weak inversion and leaves the rail
* 0.2 to 0.35 V under VOUT
* well on VAUX, the highest node of the cell once charged
Xcharge_p VAUX INN INP VAUX sg13_hv_pmos w=8u l=0.5u ng=2
Xcharge_n VAUX INP INN VAUX sg13_hv_pmos w=8u l=0.5u ng=2

* reservoir
* about 1 pF against the PASS nodes' edge charge, which the charging pMOS replace every half period
* two halves, one drawn beside each pass gate
Xhold_p VAUX VSUB cap_cmim w=18.4u l=18.4u
Xhold_n VAUX VSUB cap_cmim w=18.4u l=18.4u
.ends floe_auxrail
