Release attempts on the low-supply revision
===========================================

This page records the trials of the comparator's release made on the revision that carries the
low-supply mode (commit 623720f). Every figure comes from the schematic, since the drawn core does not
yet contain the low-supply mode and ``make extract`` stops at LVS on this revision (4 cap_cmim, 6 rhigh,
8 nMOS and 14 pMOS classes in the layout against 9, 8, 34 and 46 in the schematic). The binding figures
still come from the extracted core once it is redrawn. No netlist change is kept, so
``netlist/floe_comparator.sp`` is as it was. The core has since been drawn with the low-supply mode,
and its extracted figures are in the README's Results section.

You repeat a whole-circuit figure with::

    signoff sim signoff/floe_bridge.toml rectify --corner CORNER --schematic --samples 0 \
        --at vdd=AMPLITUDE --out RUNDIR -j 1

and a release-bench figure with ``python3 benches/run_corner.py benches/release.sp CORNER``.

Baseline
--------
The netlists of this revision, schematic, one rectify run for each row:

.. list-table::
   :header-rows: 1

   * - corner, amplitude
     - release min / max (ns)
     - gate edges
     - PCE (%)
     - VOUT/Vpeak
     - reverse charge (%)
     - bias (uA)
   * - tt, 2.0 V
     - 1.94 / 1.95
     - 20
     - 82.98
     - 0.927
     - 1.80
     - 77.6
   * - ss_cold, 2.0 V
     - 11.06 / 11.06
     - 20
     - 54.18
     - 0.585
     - 23.34
     - 31.4
   * - ss_hot, 2.0 V
     - 3.00 / 3.00
     - 20
     - 81.66
     - 0.902
     - 4.35
     - 59.8
   * - ff_hot, 2.0 V
     - -2.00 / -2.00
     - 20
     - 80.50
     - 0.931
     - 0
     - 132.1
   * - tt, 2.6 V
     - 0.59 / 0.59
     - 20
     - 80.97
     - 0.941
     - 0.10
     - 163.6
   * - ff_hot, 2.6 V
     - no value (P switch released at 1059.53 and 1063.64 ns)
     -
     -
     -
     -
     -

On the schematic ss_cold falls from its precharge into the low output state, as in the first cut's
schematic runs, so its 11 ns is the low state's release and not the 4.43 ns of the extracted core. A
trial at ss_cold is therefore judged by whether it leaves the low state and by its release there. The
bias at tt, 2.0 V peak, reads 77.6 uA in this run, which leaves about 2.4 uA under the 80 uA limit.

On the release bench at 1.8 V the comparator gives a turn-on of -1.09 ns, a release of 0.61 ns and a
residue of 16.6 mV at tt, and -1.26 ns, 3.40 ns and 55.1 mV at ss_cold.

Residue cancel through the top leg (not kept)
---------------------------------------------
The speed-up capacitor's residue is a charge on the tap that decays with the tap's time constant. A
charge of the opposite sign put onto the tap just after the turn-on decays with the same time
constant, so it removes the residue at the release at every passive corner, while the phase lead before the
turn-on is untouched. The charge was made by a small gate on STATE driving a cap_cmim onto the middle
of the main top leg:

* the top leg was split at 25 um into two 4 um rhigh strips, with node mid between them;
* cancel node late was pulled to VSSA by a 1 um nMOS gated by STATE, and pulled to VDD by two 2 um
  pMOS in series, gated by STATE and by IN, so that late returns high only after the input has fallen
  and never lifts the tap at an early release;
* a cap_cmim from late to mid (12 um square, 216 fF) carried the charge, and its discharge through
  the two halves of the top leg is a ratio of rhigh and cap_cmim like the tap's own.

On the release bench at 1.8 V:

.. list-table::
   :header-rows: 1

   * - corner
     - cancel capacitor
     - turnon_ns
     - release_ns
     - residue_mv
   * - tt
     - 12 um
     - -0.73
     - 0.10
     - 4.5
   * - ss_cold
     - 12 um
     - -0.96
     - 2.21
     - 19.6
   * - tt, bcs passives
     - 12 um
     - -0.20
     - -0.24
     - -0.1
   * - ff_hot
     - 12 um
     - -0.02
     - -24.6 (releases on the plateau)
     - -46.2
   * - tt
     - 16 um
     - -0.62
     - -25.5 (releases on the plateau)
     - -52.2
   * - ss_cold
     - 16 um
     - -0.88
     - -21.3 (releases on the plateau)
     - -61.6

The residue falls to a quarter at tt and a third at ss_cold with the 12 um capacitor, and the
ss_cold release on the bench comes 1.2 ns earlier. With 16 um the tap is over-cancelled, and every
corner lets go on the bench's 100 mV plateau right after the turn-on. The window between too little
and too much is narrow, because without its residue the tap sits only about 11 mV above the release
trip on that plateau at tt.

In the rectify run at 2.0 V peak with the 12 um capacitor:

.. list-table::
   :header-rows: 1

   * - corner
     - release min / max (ns)
     - gate edges
     - PCE (%)
     - VOUT/Vpeak
     - reverse charge (%)
     - bias (uA)
   * - ss_cold
     - 3.23 / 3.23
     - 20
     - 81.99
     - 0.915
     - 5.15
     - 69.6
   * - tt
     - 0.84 / 0.85
     - 20
     - 81.74
     - 0.932
     - 0.24
     - 102.1
   * - ff_hot
     - no value (search still moving after 9 passes, output drift 1.3 to 3.3 %, stopped)
     -
     -
     -
     -
     -
   * - ss_hot
     - not run
     -
     -
     -
     -
     -

At ss_cold the circuit stays in the normal state and releases 3.23 ns after the zero, against the low
state's 11 ns on the same schematic and 4.43 ns on the extracted core of the revision before. It was
not kept for three reasons. The bias at tt rises by 24.5 uA, ten times what is left. By estimate about
11 uA of it is the two cancel capacitors charged from VDD and discharged into VSSA each period. The
rest was not split in a run, but it is likely the inverter's own current, because with the residue
gone the tap sits closer to the inverter's trip during the conduction. The tt release moves to 0.84 ns and loses 1.2 points of PCE. At ff_hot the
switch lets go on the plateau and the amplitude search does not settle. The charge that the cancel
must carry is set by the residue (about 0.2 V on a tap of about 0.9 pF), so its switching current
cannot be made much smaller.

Lockout from the input (not kept)
---------------------------------
To hold one release per half period at 2.6 V peak, a lockout was added to the comparator from plain
devices. Node armed was pulled to VSSA by a 1 um nMOS on STATE while the switch conducts, and pulled to
VDD through two 2 um pMOS in series, gated by STATE and by IN, once the switch is off and its input has
fallen below about VDD less abs(Vtp). Two 10 um pMOS in series from VDD to OUT, gated by STATE and by
armed, hold the comparator output at the off level from a release until the input has fallen. The
reason for each device is that the coil current left by an early release lifts IN back over the
hysteresis, and only an input that has gone low shows that the half period is over.

.. list-table::
   :header-rows: 1

   * - corner, amplitude
     - release min / max (ns)
     - gate edges
     - PCE (%)
     - VOUT/Vpeak
     - bias (uA)
   * - tt, 2.6 V
     - 0.74 / 0.75
     - 20
     - 80.85
     - 0.942
     - 167.2
   * - ff_hot, 2.6 V
     - -4.43 / -3.82 (Vpeak 2.574 V, 1.0 % off target, so the bench gives no value)
     - 20
     - 77.76
     - 0.854
     - 216.0
   * - tt, 2.0 V
     - 2.20 / 2.20
     - 20
     - 82.79
     - 0.927
     - 78.9
   * - ff_hot, 2.0 V
     - -1.78 / -1.78
     - 20
     - 80.41
     - 0.931
     - 134.2

The lockout gives one release per half period at ff_hot, 2.6 V peak, as a probe did in the design
review, but the release comes 4 ns before the zero, the rest of the current goes through the body
diode, and the measured amplitude misses its target by 1 %. The figures at ff_hot were read from the
run's waveform with a wider amplitude tolerance, so they are not a result of the bench. The lockout
guards the single-release row only, and the release window is not met at ff_hot, so it was not kept.

What is left
------------
Neither trial meets the window at every corner. The cancel shows that removing the residue alone
pulls ss_cold out of the low state on the schematic and brings its release close to 3 ns, but the
tap then sits near the inverter's trip, which costs bias that the budget does not have, and the
release trip lies above the plateau at ff_hot. A cancel that is charged from the driver's supply
instead of VDD to VSSA, together with a release trip that falls with temperature (a divider leg with
part of the bottom in a poly resistor of opposite temperature coefficient), was not tried.

Trip held near Vtn, driver at minimum length (leaf blocks, not in the core)
--------------------------------------------------------------------------
The inverter's nMOS was made stronger than its pMOS (6 um / 0.5 um pMOS, 11 um / 0.45 um nMOS), so that
its threshold holds a fixed part near Vtn and the release trip at IN rises against VDD as VDD falls (81
to 89 mV above VDD at 1.86 V and 72 to 217 mV at 1.4 V, slow ramp, tt, before and after). The main
divider went to a ratio of 0.38 (81.34 um over 49.86 um of 4 um rhigh, about 46 kohm), the speed-up
capacitor to 20 um, and every driver device to the kit's minimum length (0.4 um pMOS, 0.45 um nMOS),
which took about 0.4 ns off the turn-on and 1.1 ns off the release at VOUT 1.46 V. These are the blocks
``netlist/floe_comparator_vtn.sp`` and ``netlist/floe_driver_short.sp``. The figures are rectify runs
of ``signoff sim --schematic`` with both blocks in place of ``floe_comparator`` and ``floe_driver``, one
run each, 20 gate edges in every run:

.. list-table::
   :header-rows: 1

   * - corner, 2.0 V peak
     - PCE (%)
     - VOUT/Vpeak
     - release (ns)
     - reverse charge (%)
     - bias (uA)
   * - tt
     - 83.62 (83.02 before)
     - 0.926
     - 1.40 (1.95)
     - 0.92 (1.82)
     - 61.2 (76.4)
   * - ss_cold
     - 84.04 (81.87)
     - 0.917
     - 2.41 to 2.44 (4.82)
     - 2.94 (11.3)
     - 39.1 (48.3)
   * - ss_hot
     - 82.82 (81.67)
     - 0.906
     - 1.78 (3.01)
     - 1.47 (4.38)
     - 47.1 (59.2)
   * - ff_hot
     - 81.20 (80.47)
     - 0.923
     - 2.58 (-1.99)
     - 3.45 (0)
     - 102.0 (132.2)

With READY forced high in a copy of the core (a probe, not the product), the active mode then holds
1.6 V peak at tt, ss_hot and ff_hot, at 0.915, 0.879 and 0.913 of Vpeak, with releases of 0.59, 3.21 and
-0.70 ns. At ss_cold it has no state at 1.6 V peak (the lowest amplitude is about 1.63 V). Before the
change the same probe gave 0.792 at tt with a release 5.3 ns late, and no settled search.

On ``benches/release_vtn.sp``, whose plateau sits 100 mV above VDD, the blocks release on the plateau
wherever the trip lies higher than that, as at VDD 1.4 V (tt -5.40 ns, ff_hot -4.94 ns), so that bench
reads their turn-on and residue, not their release in the circuit. At VDD 1.86 V it gives a turn-on of
-2.41, -2.36, -2.23 and -2.13 ns and a release of -0.31, -0.04, -0.29 and 2.28 ns at tt, ss_cold, ss_hot
and ff_hot (``python3 benches/run_corner.py benches/release_vtn.sp CORNER --param supply=1.86``).

It is not in the core, because the design review of the change (findings Z1 to Z10 in
``doc/design_review.rst``) asks for a plan of the trip against VDD and for runs not yet made: sf and fs,
2.6 V peak, passives at the opposite corner, the mismatch run, and above all the redrawn, extracted
core, whose wiring made the release about 1 ns later before and which leaves ss_cold 0.56 ns of margin.
The ready level must also move before it can change the cold-start state at 1.6 V peak.
