Amplitude sweep
===============

This file is written by ``doc/sweep.py`` (``make sweep``) and is not edited by hand. The transistor
figures are from ``signoff sim signoff/floe_bridge.toml rectify`` with the core extracted (merged
fingers), the nMOS pair and edge capacitors schematic, no mismatch samples. The model figures are from
``model/floe_model.py`` with the parameters of the model bench's block simulations at the same corner.
Run of revision b4210e1, 2026-12-23 06:30 UTC.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vpeak (V)
     - PCE, model (%)
     - PCE, extracted (%)
     - VOUT/Vpeak, model
     - VOUT/Vpeak, extracted
   * - tt
     - 1.6
     - 81.8
     - no value
     - 0.888
     - no value
   * - tt
     - 1.8
     - 83.0
     - 58.2
     - 0.908
     - 0.598
   * - tt
     - 2.0
     - 82.8
     - 84.5
     - 0.917
     - 0.929
   * - tt
     - 2.2
     - 82.3
     - 84.1
     - 0.923
     - 0.934
   * - tt
     - 2.4
     - 81.5
     - 83.5
     - 0.927
     - 0.938
   * - tt
     - 2.6
     - 80.6
     - 82.8
     - 0.931
     - 0.941
   * - ss_cold
     - 1.6
     - 23.0
     - 29.7
     - 0.547
     - 0.295
   * - ss_cold
     - 1.8
     - 77.6
     - no value
     - 0.863
     - no value
   * - ss_cold
     - 2.0
     - 79.7
     - 83.5
     - 0.880
     - 0.905
   * - ss_cold
     - 2.2
     - 79.7
     - 84.0
     - 0.888
     - 0.914
   * - ss_cold
     - 2.4
     - 79.1
     - 83.9
     - 0.892
     - 0.920
   * - ss_cold
     - 2.6
     - 78.3
     - 83.5
     - 0.894
     - 0.924
   * - ff_hot
     - 1.6
     - 81.8
     - 56.8
     - 0.907
     - 0.567
   * - ff_hot
     - 1.8
     - 81.8
     - 82.7
     - 0.917
     - 0.925
   * - ff_hot
     - 2.0
     - 81.4
     - 82.0
     - 0.922
     - 0.917
   * - ff_hot
     - 2.2
     - 80.6
     - no value
     - 0.925
     - no value
   * - ff_hot
     - 2.4
     - 78.9
     - no value
     - 0.928
     - no value
   * - ff_hot
     - 2.6
     - 74.0
     - no value
     - 0.929
     - no value

Runs that gave no value
-----------------------

- tt, 1.6 V peak, extracted: output not settled: it moves 9.313 % over the window (at most 0.5 %).
- ss_cold, 1.8 V peak, extracted: the amplitude search did not settle.
- ff_hot, 2.2 V peak, extracted: double release of the p switch at 1060.425 ns and 1065.084 ns.
- ff_hot, 2.4 V peak, extracted: double release of the p switch at 1059.953 ns and 1064.092 ns.
- ff_hot, 2.6 V peak, extracted: double release of the p switch at 1059.177 ns and 1062.974 ns.

Loss shares of the model
------------------------

Each loss as a share of the input power, at tt.

.. list-table::
   :header-rows: 1

   * - Vpeak (V)
     - conduction (%)
     - reverse (%)
     - gate drive (%)
     - bias (%)
     - edge (%)
     - other (%)
   * - 1.6
     - 9.8
     - 0.5
     - 3.9
     - 2.7
     - 1.3
     - 0.0
   * - 1.8
     - 8.2
     - 0.1
     - 4.2
     - 3.3
     - 1.2
     - 0.0
   * - 2.0
     - 7.5
     - 0.1
     - 4.4
     - 4.1
     - 1.2
     - 0.0
   * - 2.2
     - 7.0
     - 0.0
     - 4.6
     - 5.0
     - 1.2
     - 0.0
   * - 2.4
     - 6.7
     - 0.0
     - 4.7
     - 6.0
     - 1.1
     - 0.0
   * - 2.6
     - 6.4
     - 0.0
     - 4.9
     - 7.0
     - 1.1
     - 0.0
