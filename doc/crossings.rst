Crossings outside the corners
=============================

The sign-off corners pair slow transistors with slow passives and cold with slow, and fast with fast.
The ranges of the specification also allow the crossings below, so each block's shortest bench was
run once at each of them, outside CI, with ``make crossings``. The runs use the schematic netlists,
with the core's schematic (which no longer carries the wire estimates that its extraction replaced),
and the rectify figures come from ``benches/measure_rectify.py`` on each run's waveform file.

Whole circuit
-------------
``benches/rectify.sp`` through ``benches/run_corner.py``, no mismatch:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Vpeak
     - PCE
     - VOUT/Vpeak
     - Reverse charge
     - Release after the zero
     - Gate edges
   * - ss 0 C, 1.6 V peak
     - 1.6 V
     - 28.8 %
     - 0.285
     - 0 %
     - -33.5 ns
     - 20
   * - ff 70 C, 1.6 V peak
     - 1.6 V
     - 52.9 %
     - 0.545
     - 12.9 %
     - 11.5 ns
     - 20
   * - ss 0 C, bcs passives
     - 2.0 V
     - 54.1 %
     - 0.549
     - 16.4 %
     - 11.6 to 11.7 ns
     - 20
   * - ff 70 C, wcs passives
     - 2.0 V
     - 82.4 %
     - 0.923
     - 2.3 %
     - 2.1 to 2.8 ns
     - 20
   * - sf, 27 C
     - 2.0 V
     - 84.1 %
     - 0.935
     - 0.1 %
     - -0.46 to 1.22 ns
     - 20
   * - fs, 27 C
     - 2.0 V
     - 82.6 %
     - 0.913
     - 7.0 %
     - 3.5 to 5.4 ns
     - 20

Both crossings at 1.6 V peak and ss 0 C with bcs passives end in the low output state that the
sign-off corners show at 1.6 V peak (``doc/failures.rst``). At ss 0 C and 1.6 V peak VOUT settles at
0.46 V, where a gate at VDD still leaves the switch on, so the switch current's zero comes at the end
of the half period and the printed release reads 33.5 ns early. fs releases late and sf early, as
the trip bench predicts (``doc/trip_point.rst``). These cases are covered by the open items low
output state and skewed_corners in ``signoff/pending``, and none is a row of their own yet.

Comparator
----------
``benches/trip.sp``, release trip minus VDD at IN (mV), and ``benches/release.sp`` at 1.8 V:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trip at 1.35 V
     - Trip at 1.8 V
     - Trip at 2.4 V
     - Release after the ramp's zero
     - Edge residue at the tap
   * - ss 0 C, bcs passives
     - 65
     - 60
     - 77
     - 1.37 ns
     - 3.8 mV
   * - ff 70 C, wcs passives
     - 95
     - 113
     - 156
     - 0.04 ns
     - 35.2 mV

The hysteresis stays positive (75 to 133 mV at IN). The trip moves with temperature and the residue
with the passives, as at the corners.
