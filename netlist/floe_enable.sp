* floe-bridge handover latch

.subckt floe_enable IN OPP NREADY VDD VSSA VSUB EN ENB
* sample NREADY while the own input is low
* the nMOS is gated by the opposite input and the pMOS by the own input, so the gate is open only
* while this half's switch is off in both modes
* NREADY, not READY, is sampled because its edges are the detector's fast ones
Xsample_n latch OPP NREADY VSUB sg13_hv_nmos w=2u l=0.6u ng=1
Xsample_p latch IN NREADY VDD sg13_hv_pmos w=2u l=0.5u ng=1

* enable and keeper
* EN drives the comparator footer and pull-up, the stage-3 enables and the pass pMOS gate, a few hundred fF
* the keeper is long, so the sampling gate overrides it at any supply
Xen_p EN latch VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
Xen_n EN latch VSSA VSUB sg13_hv_nmos w=2u l=0.6u ng=1
Xkeep_p latch EN VDD VDD sg13_hv_pmos w=1.5u l=4u ng=1
Xkeep_n latch EN VSSA VSUB sg13_hv_nmos w=1.5u l=4u ng=1

* complement
Xenb_p ENB EN VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
Xenb_n ENB EN VSSA VSUB sg13_hv_nmos w=2u l=0.6u ng=1
.ends floe_enable
