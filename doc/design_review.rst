Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and worked
concrete cases by hand. A second reading of the corrected plan added five more cases (S1 to S5).
The first whole circuit was then read as netlists and waveforms (F1 to F8), and the gate guard that
answers F2 was reviewed by hand calculation before it was built (G1 to G6). That guard was built and
measured, answered G1 to G6 as listed, and was not kept, because the late release at low VDD stayed
(``doc/failures.rst``). A third answer to F2, a passive gate drive below a supply-ready threshold, was
reviewed by one reviewer with only the specification, the plan and the change, from hand calculation
and DC runs of single kit devices (H1 to H5). It was probed with a behavioural not-ready level and not
built. The drawn core, the model and the datasheet were then read at fixed coil EMFs, beside the same
devices wired as a passive pair (K1 to K9). The low-supply mode that answers K3
(``doc/low_supply_mode.rst``) was reviewed by one reviewer with only the specification, the plan and
the change, from hand calculation and eleven ngspice runs of the detector and of single devices
(L1 to L6), and changed as it asked. The landing that followed was read against its own figures
(M1 to M9), and the mode's handover, changed after that reading, was reviewed again by one reviewer with
only the specification, the plan and the change, from hand calculation and four ngspice sketches of kit
devices (N1 to N5). The mode is now built and drawn. Each finding is listed
with its failing case, severity, the fix, and the run or test that covers it. Where the cover is
still open, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - An inverter sized for a trip point of VDD/2 at one supply lets a tenth of every common
       threshold shift reach the tap; at ff 70 C the switch opens 34 mV late.
     - high
     - Comparator devices at L = 0.5 um, where the sg13_hv thresholds match, with Wp/Wn set for
       equal current factors; k set from the simulated trip point.
     - ``make trip-corners`` (results in ``doc/trip_point.rst``); rectify at ff_hot in sign-off;
       single_pulse.
   * - R2
     - A static auxiliary pull-down holds the tap below the trip point through conduction, so the
       switch chatters.
     - high
     - The auxiliary divider is fed from STATE, the driver node that is high while the switch
       conducts, so it lifts the tap only while the switch is on (hysteresis of about 72 mV at IN).
     - function_typical, function_corners, function_mismatch.
   * - R3
     - An early release leaves coil current that lifts IN by about 70 mV per 0.1 mA and
       re-triggers the comparator.
     - high
     - Release placed after the current zero; the hysteresis and a cap_cmim kick from STATE hold
       the switch off after release.
     - release_early, release_early_mismatch, single_pulse.
   * - R4
     - VSSA and VSSP both tap the substrate and extract as one net.
     - high
     - Every bulk, ptap and rhigh body of the core is on VSSP; VSSA carries only divider bottoms and
       comparator nMOS sources.
     - Every nMOS bulk and rhigh body in ``netlist/`` was checked to be on VSSP (VSUB); the drawn core
       matches its schematic in LVS with VSSA and VSSP apart (``signoff run signoff/floe_core.toml``),
       and bias_current reads 75.1 uA on the extracted core.
   * - R5
     - At start-up and at 1.6 V peak the comparator runs near Vtn + abs(Vtp).
     - high
     - Design point moved to ss 0 C at 1.6 V peak.
     - cold_start at every corner; single_pulse at 1.6 V.
   * - R6
     - A release exactly at the zero reads slightly negative and fails a lone maximum.
     - high
     - turnoff_delay_ns is listed in as_printed, signed, printed for each switch; a double release
       fails the measure.
     - ``tests/test_measure_rectify.py`` (releases of -1 ns and +2 ns in both switch orders, double
       release, late release with a later recrossing of zero).
   * - R7
     - The VOUT pin carries gate feedthrough that reads as 2% reverse charge.
     - medium
     - First fixed by taking the charges from the coil current, which F1 showed wrong. Reverse
       charge is now the negative switch current from the zero that ends each conduction lobe until
       the gate passes 90 % of VOUT, and forward charge is the net switch charge plus that, so
       feedthrough at the edges cancels.
     - ``tests/test_measure_rectify.py`` (1.7 pC spikes read below 0.05 %, a 3 ns late release
       reads 0.5 dI/dt td^2 within 10 %).
   * - R8
     - The bias budget assumed a large overdrive that does not exist.
     - medium
     - Trip-point current chosen first (about 45 uA while its switch conducts); the sizing script
       shows the mismatch share is still exceeded (open).
     - bias_current; mismatch rows.
   * - R9
     - The loss lines did not add up and the switch width contradicted its own rule.
     - medium
     - Widths from the sizing script, which now prints the loss lines; the switch was narrowed from
       the 440 um loss minimum to 300 um to steepen the tap's slope (see ``doc/failures.rst``).
     - pce, pce_high.
   * - R10
     - The CPU budget had no margin.
     - medium
     - Each amplitude search starts from an estimated EMF and precharges VOUT to the last
       measured level.
     - CI wall time, recorded in the README.
   * - S1
     - sf and fs processes move the trip point by about 20 mV at the tap and are never simulated.
     - high
     - Not fixed. The trip sweep runs at sf and fs (``make trip-corners``); a replica-biased
       reference is the candidate fix.
     - ``doc/trip_point.rst``; open in ``signoff/pending`` (skewed_corners).
   * - S2
     - A speed-up capacitor with a 9 ns tap time constant remembers the input edge at the release.
     - medium
     - Not fixed. The 0.86 pF speed-up capacitor that anticipates the turn-on gives a tap time
       constant near 8 ns and leaves about 12 mV of edge residue at the tap 30 ns after the edge
       at tt, moving by tens of millivolts over the passive corners.
     - ``make release`` at tt and the passive corners (``doc/trip_point.rst``); open in
       ``signoff/pending`` (edge_residue).
   * - S3
     - The mismatch run judges only reverse charge, so early or repeated releases pass.
     - high
     - Rows release_early_mismatch, release_late_mismatch and function_mismatch judge every seed.
     - Those rows (20 seeds).
   * - S4
     - A cold start at 2.6 V peak may overshoot the 3.3 V rating.
     - high
     - Cold start at 2.6 V peak runs at every corner and prints the highest device voltage.
     - startup_overshoot.
   * - S5
     - Gating the auxiliary pull-down from a node that is high while the switch is on gives
       negative hysteresis.
     - high
     - The auxiliary divider is fed from STATE (high while on) into the tap, so it lifts the tap
       while the switch conducts. The DC sweep shows the turn-on trip above the release trip.
     - ``make trip`` (hysteresis_mv positive at every supply).
   * - F1
     - The coil current also charges the 15 pF edge capacitance, so it crosses zero 0.45 ns before
       the switch current, and after a release it discharges that capacitance without passing a
       switch. The first cut printed 1.48 ns and 4.53 % reverse charge at tt, 2.0 V peak.
     - high
     - A 0 V source between the core's VOUT pin and the load gives the switch current, from which
       the turn-off delay and both charges are taken. At tt, 2.0 V peak (schematic, ``make
       rectify``): 1.05 ns and 0.45 %.
     - ``tests/test_measure_rectify.py`` (an early release on a capacitive input reads 0 %, a known
       late release reads 0.5 x slope x t^2, feedthrough, both orders, garbled input).
   * - F2
     - The rectifier has a second, low operating state: at tt, 1.6 V peak, VOUT ends near 0.7 V, and
       the same appears at ss 70 C, 2.0 V peak, and in cold starts.
     - high
     - Open after three attempts: a gate guard in the last driver stage (G1 to G6), a faster
       release path, and a passive gate drive below a supply-ready threshold (H1 to H5), each in
       ``doc/failures.rst`` with its figures. Extrapolated from the release bench (10.8 ns at VDD
       1.2 V and 7.3 ns at 1.4 V, ss 0 C), the inverter comparator releases within 3 ns only above
       about 1.63 V there, while the normal state at 1.6 V peak gives about 1.49 V of VDD.
     - startup_margin, cold_start_match, cold_start_state and cold_start_switching at every corner;
       pce and vout_ratio at ss_cold and ss_hot (pending).
   * - F3
     - The cold start at ss_cold read 0.57 us against a precharged run with PCE 29 %.
     - high
     - The startup bench prints end_ratio, end_match and end_edges of its last five periods.
     - cold_start_state (VOUT/Vpeak at least 0.85), cold_start_match and cold_start_switching at
       every corner.
   * - F4
     - The speed-up capacitor leaves 12 to 48 mV of the input edge at the tap at the release.
     - high
     - Open. A fully compensated tap removed the residue (-0.1 mV at tt, 6 mV at wcs and bcs) but lost
       the turn-on lead, and a short tap time constant made the turn-on 2.7 ns late
       (``doc/failures.rst``).
     - ``make release`` at every corner and at tt with wcs and bcs passives (``doc/trip_point.rst``);
       pending (edge_residue).
   * - F5
     - The release trip moves 73 to 125 mV at IN over the corners at 1.8 V, and sf and fs move it
       by +72 and -73 mV.
     - high
     - Open. A 1 um inverter reduced the spread (30 to 53 mV at IN over the four corners) but was
       too slow at turn-on; the kept comparator spans 60 to 113 mV.
     - ``make trip-corners`` and the release bench (``doc/trip_point.rst``); release_early and
       release_late at every corner (pending).
   * - F6
     - The 1 um divider strips give about 10 mV sigma at the tap.
     - high
     - The main divider strips are 4 um wide (about 2.5 mV sigma at the tap).
     - release_early_mismatch, release_late_mismatch, reverse_charge_mismatch (20 seeds).
   * - F7
     - At ff_hot, 2.0 V peak, the P switch releases twice in a half period.
     - high
     - The hysteresis is 100 mV at IN, so the early release at ff_hot no longer repeats at 2.0 V
       peak. At 2.6 V peak it still does, because the release trip lies above the plateau that the
       switch current holds IN at.
     - function_corners; single_pulse at 2.6 V peak (pending).
   * - F8
     - The four edge capacitors (about 20,000 um2) sat unnamed inside floe_npair.
     - medium
     - They are their own cell, floe_edgecap, named in the block diagram, the pin and area tables.
       Their size was not changed, because 30 pF per input did not help the compensated tap.
     - rectify runs with floe_edgecap; the area table in the README.
   * - G1
     - With the NAND alone, turning guard_n off leaves the gate floating low, and a 10 um guard_p
       releases no sooner than the comparator below about 1 V.
     - high
     - lift_n (20 um / 0.6 um, VDD to the gate, gate on the opposite input) was added. The release
       below the takeover stayed about 10 ns late, because the inputs do not move before it.
     - startup_margin on the guard's build (release 10.0 ns at tt, 1.6 V peak); guard not kept.
   * - G2
     - At low VDD the chain cannot follow 13.56 MHz, so the switch is either diode-connected or held
       on.
     - high
     - start_second and start_n (4 um / 1 um, gates on COIL) made the switch self-gated. The margin
       at ss_cold, 0.8 V, went from -748 uA to +1369 uA, but the late release stayed.
     - startup_margin and the cold start at every corner on the guard's build; guard not kept.
   * - G3
     - guard_n at the gate loads it and kicks COIL at every edge.
     - medium
     - stage4_n was placed at the gate and guard_n at VSSP, stage 3 made 1.4 times wider.
     - Guard not kept.
   * - G4
     - The guard adds gate charge beyond the 0.20 mW budget.
     - low
     - Measured: PCE at tt, 2.0 V peak, fell from 83.7 % to 81.7 % with the NAND and lift, and to
       79.1 % with the start devices. This is one reason the guard was not kept.
     - pce, pce_high.
   * - G5
     - guard_n and stage4_n at 0.5 um are below the 3.3 V rating length.
     - low
     - stage4_n, guard_n and lift_n were 0.6 um long, the start devices 1 um.
     - Guard not kept.
   * - G6
     - A few periods per level show only the starting state.
     - medium
     - The margin bench holds each level 10 periods and measures the last five, up from 0 V and down
       from the settled output. Read again with the window ending at the 10th period, the 14-period
       staircases of make signoff on revision 14cf60f give every level's margin within 18 uA at every
       corner, and the least margin within 1 uA.
     - startup_margin at every corner.
   * - H1
     - The passive state gives VOUT about 0.846 Vpeak and the active state 0.905 or more, so any
       amplitude between V_F/0.905 and V_R/0.846 has two stable states even without hysteresis. At
       tt, 1.65 V peak, a cold start settles passive at 1.40 V, below V_R = 1.45 V, while a
       precharged run stays active at 1.49 V, above V_F = 1.35 V. The band covers about 1.60 to
       1.71 V peak at tt and 1.66 to 1.89 V peak at ss 0 C.
     - high
     - None within the change. The handover would need V_R below about 1.32 V at every corner,
       which at ss 0 C lies below Vtn + abs(Vtp) = 1.43 V. The change was not built.
     - Probe with an ideal 1.45 V not-ready level (``doc/failures.rst``): tt, 1.6 V peak, ended at
       0.616 Vpeak and ff_hot at 0.665.
   * - H2
     - The proposed hysteresis, a READY-gated device shorting part of the detector's resistor,
       raises the threshold once the supply is ready, which is negative feedback: between 1.45 and
       1.55 V at tt NOTREADY would oscillate or sit at mid-rail.
     - high
     - The shorting device would have to be gated by NOTREADY. Not built.
     - Review only; the change was not built.
   * - H3
     - At ss 0 C no threshold meets both ends. The comparator is within its window only above
       about 1.63 V, while a ready threshold above 1.73 V would leave 2.0 V peak passive at 68.9 %
       PCE and 0.840 VOUT/Vpeak, below the pce and vout_ratio limits.
     - high
     - None within the inverter comparator. This is the analysis that keeps the low-state rows
       pending.
     - Probe at ss 0 C, 2.0 V peak, with the 1.45 V level: PCE 82.6 %, release 4.8 to 6.1 ns after
       the zero and 11.5 % reverse charge.
   * - H4
     - In the forced state the 160 um stage-4 nMOS, source on the opposite input, beats a 10 um
       lift. At ss 0 C, VDD 1.35 V, own input 0.1 V and opposite input 0.2 to 0.4 V, the switch gate
       sits 0.1 V above the opposite input and the switch conducts 0.6 to 2.0 mA back.
     - medium
     - A series nMOS gated by the switch's own input in the stage-4 return. Not built.
     - Review only; the change was not built.
   * - H5
     - A 2 um / 0.5 um force nMOS on the comparator output loses to the inverter's pMOS in the low
       half period and draws about 0.1 mA per side from VDD to VSSA.
     - medium
     - None kept. Forcing the output in a probe confirmed it: with a 2 um force the passive state
       reached 0.846 Vpeak at ss 0 C, 1.6 V peak, but PCE fell from 75.9 % (passive pair) to 67.9 %
       with 161 uA from VSSA; a 1 um / 2 um force did not hold the output at all.
     - Probe runs in ``doc/failures.rst``.
   * - K1
     - PCE was computed for a 1 kohm load whatever the load: 156 % at 2 kohm, tt, 2.0 V peak.
     - high
     - The load resistor has its own ammeter (``rload`` is a deck parameter), the output power is
       mean(VOUT x Iload), and a PCE outside 0 to 100 % is an error.
     - ``tests/test_measure_rectify.py``: known answers at 1 and 2 kohm, 2 kohm reading half of 1 kohm,
       output power above input power and a negative load current, both of which must fail.
   * - K2
     - The amplitude search stopped on an output that still moved 9.3 % over its window (tt, 1.6 V
       peak), and two EMFs gave 1.6 V peak.
     - high
     - The search stops only when the amplitude is on target and the output meets the 0.5 % settling
       rule; a pass on target that still moves runs again, and 16 passes without that are an ngspice
       error that voids the run. The startup benches take their EMF and target from that pass.
     - Checked with ``signoff sim ... rectify --corner tt``: 2.0 V peak settles in four passes with
       the same figures (PCE 84.495 %), and 1.6 V peak on the present core ends in the error after 16
       passes. The EMF bench prints Vpeak at each fixed EMF.
   * - K3
     - Below about 1.29 V (tt) and 1.45 V (ss_cold) of output the rectifier gives far less than the
       passive pair on the same devices.
     - high
     - The low-supply mode of ``doc/low_supply_mode.rst``, reviewed as L1 to L6. It is not built
       yet.
     - ``benches/emf_pair.sp`` with the rows passive_ratio and mode_changes at every corner: 0.354 to
       1.005, no value at tt, pending.
   * - K4
     - At ff_hot the P switch releases twice per half period from 2.2 V peak up.
     - high
     - None yet. The baseline was run again on the extracted core at 2.6 V peak: ff_hot releases twice
       (1059.18 and 1062.97 ns), and tt releases 0.36 ns after the zero.
     - single_pulse at 1.6 and 2.6 V peak, pending.
   * - K5
     - The core's own row read 0.11 ns at ss_cold against 4.43 ns for the whole circuit.
     - medium
     - ``benches/core_release.sp`` drives the input with the rectify run's edge, conduction length and
       current ramp at each corner.
     - core_release: 1.61 ns against 1.58 ns at tt and 4.60 ns against 4.43 ns at ss_cold (extracted),
       so the row now misses its 3 ns, pending as turnoff_delay is.
   * - K6
     - The binding cold-start row read met against an output that is no state of the circuit.
     - high
     - The search of K2 gives the target only from a settled pass, so these rows now read no value
       where there is none.
     - cold_start and cold_start_match at every corner, pending until K3 is built.
   * - K7
     - Only one circuit slip was planted.
     - high
     - ``tests/faults/bodybias_self_gated.patch`` gives each body-bias pMOS its gate on its own source,
       in the netlist and the drawing alike, so LVS matches and the core is extracted again.
     - The pce row does not catch it: with the amplitude search started near the settled EMF, PCE falls
       to 80.3, 79.9, 79.1 and 75.3 % at tt, ss_cold, ss_hot and ff_hot, all above 75 % (an earlier
       run read 44.51 % at ss_cold only because its search passed through a low state). It is a listed
       miss in ``signoff/pending``. A second slip, ``tests/faults/divider_wide.patch``, draws both legs
       of each main divider 8 um wide instead of 4 um at the same length, in the netlist and the sizes
       that the drawing reads, so LVS matches and the trip stays. The bias_current row catches it:
       142.5 uA against 80 uA at tt (``signoff sim`` of the patched copy, core extracted again), while
       the rectifier still settles with 20 edges and 81.2 % PCE.
   * - K8
     - The datasheet promised about 0.9 Vpeak over 1.6 to 2.6 V peak.
     - medium
     - The datasheet gives VOUT and PCE against the EMF beside the passive pair from ``make emf-sweep``,
       run at the four corners from EMF 1.5 to 3.3 V on the present core (76 runs, all with a value).
     - ``doc/emf_sweep.rst`` and the datasheet's EMF section.
   * - K9
     - The 34 kohm tap runs about 100 um across the core.
     - low
     - At the next change of the layout, which the low-supply mode will bring.
     - Open.
   * - L1
     - With the pass nMOS gate at most VOUT, a cold start stalls near 0.4 V (tt) and 0.25 V (ss 0 C):
       the pass pMOS holds the switch gate only down to about abs(Vtp).
     - high
     - An auxiliary rail rectified from the two switch n-wells supplies the inverter that drives the
       pass nMOS gates (``floe_auxrail``).
     - Startup bench at 1.6 V peak, once the mode is simulated. Open.
   * - L2
     - The pass pMOS's gate-side junction forward-biases by up to 0.56 V in a cold start.
     - low
     - The rail of L1 keeps the gate near the opposite input; 0.16 V or less remained in the review's run.
     - Open with L1.
   * - L3
     - A footer of ten times the inverter nMOS moves the trip at X by up to 5.4 mV over corners and
       supply, against the 1.0 mV budget.
     - high
     - A footer stays only if its trip spread is under 0.5 mV in ``make trip-corners``, otherwise the
       crowbar in the not-ready state (about 1.5 uA at VDD 1.35 V, tt) is recorded.
     - make trip-corners. Open.
   * - L4
     - READY rising in mid-conduction turns the stage-4 pMOS on while the pass nMOS still holds the gate
       low.
     - medium
     - The detector gives a driver enable that rises about 10 ns after READY and a pass enable that
       falls with it, and the reverse on the way down.
     - An EMF step across the level at four phases of the cycle. Open.
   * - L5
     - Sized to the change's own rule, the falling level lies about 50 mV below the meeting point, which
       gives a band of two states or a limit cycle.
     - medium
     - The falling level sits at the meeting point plus half the ripple plus three sigma of the
       detector's offset at every corner.
     - emf_pair (mode_changes) at every corner. Open.
   * - L6
     - At ss_cold, 1.6 V peak, the best state is passive at about 0.846 Vpeak, under the cold-start
       state row's 0.85.
     - low
     - None within this mode. The row stays pending there with this analysis.
     - cold_start_state at ss_cold.
   * - M1
     - The low-supply mode was simulated on a side branch and only its page reached main.
     - high
     - Each block was rebuilt from the page and landed as its own leaf file with its bench
       (``floe_ready``, ``floe_auxrail``, ``floe_enable``, ``floe_passgate``, the enables of
       ``floe_comparator`` and ``floe_driver``), then wired into the core and drawn.
     - ``benches/ready.sp``, ``benches/enable.sp``, ``benches/passive_mode.sp``,
       ``benches/passgate_leakage.sp``, ``benches/driver_disable.sp``; LVS of ``floe_core``.
   * - M2
     - On the schematic core, ss_cold, 2.0 V peak, the search lands in the low state (VOUT/Vpeak 0.588).
     - high
     - The low-supply mode.
     - rectify at ss_cold in sign-off, on the extracted core.
   * - M3
     - The speed-up capacitor's edge residue, which moves by a factor of 2 to 3 with the passives, sets
       most of the release spread.
     - high
     - Open. A residue cancel through a second capacitor switched from STATE, which tracks tau, brought
       ss_cold to 3.23 ns on the schematic but cost 24.5 uA of bias and broke ff_hot
       (``doc/release_attempts.rst``).
     - release_early and release_late, pending (edge_residue).
   * - M4
     - A lockout gives one release at ff_hot, 2.6 V peak, but about 4 ns early.
     - medium
     - A lockout of two series pMOS re-armed by a low input was tried on the schematic: one release at
       ff_hot, 2.6 V peak, 4.4 ns before the zero and 6 points of PCE lost. Not kept.
     - single_pulse at 2.6 V peak, pending.
   * - M5
     - ``make rectify`` on a fresh clone stopped for the missing extracted core, then ran three amplitudes
       and failed on one.
     - medium
     - The target builds the extracted core first and runs the corner at 2.0 V peak, or at ``VDD``.
     - The README's two commands on a fresh clone.
   * - M6
     - The side branch gave 0.982 of the passive pair's output at tt, EMF 1.6 V.
     - high
     - VAUX is charged through pMOS gated by the opposite input, so the pass nMOS gate sits at the input
       peak, and that nMOS is 80 um. The mode gives 1.004 of the passive pair at ss_cold, EMF 1.6 V, in
       the passive-mode bench.
     - passive_ratio at every corner.
   * - M7
     - The side branch's rising levels (1.386 V at tt) held 1.6 V peak in the passive state.
     - high
     - The detector's levels were moved down and its hysteresis narrowed: rising 1.325 V at tt, 1.471 V at
       ss_cold, 1.348 V at ss_hot, 1.156 V at ff_hot. The meeting point at ss_hot was measured at about
       1.34 V (EMF 1.89 V, extracted core without the mode).
     - ``benches/ready.sp``; cold_start_state.
   * - M8
     - READY rising in mid-conduction lets stage 4 pull up a conducting gate.
     - medium
     - Each half latches NREADY only while its own input is low (``floe_enable``), when its switch is off
       in both modes.
     - ``benches/enable.sp`` (EN moves 3.8 to 5.3 ns after IN falls, never while IN is high);
       mode_changes.
   * - M9
     - Two bias budgets for the same 4.9 uA.
     - low
     - One bias table, in the README.
     - bias_current.
   * - N1
     - The detector's level follows the absolute value of rhigh, so no one sizing meets the tt, ss_cold
       and ss_hot windows together; the gap is 1 to 20 mV.
     - high
     - The ss_hot meeting point was measured (about 1.34 V), which opens its window to 1.34 to 1.355 V.
       The first detector's rising level there was 1.348 V. On the drawn core the levels were then
       raised above the outputs at 1.6 V peak (rising 1.52 to 1.69 V, doc/low_supply_mode.rst), with a
       weak threshold nMOS whose level follows rhigh more: 1.826 V rising at ss_cold with bcs passives
       and 1.311 V falling at ff_hot with wcs, which break the one-state rule there. Open as
       detector_crossings in ``signoff/pending``.
     - ``benches/ready.sp`` at the four corners; cold_start_state and passive_ratio at ss_hot.
   * - N2
     - Diode-connected pMOS leave VAUX 0.2 to 0.35 V under VOUT, so the pass nMOS has little drive.
     - high
     - VAUX is charged through cross-gated pMOS (gate on the opposite input); VAUX sits at 1.20 to 1.21 V
       at VOUT 1.14 V, EMF 1.6 V.
     - ``benches/passive_mode.sp``.
   * - N3
     - The detector has no low-pass, so the ripple reaches its sense node almost whole.
     - medium
     - A 0.86 pF cap_cmim on the sense node gives about 170 ns, and the NREADY kick makes each edge
       regenerative. The hysteresis (about 19 mV on a slow ramp) is below the 24 mV of ripple at the
       output, but the filtered ripple at the sense node is about a tenth of it.
     - ``benches/ready.sp`` ripple test: no toggle with 24 mV peak to peak at 10 mV from either level.
   * - N4
     - A footer shift of under a millivolt at the tap can still take a quarter of the release window.
     - low
     - The footer is 360 um. ``make trip`` on this revision moves the release trip at IN by 1.67 mV at
       ff_hot, 2.4 V, by 0.45 mV at tt, 1.8 V, and by 0.01 mV at ss_cold, 1.35 V, against the comparator
       without it (0.83 and 0.22 mV for 720 um). The 0.2 mV at the tap is not met at ff_hot, 2.4 V.
     - ``make trip-corners``; release rows.
   * - N5
     - Between Vf and the meeting point the active output is 0.7 to 0.8 % under the passive one.
     - low
     - Vf lies at or above the meeting point at tt (1.306 V) and ss_cold (1.453 V), and 19 mV below it
       at ss_hot, where only a precharged run falling from above can stop.
     - passive_ratio and mode_changes at every corner.

Comparator with its trip near Vtn
---------------------------------
A comparator whose inverter nMOS is stronger than its pMOS (6 um / 0.5 um pMOS, 11 um / 0.45 um nMOS),
with a main divider ratio of 0.38, a 20 um speed-up capacitor and the driver at the kit's minimum
length, was read by one reviewer who had only the specification, the plan and the change. On the
schematic it puts every corner's release at 2.0 V peak inside 0.5 to 3 ns (``doc/release_attempts.rst``).
It is landed as the leaf blocks ``netlist/floe_comparator_vtn.sp`` and ``netlist/floe_driver_short.sp``
with ``benches/release_vtn.sp``; the core, the sizing script and the layout do not use it, and each
finding below is open until the run beside it is made.

.. list-table::
   :header-rows: 1

   * - ID
     - Finding
     - Severity
     - Run that settles it
   * - Z1
     - The inverter no longer has equal current factors and a trip at VOUT, so the plan's trip-error
       budget of about 1 mV at the tap no longer describes it; the trip moves about 49 mV at the tap
       between VDD 1.86 and 1.4 V, differently at each corner. The plan must give the intended trip
       against VDD, with a tolerance at each corner, and restate k and the length rule.
     - high
     - The trip sweep over VDD 1.35 to 2.4 V at every corner, referred to IN and read at STATE.
   * - Z2
     - With a nMOS about seven times stronger the trip follows Vtn more than abs(Vtp), so sf and fs
       move it the most; ff_hot already reads 2.58 ns against 3 ns.
     - high
     - rectify at 1.6, 2.0 and 2.6 V peak at sf and fs, 0 and 70 C, and ``make trip-corners``.
   * - Z3
     - The speed-up lead scales with rhigh sheet resistance times cmim capacitance, and only 0.42 to
       0.56 ns is left under 3 ns, so passives at the opposite corner can break the window.
     - high
     - ``make crossings`` on rectify at 2.0 V peak.
   * - Z4
     - By the change's own trip figures the static release trip crosses VOUT near VDD 2.2 V, so at 2.6 V
       peak the release may come several ns late, with more reverse charge.
     - high
     - rectify at 2.6 V peak at every corner; the trip sweep to VDD 2.4 V.
   * - Z5
     - At k = 0.38 a millivolt of trip error at the tap moves the release about 0.55 ns, not 0.4, and the
       inverter was not sized from the mismatch allocation.
     - high
     - The 20 seeds at tt, and the same seeds at ss_cold and ff_hot outside CI.
   * - Z6
     - The drawn core's wiring made the release about 1 ns later before, and ss_cold keeps only 0.56 ns of
       schematic margin; the 81.34 / 49.86 um legs do not split into the layout's equal segments.
     - high
     - Redraw, DRC and LVS, extracted rectify at every corner, and the extracted divider ratio.
   * - Z7
     - The turn-on now leads the input, so the switch conducts from VOUT into the edge capacitors before
       the input reaches VOUT, and may overlap the nMOS pair's conduction.
     - medium
     - Reverse charge split into its turn-on and release parts, with the nMOS pair's current in the
       overlap, and a measurement test with a known pulse.
   * - Z8
     - The supply-ready level is unchanged, so 1.6 V peak stays passive and the cold-start state row is
       not moved; with READY forced high the release at 1.6 V peak spans -0.70 to 3.21 ns and ss_cold has
       no active state there.
     - medium
     - A ready level placed for this comparator, then the start-up, EMF and rectify benches at 1.6 V peak.
   * - Z9
     - The driver (0.4 and 0.45 um) and the inverter nMOS (0.45 um) are shorter than the 0.5 and 0.6 um
       of the other devices, and see about 2.4 V at 2.6 V peak.
     - medium
     - The kit's rating at the drawn length, the peak device voltages at 2.6 V peak, leakage at ff_hot.
   * - Z10
     - The bias falls to 61.2 uA at tt, but the plan's split of the bias is out of date, the footer's trip
       shift was not recomputed, and the model needs the trip and delay against VDD.
     - low
     - bias_current, the footer's shift at ff_hot, and the model bench.
