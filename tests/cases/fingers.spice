* finger merge case, written for the merge tests
.subckt floe_core INP INN VOUT VDD VSSA VSSP
X1 INP gate_p VOUT well_p sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
Cw0 INP VOUT 3.2e-14
X2 INP gate_p VOUT well_p sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X3 VOUT gate_p INP well_p sg13_hv_pmos ad=1.0p pd=6.0u as=2.5p ps=12.0u w=10u l=0.5u pre_layout=0
X4 INP gate_n VOUT well_p sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X5 INP gate_p VOUT well_p sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X9 tap VSSA VSSP rhigh l=5.95u w=1u b=0
.ends floe_core
