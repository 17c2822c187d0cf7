Comparator trip point and release
=================================

The comparator's shortest bench, ``benches/trip.sp``, sweeps IN in DC with STATE held high (switch
on) and low (switch off) and reports where the comparator output crosses VDD/2, referred to IN and
relative to VDD. The release trip is the one that times the switch's turn-off. Multiply a figure at IN
by the divider ratio (0.475) to refer it to the tap. You run it at one corner with ``make trip
CORNER=name`` and at every corner, sf and fs included, with ``make trip-corners``.

Results
-------
Release trip minus VDD at IN, in mV, from ``make trip-corners`` on the netlists of this release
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
     - 81
     - 74
     - 112
     - 104
     - 148
     - 14
   * - 1.8
     - 90
     - 73
     - 124
     - 125
     - 162
     - 17
   * - 2.4
     - 122
     - 95
     - 163
     - 172
     - 206
     - 39

The hysteresis (turn-on trip minus release trip) is positive at every corner and supply, from 54 mV
at 1.35 V to 97 mV at 2.4 V, so the auxiliary divider has the intended polarity.

The release trip is set about 5 % above VDD on purpose. In the rectify run at tt, 2.0 V peak, the
input falls through VOUT at about 18 mV/ns at the current zero (the coil current's slope there is
0.68 mA/ns, not the 0.24 mA/ns of a sine, because the series tank leaves strong odd harmonics), and
the comparator and driver need several nanoseconds. Across corners the trip at IN spans 73 to 125 mV
at 1.8 V, which is 8 to 34 mV at the tap. That is far outside the 1 mV budget. Most of it is
temperature (ss_cold against ss_hot), in line with the sizing script's finding that |Vtp| falls
faster than Vtn with temperature at every length. The skewed corners move the trip by +72 mV (sf) and
-73 mV (fs) at IN, as predicted in the design review.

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
     - -0.92
     - -0.44
     - 17.1
   * - tt, res and cap wcs
     - -1.22
     - 0.90
     - 47.7
   * - tt, res and cap bcs
     - -0.42
     - -1.20
     - 3.3
   * - ss_cold
     - -1.08
     - 2.33
     - 56.2
   * - ss_hot
     - -0.63
     - 0.23
     - 35.6
   * - ff_hot
     - -0.26
     - -10.26
     - -34.0
   * - sf
     - -0.67
     - -4.24
     - 15.1
   * - fs
     - -1.17
     - 1.76
     - 16.8

The 0.86 pF speed-up capacitor gives the turn-on its lead (the gate falls up to 1.2 ns before IN
reaches VDD), but it leaves a residue of the input edge at the tap of 17 mV at tt, 30 ns after the
edge, which moves with the passive corner by tens of millivolts. This is the edge memory found in the
design review, and it is still open (see ``doc/failures.rst`` for the compensated tap that was tried).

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
