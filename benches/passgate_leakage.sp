floe-bridge pass gate leakage in the active mode

.include ../netlist/floe_passgate.sp
.options method=gear reltol=1e-4

* active mode, EN at VDD = VOUT and the opposite input above VOUT
.param vout=1.2
Vout VOUT 0 {vout}
Vopp OPP 0 {vout + 0.3}
Vwell NW OPP 0
Vaux VAUX OPP 0
Vgate GATE 0 0
Vsense_vssa VSSA 0 0
Xpass OPP GATE VOUT VAUX VSSA 0 NW floe_passgate

.control
set num_threads=1
echo "vout_v leak_opp_to_gate_na gate_current_na"
foreach level 1.1 1.4 1.7 2.0 2.5
  alterparam vout = $level
  reset
  op
  let through = 1e9*i(Vgate)
  let into = -1e9*i(Vopp)
  echo "$level $&through $&into"
end
.endc

.end
