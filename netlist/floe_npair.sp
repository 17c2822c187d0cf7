* floe-bridge cross-coupled nMOS pair

.subckt floe_npair INP INN VSSP
* cross-coupled pair
* 340 um gives Rn about 10 ohm at Vgs = 1.8 V; L = 0.6 um is the 3.3 V rated nMOS length
Xground_p INP INN VSSP VSSP sg13_hv_nmos w=340u l=0.6u ng=34
Xground_n INN INP VSSP VSSP sg13_hv_nmos w=340u l=0.6u ng=34

* edge capacitors
* 15 pF on each input slows the edge after a release to about 0.2 V/ns, so the comparator turns its switch on before the input passes VOUT
* the coil current charges them without loss; two squares each, because one MIM may not exceed 5625 um2
Xedge_p1 INP VSSP cap_cmim w=71u l=71u
Xedge_p2 INP VSSP cap_cmim w=71u l=71u
Xedge_n1 INN VSSP cap_cmim w=71u l=71u
Xedge_n2 INN VSSP cap_cmim w=71u l=71u

* estimated wire loads
Cwire_inp INP VSSP 100f
Cwire_inn INN VSSP 100f
.ends floe_npair
