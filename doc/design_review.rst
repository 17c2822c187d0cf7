Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and worked
concrete cases by hand. A second reading of the corrected plan added five more cases (S1 to S5).
The first whole circuit was then read as netlists and waveforms (F1 to F8), and the gate guard that
answers F2 was reviewed by hand calculation before it was built (G1 to G6). Each finding is listed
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
     - Every nMOS bulk and rhigh body in ``netlist/`` was checked to be on VSSP (VSUB); LVS of the
       drawn core is not built yet (pending).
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
