* floe-bridge cross-coupled nMOS pair

.subckt floe_npair INP INN VSSP
* cross-coupled pair
* 340 um gives Rn about 10 ohm at Vgs = 1.8 V; L = 0.6 um is the 3.3 V rated nMOS length
Xground_p INP INN VSSP VSSP sg13_hv_nmos w=340u l=0.6u ng=34
Xground_n INN INP VSSP VSSP sg13_hv_nmos w=340u l=0.6u ng=34

* estimated wire loads
Cwire_inp INP VSSP 100f
Cwire_inn INN VSSP 100f
.ends floe_npair
