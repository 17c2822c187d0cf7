floe-bridge passive-mode testbench, rectifier in its passive mode beside the passive pair

.include ../netlist/floe_comparator.sp
.include ../netlist/floe_npair.sp
.include ../netlist/floe_edgecap.sp
.include ../netlist/floe_passgate.sp
.include ../netlist/floe_auxrail.sp
.include passive_pair.sp

* rectifier in the passive mode
* The comparators and drivers are left out except for what loads the switch gates and the inputs in this
* mode: each comparator with STATE at 0 V, and the stage-4 devices of each driver held off.
.subckt floe_passive_mode INP INN VOUT VDD VSSA VSSP EN
Xcompare_p INP VDD VSSA VSSP VSSA compare_p EN floe_comparator
Xstage4_p_up gate_p VDD VDD VDD sg13_hv_pmos w=240u l=0.5u ng=24
Xstage4_p_down gate_p VSSP VSSP VSSP sg13_hv_nmos w=160u l=0.5u ng=16
Xpass_p INN gate_p EN vaux VDD VSSA VSSP floe_passgate
Xwell_p INP VOUT well_p floe_bodybias
Xswitch_p INP VOUT gate_p well_p floe_pswitch

Xcompare_n INN VDD VSSA VSSP VSSA compare_n EN floe_comparator
Xstage4_n_up gate_n VDD VDD VDD sg13_hv_pmos w=240u l=0.5u ng=24
Xstage4_n_down gate_n VSSP VSSP VSSP sg13_hv_nmos w=160u l=0.5u ng=16
Xpass_n INP gate_n EN vaux VDD VSSA VSSP floe_passgate
Xwell_n INN VOUT well_n floe_bodybias
Xswitch_n INN VOUT gate_n well_n floe_pswitch

Xaux INP INN vaux VSSP floe_auxrail
Xpair INP INN VSSP floe_npair
Xedge INP INN VSSP floe_edgecap
.ends floe_passive_mode

* coil tank of the rectifier, as in coil_tank.sp
Vemf emf_p emf_n SIN(0 {emf} 13.56meg)
Rbleed emf_n 0 1g
Rcoil_p emf_p coil_p1 3.195
Lcoil_p coil_p1 coil_p2 0.75u
Ctune_p coil_p2 tank_p 183.6p
Vcoil tank_p INP 0
Rcoil_n emf_n coil_n1 3.195
Lcoil_n coil_n1 coil_n2 0.75u
Ctune_n coil_n2 INN 183.6p

* rectifier with EN low and VDD on VOUT
Xdut INP INN VOUT VDD VSSA 0 EN floe_passive_mode
Ven EN 0 0
Vsense_vdd VOUT VDD 0
Vsense_vssa VSSA 0 0
Rload VOUT 0 {rload}
Cload VOUT 0 1n
.ic v(VOUT)=0

* reference tank and load
Vemf_ref ref_emf_p ref_emf_n SIN(0 {emf} 13.56meg)
Rbleed_ref ref_emf_n 0 1g
Rcoil_ref_p ref_emf_p ref_coil_p1 3.195
Lcoil_ref_p ref_coil_p1 ref_coil_p2 0.75u
Ctune_ref_p ref_coil_p2 ref_tank_p 183.6p
Vcoil_ref ref_tank_p REF_INP 0
Rcoil_ref_n ref_emf_n ref_coil_n1 3.195
Lcoil_ref_n ref_coil_n1 ref_coil_n2 0.75u
Ctune_ref_n ref_coil_n2 REF_INN 183.6p
Xref REF_INP REF_INN REF_VOUT ref_vssa 0 floe_passive_pair
Vsense_ref_vssa ref_vssa 0 0
Rload_ref REF_VOUT 0 {rload}
Cload_ref REF_VOUT 0 1n
.ic v(REF_VOUT)=0

.param emf=0
.param rload=1k
.csparam emf_only={emf}

.control
set num_threads=1
let period = 1/13.56e6
let stop_time = 8u
let window_start = stop_time - 5*period

if emf_only gt 0
  set emf_list = "$&emf_only"
else
  set emf_list = ( 1.6 1.8 2.0 2.2 )
end

echo "emf_v vout_v vout_ref_v vout_ratio vpeak_v vpeak_ref_v lag_p_ns lag_n_ns vaux_v vaux_min_v forward_bias_v gate_bias_v settled_bias_v vdd_ua"
foreach emf_value $emf_list
  alterparam emf = $emf_value
  reset
  save v(INP) v(INN) v(VOUT) v(REF_INP) v(REF_INN) v(REF_VOUT) v(xdut.gate_p) v(xdut.gate_n) v(xdut.xpass_p.well) v(xdut.xpass_n.well) v(xdut.vaux) i(Vsense_vdd)
  tran 20p $&stop_time 0 50p

  * output of each circuit over the last five periods
  meas tran vout_mean avg v(VOUT) from=$&window_start to=$&stop_time
  meas tran vout_ref_mean avg v(REF_VOUT) from=$&window_start to=$&stop_time
  meas tran vdd_current avg i(Vsense_vdd) from=$&window_start to=$&stop_time
  let ratio = vout_mean/vout_ref_mean

  * Vpeak, the mean of the largest abs(Vd) of each half period
  let vd = v(INP) - v(INN)
  let vd_ref = v(REF_INP) - v(REF_INN)
  let peak_sum = 0
  let peak_ref_sum = 0
  let index = 0
  while index lt 5
    let from = window_start + index*period
    let to = from + period
    meas tran top max vd from=$&from to=$&to
    meas tran bottom min vd from=$&from to=$&to
    meas tran top_ref max vd_ref from=$&from to=$&to
    meas tran bottom_ref min vd_ref from=$&from to=$&to
    let peak_sum = peak_sum + top - bottom
    let peak_ref_sum = peak_ref_sum + top_ref - bottom_ref
    let index = index + 1
  end
  let vpeak = peak_sum/10
  let vpeak_ref = peak_ref_sum/10

  * lag of each switch gate behind its opposite input at mid-rail, falling, mean of four edges
  * Each count starts where the opposite input rises through mid-rail, so both falls that follow are the same edge.
  let half = vout_mean/2
  let lag_p = 0
  let lag_n = 0
  let index = 0
  while index lt 4
    let from = window_start + index*period
    meas tran start_p when v(INN)=$&half rise=1 td=$&from
    meas tran start_n when v(INP)=$&half rise=1 td=$&from
    meas tran opp_fall_p when v(INN)=$&half fall=1 td=$&start_p
    meas tran fall_p when v(xdut.gate_p)=$&half fall=1 td=$&start_p
    meas tran opp_fall_n when v(INP)=$&half fall=1 td=$&start_n
    meas tran fall_n when v(xdut.gate_n)=$&half fall=1 td=$&start_n
    let lag_p = lag_p + (fall_p - opp_fall_p)/4
    let lag_n = lag_n + (fall_n - opp_fall_n)/4
    let index = index + 1
  end
  let lag_p_ns = 1e9*lag_p
  let lag_n_ns = 1e9*lag_n

  * auxiliary rail over the window
  meas tran vaux_mean avg v(xdut.vaux) from=$&window_start to=$&stop_time
  meas tran vaux_min min v(xdut.vaux) from=$&window_start to=$&stop_time

  * highest forward bias of a pass pMOS p+ region against its well, over the whole run
  let bias_p_opp = v(INN) - v(xdut.xpass_p.well)
  let bias_p_gate = v(xdut.gate_p) - v(xdut.xpass_p.well)
  let bias_n_opp = v(INP) - v(xdut.xpass_n.well)
  let bias_n_gate = v(xdut.gate_n) - v(xdut.xpass_n.well)
  let forward_bias = vecmax(bias_p_opp)
  foreach junction bias_p_gate bias_n_opp bias_n_gate
    if vecmax($junction) gt forward_bias
      let forward_bias = vecmax($junction)
    end
  end
  let gate_bias = vecmax(bias_p_gate)
  if vecmax(bias_n_gate) gt gate_bias
    let gate_bias = vecmax(bias_n_gate)
  end
  let vdd_ua = 1e6*vdd_current

  * the same over the settled window
  let settled_bias = 0
  foreach junction bias_p_opp bias_p_gate bias_n_opp bias_n_gate
    meas tran window_bias max $junction from=$&window_start to=$&stop_time
    if window_bias gt settled_bias
      let settled_bias = window_bias
    end
  end

  echo "$emf_value $&vout_mean $&vout_ref_mean $&ratio $&vpeak $&vpeak_ref $&lag_p_ns $&lag_n_ns $&vaux_mean $&vaux_min $&forward_bias $&gate_bias $&settled_bias $&vdd_ua"
  destroy all
end
.endc

.end
