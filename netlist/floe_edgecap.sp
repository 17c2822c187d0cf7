* floe-bridge edge capacitors

.subckt floe_edgecap INP INN VSSP
* input edge capacitors
* 15 pF on each input slows the input edge after a release to about 0.2 V/ns, which the comparator's turn-on lead is sized for
* two squares per input, because one MIM may not exceed 5625 um2 (DRC Mim.g)
Xedge_p1 INP VSSP cap_cmim w=71u l=71u
Xedge_p2 INP VSSP cap_cmim w=71u l=71u
Xedge_n1 INN VSSP cap_cmim w=71u l=71u
Xedge_n2 INN VSSP cap_cmim w=71u l=71u
.ends floe_edgecap
