floe-bridge EMF testbench, rectifier beside the passive pair

.include ../netlist/floe_bridge.sp
* passive_pair.sp includes the switch and body-bias cells again, so ngspice warns that it ignores the second copy
.include passive_pair.sp
.include coil_tank.sp

* reference tank and load, the same values as coil_tank.sp
Vemf_ref ref_emf_p ref_emf_n SIN(0 {emf} 13.56meg)
Rbleed_ref ref_emf_n 0 1g
Rcoil_ref_p ref_emf_p ref_coil_p1 3.195
Lcoil_ref_p ref_coil_p1 ref_coil_p2 0.75u
Ctune_ref_p ref_coil_p2 ref_tank_p 183.6p
Vcoil_ref ref_tank_p REF_INP 0
Rcoil_ref_n ref_emf_n ref_coil_n1 3.195
Lcoil_ref_n ref_coil_n1 ref_coil_n2 0.75u
Ctune_ref_n ref_coil_n2 REF_INN 183.6p
Xref REF_INP REF_INN REF_VOUT 0 0 floe_passive_pair
Rload_ref REF_VOUT ref_load_return {rload}
Vsense_load_ref ref_load_return 0 0
Cload_ref REF_VOUT 0 1n
.ic v(REF_VOUT)={vout_start}

* cold start at the fixed EMFs, or at the one EMF that a sweep sets
.param emf=0
.param vout_start=0
.csparam emf_only={emf}

.control
set num_threads=1
let period = 1/13.56e6
let shortest = 2u
let chunk = 1u
let longest = 10u
let tolerance = 0.004
let tail = 7*period

* columns of each circuit's file, each followed by its probe
set rectifier = ( vin_p v(INP) vin_n v(INN) vout v(VOUT) icoil i(Vcoil) iload i(Vsense_load) gate_p v(xdut.xcore.gate_p) gate_n v(xdut.xcore.gate_n) ready v(xdut.xcore.ready) )
set reference = ( vin_p v(REF_INP) vin_n v(REF_INN) vout v(REF_VOUT) icoil i(Vcoil_ref) iload i(Vsense_load_ref) gate_p v(REF_INN) gate_n v(REF_INP) )

if emf_only > 0
  set emf_list = "$&emf_only"
else
  set emf_list = ( 1.6 1.8 2.0 2.2 )
end
echo $emf_list > emf_list.txt

foreach emf_value $emf_list
  alterparam emf = $emf_value
  reset

  * save the probes alone
  delete all
  set probes = ( $rectifier $reference )
  let index = 2
  while index le $#probes
    set index = $&index
    save $probes[$index]
    let index = index + 2
  end

  * run in chunks until both outputs hold still
  * A run stops only when two checks a chunk apart pass and agree, because a single check can fall on
  * the turning point of an output that is still moving.
  let check_at = shortest
  let settled = 0
  let steady_before = 0
  let rectifier_before = 0
  let reference_before = 0
  echo "emf $emf_value V: cold start"
  stop when time > $&check_at
  tran 20p $&longest 0 100p
  while settled = 0
    let now = time[length(time) - 1]
    let first_start = now - 5*period
    let first_end = now - 4*period
    let last_start = now - period
    meas tran check_rectifier_first avg v(VOUT) from=$&first_start to=$&first_end
    meas tran check_rectifier_last avg v(VOUT) from=$&last_start to=$&now
    meas tran check_reference_first avg v(REF_VOUT) from=$&first_start to=$&first_end
    meas tran check_reference_last avg v(REF_VOUT) from=$&last_start to=$&now
    let rectifier_drift = (check_rectifier_last - check_rectifier_first)/check_rectifier_last
    let reference_drift = (check_reference_last - check_reference_first)/check_reference_last
    let rectifier_move = (check_rectifier_last - rectifier_before)/check_rectifier_last
    let reference_move = (check_reference_last - reference_before)/check_reference_last
    echo "emf $emf_value V at $&now s: drift $&rectifier_drift and $&reference_drift, since the last check $&rectifier_move and $&reference_move"
    let steady = abs(rectifier_drift) lt tolerance & abs(reference_drift) lt tolerance
    let still = abs(rectifier_move) lt tolerance & abs(reference_move) lt tolerance
    let settled = steady & steady_before & still
    let steady_before = steady
    let rectifier_before = check_rectifier_last
    let reference_before = check_reference_last
    if settled = 0
      if now ge longest - period
        echo "emf $emf_value V: not settled after $&longest s"
        break
      end
      let check_at = check_at + chunk
      delete all
      if check_at lt longest
        stop when time > $&check_at
      end
      resume
    end
  end

  * copy the last periods of each circuit into a plot of their own and write it
  let count = length(time)
  let keep = time ge (time[count - 1] - tail)
  let tail_start = count - floor(mean(keep)*count + 0.5)
  let tail_end = count - 1
  set tail_start = $&tail_start
  set tail_end = $&tail_end
  set source = $curplot
  setplot new
  set tail_plot = $curplot
  let time = {$source}.time[$tail_start,$tail_end]
  setscale time
  set wr_singlescale
  set wr_vecnames
  option numdgt=10
  let which = 0
  foreach circuit rectifier reference
    if which = 0
      set probes = ( $rectifier )
    else
      set probes = ( $reference )
    end
    set columns = ( )
    let index = 1
    while index lt $#probes
      let next = index + 1
      set index = $&index
      set next = $&next
      set column = $probes[$index]
      set probe = $probes[$next]
      let $column = {$source}.{$probe}[$tail_start,$tail_end]
      set columns = ( $columns $column )
      let index = index + 2
    end
    wrdata emf_{$emf_value}_{$circuit}.dat $columns
    echo "emf $emf_value V: wrote emf_{$emf_value}_{$circuit}.dat"
    let which = which + 1
  end
  setplot $source
  destroy $tail_plot
  destroy $source
end
.endc

.end
