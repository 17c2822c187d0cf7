floe-bridge datasheet
=====================

floe-bridge is an active full-wave rectifier for a 13.56 MHz inductive link on IHP SG13G2. It turns
the voltage of an implant's receiving coil into the implant's DC supply. A cross-coupled nMOS pair
ties the lower coil terminal to ground, and a pMOS switch connects the upper one to the output. Each
switch has its own comparator, an inverter fed by an rhigh divider with an auxiliary divider for
hysteresis and a cap_cmim speed-up capacitor, and reaches its switch through a four-stage tapered
driver. The comparator releases its switch near the zero of the switch current, so the switch
conducts back far less than a diode-connected device would. Every device is sg13_hv, because the
coil swing exceeds the rating of the thin-oxide devices. There is no trim. Below a supply-ready
level the core hands each switch gate to the opposite input, so that it works as a passive
cross-coupled pair there (``doc/low_supply_mode.rst``).

The curves and tables of this datasheet were taken on the core before the low-supply mode and have not
been taken again on the present core. The present core's figures at the sign-off corners are in the
README's Results section, and the EMF curves beside the passive pair are still to be taken
(``signoff/pending``, emf_sweep).

Block diagram
-------------

::

               INP                                          INN
      coil ----+-------------------+      +-------------------+---- coil
               |   floe_core       |      |                   |
               |  +-----------+  +-+------+-+  +-----------+  |
               +--| comparator|--| driver   |  | comparator|--+
               |  |  (P side) |  | P  N     |--|  (N side) |  |
               |  +-----------+  +-+------+-+  +-----------+  |
               +--[pswitch P]--+---+      +---+--[pswitch N]--+
               |   [bodybias]  |   VOUT       |  [bodybias]   |
               |               +--------------+               |
               |   floe_npair (cross-coupled), floe_edgecap   |
               +------------------- VSSP ---------------------+

======================  =========================================================================
Cell                    Contents
======================  =========================================================================
floe_core (drawn)       both comparators, both drivers, both body-bias pairs, both pMOS switches
floe_npair              cross-coupled nMOS pair, 340 um / 0.6 um each
floe_edgecap            four 71 um x 71 um cap_cmim, 15 pF on each input
======================  =========================================================================

Pins
----

=========  =========  ==========================================================================
Pin        Direction  Description
=========  =========  ==========================================================================
INP, INN   in         coil terminals
VOUT       out        rectified output, the drains of both pMOS switches
VDD        in         supply of the comparators and drivers, to be tied to VOUT at the chip level
VSSA       in         return of the dividers and comparator inverters, no substrate tap
VSSP       in         power ground of the nMOS pair and the drivers, the only substrate tie
=========  =========  ==========================================================================

You keep VDD, VSSA and VSSP apart up to the chip level only if you want to measure the bias current
(VSSA) and the gate-drive current (VSSP) on their own. Tie VDD to VOUT and both grounds to the chip
ground for normal use.

Operating conditions
--------------------

=======================================  =====================================================
Condition                                Value
=======================================  =====================================================
carrier                                  13.56 MHz
source                                   series L-R-C coil tank, Q = 20 (1.5 uH, 6.39 ohm, 91.8 pF)
input amplitude Vpeak                    1.6 to 2.6 V peak, differential, at the input under load
load                                     1 kohm in parallel with 1 nF
temperature                              0 to 70 C
output                                   about 0.9 Vpeak, 1.45 to 2.45 V
highest device voltage, cold start       2.89 V at 2.6 V peak (3.3 V rating)
=======================================  =====================================================

Main figures
------------

The figures below come from ``signoff run signoff/floe_bridge.toml`` on revision b42d3c8 (the CI
run of ``.ci/run`` on a clean clone), with floe_core simulated as extracted from its layout
(capacitance only, fingers merged), and floe_npair and floe_edgecap schematic. The sign-off tables
label such runs "on the schematic", because two of their three cells are schematic. Vpeak is
2.0 V unless the row says otherwise. The model figures come from the model bench
(``model/model_bench.py``) at tt on revision b4210e1, which runs the block simulations on the same
cells.

=============================  =========  ========  ========  ========  =========  =============
Figure                         tt         ss 0 C    ss 70 C   ff 70 C   Limit      Source
=============================  =========  ========  ========  ========  =========  =============
PCE                            84.49 %    83.53 %   83.24 %   82.02 %   >= 75 %    extracted
PCE, model                     82.84 %                                  3 points   model
VOUT / Vpeak                   0.929      0.905     0.906     0.917     >= 0.85    extracted
release after current zero     1.58 ns    4.43 ns   2.60 ns   -2.06 ns  0.5 to 3   extracted
reverse charge                 1.22 %     9.93 %    3.37 %    0 %       <= 5 %     extracted
bias current (VSSA)            75.1 uA                                  <= 80 uA   extracted
gate edges in 5 periods        20         20        20        20        20         extracted
cold start, 1.6 V peak         0.76 us    0.57 us   0.65 us   12 us     <= 10 us   extracted
=============================  =========  ========  ========  ========  =========  =============

The model's limit is its distance from the extracted PCE at tt, and the release window is 0.5 to
3 ns after the zero. Over the 20 mismatch seeds at tt the reverse charge runs from 0.89 to 1.93 % and the release from
1.24 to 2.14 ns after the current zero, with 20 gate edges in every seed. The rows in the last section
are not met.

Efficiency against amplitude
----------------------------

.. image:: pce_vs_amplitude.png

The curve comes from ``make sweep`` on revision b4210e1, which runs the rectify bench on the extracted
core and the model from 1.6 to 2.6 V peak at tt, ss 0 C and ff 70 C. Its table, with every run that
gave no value, is in ``doc/sweep.rst``. From 2.0 V peak up the extracted core gives 82.0 to 84.5 %,
and the model reads 0.7 to 5.2 points lower (1.7 points at tt, 2.0 V peak), mostly because the block
bench's release (2.4 ns at tt and 5.6 ns at ss 0 C, VDD 2.0 V) is later than the whole circuit's. Below 2.0 V peak the transistors fall into the low output state described
under Open rows (56.8 % at ff 70 C, 1.6 V peak, and 58.2 % at tt, 1.8 V peak), or their amplitude
search does not settle. The model finds that state only at ss 0 C, 1.6 V peak, where its release
table gives 6.6 ns at VDD 1.6 V and 12 ns at 1.2 V. At ff 70 C from 2.2 V peak up the P switch releases twice in a half
period, so those runs give no value.

Loss breakdown
--------------

The model books every loss where the power goes, and the terms add up to the input power less the
output power. At tt, 2.0 V peak (model bench, revision b4210e1):

===========================================  =========
Loss                                         Power
===========================================  =========
conduction in the switches and the pair      0.303 mW
gate drive of both switches and drivers      0.179 mW
bias of both comparators and dividers        0.165 mW
edge capacitors and turn-on backflow         0.047 mW
switch dissipation during reverse current    0.003 mW
===========================================  =========

Charge that flows back after a late release returns to the tank and passes through the switches
again, so its cost appears mostly under conduction. The model reads 3.0 % reverse charge where the
transistors read 1.2 %, because its release delay (2.4 ns at VDD 1.8 V, from the block bench) is
longer than the whole circuit's (1.6 ns).

Switching waveforms
-------------------

.. image:: switching_2v0.png

One period at tt, 2.0 V peak, extracted core (``make plots``). The switch current is the current of
the VOUT pin. The short negative spikes at each turn-on are the input's edge capacitance discharging
into VOUT as the switch closes.

Start-up
--------

.. image:: startup.png

Cold starts from 0 V at tt, extracted core (``make plots``). At 2.0 V peak the output overshoots to about 2.0 V at
0.5 us and settles within about 0.7 us. At 1.6 V peak it settles at about 1.22 V, in the low output state.

Layout and area
---------------

.. image:: floe_core_layout.png

==================  ==========  =====================================
Block               Drawn       Area
==================  ==========  =====================================
floe_core           yes         188.9 um x 102.0 um, 19,266 um2
floe_edgecap        no          about 20,200 um2 of MIM
floe_npair          no          not drawn (two 340 um x 0.6 um nMOS)
==================  ==========  =====================================

The core passes DRC with the kit's deck and LVS with Magic and netgen (``signoff run
signoff/floe_core.toml``).

Open rows
---------

These rows are not met. Each had three attempts, recorded in ``doc/failures.rst``, and stands in
``signoff/pending`` with its best figure.

===================================  ===================  ==========================================
Row                                  Best figure          Cause
===================================  ===================  ==========================================
turn-off delay, slow corners         4.43 ns at ss 0 C    edge residue of the speed-up capacitor
reverse charge                       9.93 % at ss 0 C     the same late release
earliest release                     -2.06 ns at ff 70 C  bcs passives move the release early
cold start at 1.6 V peak             12 us at ff 70 C     low output state
gate edges at 1.6 and 2.6 V peak     3 of 8 runs          low output state, double release at ff 70 C
start-up margin at 1.6 V peak        -470 uA at ff 70 C   low output state
cold start's ending state            0.38 to 0.70 Vpeak   low output state
===================================  ===================  ==========================================

At 1.6 V peak the rectifier has a second, low operating state. Near VDD = 1.1 V the comparator
inverter's input sits below both thresholds at its trip, and the release comes about 10 ns after the
current zero. Extrapolated from the release bench, the inverter comparator releases within 3 ns at
ss 0 C only above about 1.63 V of VDD, while 1.6 V peak gives about 1.49 V in the normal state. You
should therefore expect the low state at 1.6 V peak, and plan the link for 2.0 V peak or more where
efficiency matters.
