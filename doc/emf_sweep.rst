EMF sweep
=========

This file is written by ``doc/emf_sweep.py`` (``make emf-sweep``) and is not edited by hand. Each run
is ``signoff sim signoff/floe_bridge.toml emf_pair`` at one EMF, from a cold start, with the core
extracted (merged fingers), the nMOS pair and edge capacitors schematic, and no mismatch samples.
The passive pair is the bench's reference on the same leaf blocks (``benches/passive_pair.sp``).
The mode is the one the rectifier's settled window ends in, by the rule of ``benches/measure_emf.py``.
Run of revision b91ff21-dirty, 2026-12-23 14:14 UTC, at tt and EMFs of 1.6, 2.0 V.
You can write the record again from the runs left in ``build/emf_sweep`` with
``python3 doc/emf_sweep.py --no-run`` and the same corners and EMFs.

tt
--

.. list-table::
   :header-rows: 1

   * - EMF (V)
     - VOUT (V)
     - VOUT, passive (V)
     - ratio
     - Vpeak (V)
     - Vpeak, passive (V)
     - PCE (%)
     - PCE, passive (%)
     - mode
     - mode changes
   * - 1.6
     - no value
     - 1.138
     - no value
     - no value
     - 1.340
     - no value
     - 80.5
     - no value
     - no value
   * - 2.0
     - 1.473
     - 1.447
     - 1.018
     - 1.633
     - 1.713
     - 83.2
     - 74.7
     - active
     - 0

Runs that gave no value
-----------------------

- tt, EMF 1.6 V, rectifier: output not settled: it moves -4.572 % over the window (at most 0.5 %) about a mean of 0.6845 V.
