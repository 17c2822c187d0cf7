Comparator trip point and release
=================================

The comparator's shortest bench, ``benches/trip.sp``, sweeps IN in DC with STATE held high (switch
on) and low (switch off) and reports where the comparator output crosses VDD/2, referred to IN and
relative to VDD. The release trip is the one that times the switch's turn-off. Multiply a figure at IN
by the divider ratio (0.475) to refer it to the tap. You run it at one corner with ``make trip
CORNER=name`` and at every corner, sf and fs included, with ``make trip-corners``.

Results
-------
Release trip minus VDD at IN, in mV, from ``make trip-corners`` on the netlists of this revision
(schematic):

.. list-table::
   :header-rows: 1

   * - VDD (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - sf
     - fs
   * - 1.35
     - 72
     - 65
     - 103
     - 95
     - 140
     - 4
   * - 1.8
     - 77
     - 60
     - 112
     - 113
     - 150
     - 4
   * - 2.4
     - 106
     - 77
     - 147
     - 156
     - 190
     - 22

The hysteresis (turn-on trip minus release trip) is 100 mV at 1.8 V at every corner, so the auxiliary
divider has the intended polarity.

The release trip is set about 4 % above VDD on purpose. In the rectify run at tt, 2.0 V peak, the
input falls through VOUT at about 18 mV/ns at the current zero, and the comparator and driver need
several nanoseconds. Across the four corners the trip at IN spans 60 to 113 mV at 1.8 V, which is 25 mV
at the tap, far outside the 1 mV budget. Most of it is temperature (ss_cold against ss_hot), because
abs(Vtp) falls faster than Vtn with temperature at every length. The skewed corners move the trip by
+73 mV (sf) and -73 mV (fs) at IN.

A comparator inverter at L = 1 um (Wn 8 um, Wp 36.8 um, the same current factors) was run on the same
bench at every corner and not kept. At 1.8 V its release trip lies 70 mV (tt), 44 mV (ss_cold), 84 mV
(ss_hot), 104 mV (ff_hot), 130 mV (sf) and 9 mV (fs) above VDD at IN. The skewed corners move it by
+60 and -61 mV, against +73 and -73 mV at 0.5 um, and the four sign-off corners span 60 mV, against
53 mV, because the temperature drift does not shrink with length. The 1 um inverter also has four
times the input capacitance, which the speed-up capacitor would have to make up.

Release bench
-------------
``benches/release.sp`` drives the comparator and driver with an input edge of 0.2 V/ns, a plateau
100 mV above VDD (about the peak switch current times Rp), and a ramp of 18 mV/ns through VDD. It
prints the switch gate's mid-rail crossing after IN rises through VDD on the edge (turnon_ns, negative
when the gate falls first), the same after IN falls through VDD on the ramp (release_ns), and the
tap's residue of the input edge at the end of the plateau (residue_mv), against a copy of the
comparator held at the plateau level. Results from ``make release`` at VDD = 1.8 V on the netlists of
this revision (schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - turnon_ns
     - release_ns
     - residue_mv
   * - tt
     - -1.13
     - 0.59
     - 16.6
   * - tt, res and cap wcs
     - -1.44
     - 1.88
     - 46.8
   * - tt, res and cap bcs
     - -0.60
     - -0.03
     - 2.9
   * - ss_cold
     - -1.31
     - 3.36
     - 55.1
   * - ss_hot
     - -0.91
     - 1.28
     - 34.8
   * - ff_hot
     - -0.44
     - -3.64
     - -2.2
   * - sf
     - -0.87
     - -2.12
     - 18.1
   * - fs
     - -1.38
     - 2.87
     - 16.3

The 0.86 pF speed-up capacitor gives the turn-on its lead (the gate falls up to 1.4 ns before IN
reaches VDD), but it leaves a residue of the input edge at the tap of 17 mV at tt, 30 ns after the
edge, which moves with the passive corner by tens of millivolts. The release spans 7 ns over the
corners, against a window of about 2.4 ns. At ff_hot the comparator no longer releases on the plateau
(it did with 72 mV of hysteresis, which read as a residue of -34 mV), so its residue is small there.
The edge memory is still open (see ``doc/failures.rst`` for the taps that were tried).

Core release bench
------------------
``benches/core_release.sp`` runs the drawn core alone, extracted, and is the bench of the row in
``signoff/floe_core.toml``. It drives INP through 300 ohm with the input edge, the conduction length
and the current ramp of the rectify run at the same corner (see the README's Layout section), so the
tap carries the same residue of the edge at the release. Release after the current zero, extracted,
2.0 V peak:

.. list-table::
   :header-rows: 1

   * - corner
     - core bench (ns)
     - whole circuit, rectify (ns)
   * - tt
     - 1.61
     - 1.58
   * - ss_cold
     - 4.60
     - 4.43
   * - ff_hot
     - -0.73
     - -2.06

With tt's numbers at ss_cold the bench reads 4.21 ns, and with ss_cold's own numbers but VOUT at
0.93 Vpeak it reads 4.47 ns. The row's limit is 3 ns, so the core misses it at ss_cold, as the
whole circuit misses turnoff_delay there.

Whole circuit
-------------
``signoff sim signoff/floe_bridge.toml rectify --corner C --samples 0 --at vdd=2.0 -j 1`` on the
schematic of this revision:

.. list-table::
   :header-rows: 1

   * - corner
     - PCE (%)
     - VOUT/Vpeak
     - release (ns)
     - reverse charge (%)
     - gate edges
     - bias (uA)
   * - tt
     - 83.69
     - 0.927
     - 1.94
     - 1.84
     - 20
     - 75.3
   * - ss_cold
     - 54.58
     - 0.588
     - 10.92
     - 24.12
     - 20
     - 31.4
   * - ss_hot
     - 82.30
     - 0.902
     - 2.98
     - 4.37
     - 20
     - 58.2
   * - ff_hot
     - 81.28
     - 0.931
     - -2.00
     - 0
     - 20
     - 130.9

The release lies inside the 0.5 to 3 ns window at tt and ss_hot. At ff_hot it comes 2 ns before the
current zero, but the switch releases once per half period, because the 100 mV of hysteresis holds it
off while the coil current left by the early release lifts the input. At ss_cold the output falls
from its precharge into the low output state (see ``doc/failures.rst``).

With ``--samples 5`` at tt the five mismatch seeds release 1.72 to 2.19 ns after the current zero, with
PCE 83.61 to 83.73 %, reverse charge 1.77 to 1.98 % and 20 gate edges each. The first cut's 1 um
strips spread the release from 0.16 to 2.35 ns over 20 seeds.

At tt, 2.6 V peak, PCE is 82.03 %, VOUT/Vpeak 0.940 and the release 0.61 ns after the zero. At tt,
1.6 V peak, the amplitude search does not settle, as with the first cut. At ff_hot, 2.6 V peak, the P
switch still releases twice in a half period (see ``doc/failures.rst``).

Crossings
---------
The rectify bench was also run once outside the corners and at sf and fs with ``make crossings``
(schematic):

.. list-table::
   :header-rows: 1

   * - run
     - result
   * - sf, 2.0 V peak
     - PCE 84.0 %, vout_ratio 0.934, reverse charge 4.5 %, release -0.70 ns (early)
   * - fs, 2.0 V peak
     - PCE 83.3 %, vout_ratio 0.920, reverse charge 7.4 %, release 3.20 ns
   * - ff 70 C with wcs passives, 2.0 V peak
     - PCE 82.8 %, vout_ratio 0.926, reverse charge 5.0 %, release 1.76 ns, bias 78.9 uA
   * - ss 0 C with bcs passives, 2.0 V peak
     - output not settled (falls 1.2 % over the window)
   * - ss 0 C, 1.6 V peak
     - amplitude search did not settle; output falling
   * - ff 70 C, 1.6 V peak
     - output not settled (falls 2.1 % over the window)

At 1.6 V peak and in some corners the output sags below about 1.3 V while the coil rings up, and the
circuit then stays in a second, low state (VOUT near 0.55 Vpeak) in which the comparators are too slow
to stop the input's overshoot. This low state is the main open fault of the first cut.

Release budget at ss_cold
-------------------------
At ss_cold, 2.0 V peak, the whole circuit on the extracted core releases 4.43 ns after the switch
current's zero, against 1.58 ns at tt and -2.06 ns at ff_hot. The figures below split that lateness.
Each comes from a recorded run, named in the right column, and none comes from a new attempt, because
the fourth attempt waits on the low-supply mode.

.. list-table::
   :header-rows: 1

   * - part of the release at ss_cold
     - about
     - source
   * - inverter and driver after the trip, less the speed-up capacitor's lead, as at tt
     - 1.6 to 1.9 ns
     - rectify at tt, 2.0 V peak, extracted (1.58 ns); with an ideal handover, schematic (1.93 ns)
   * - trip 17 mV lower at IN at ss 0 C than at tt (60 against 77 mV above VDD at 1.8 V), at the
       input's 18 mV/ns through VOUT
     - 0.9 ns
     - ``make trip-corners`` (Results above)
   * - weaker devices at ss 0 C near the trip, beyond the DC trip
     - 0.7 ns
     - 3.82 ns at ss 0 C with typical passives against 2.24 ns at tt, less the 0.9 ns of the trip
   * - wcs passives: the speed-up capacitor's edge residue at the tap (55 mV at ss_cold against 17 mV
       at tt on the release bench)
     - 0.8 ns
     - 4.62 ns with wcs against 3.82 ns with typical passives at ss 0 C
   * - total
     - 4.0 to 4.6 ns
     - 4.43 ns (rectify) and 4.60 ns (core bench), extracted

The driver's four stages change little with the corner at 1.8 V (a fan-out-of-four stage takes 0.44 ns
at tt 27 C, 0.46 ns at ss 0 C and 0.43 ns at ff 70 C, ``design/tables/delay_*.csv``), so the spread
across corners is the comparator's: its trip and its residue.

What a nanosecond costs
~~~~~~~~~~~~~~~~~~~~~~~
* Bias current. The inverter's 0.7 ns at ss 0 C scales about as the inverter's current at its trip,
  which is about 45 uA at tt, 1.8 V. Taking that 0.7 ns away needs roughly twice that current, about
  45 uA more, against the 4.9 uA left under the 80 uA bias limit at tt (3.0 uA of it planned for the
  low-supply mode). The bias budget does not allow it for an inverter.
* An earlier trip. A trip moved 25 mV higher at IN brings ss_cold from 4.43 ns to about 3 ns, but it
  moves every corner by the same 1.4 ns, so ff_hot goes from -2.06 ns to about -3.5 ns and its double
  release at 2.2 V peak and above grows. The release spans 6.5 ns across the four corners against a
  window of 2.5 ns (0.5 to 3 ns), so no uniform shift meets both ends. What has to shrink is the
  spread: the trip's drift with temperature (53 mV at IN across the four corners at 1.8 V) and the
  residue's dependence on the passives.
