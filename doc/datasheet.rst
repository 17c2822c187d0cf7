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
cross-coupled pair there (``doc/low_supply_mode.rst``). The levels hold for a supply that moves
slowly. READY does not fall while the output falls fast, as when the field is lost, so the core stays
in the active mode as the output decays, and after a short loss of field it can restart in the active
mode below the level for some microseconds before it hands over.

The tables of this datasheet come from the present core, with the low-supply mode, extracted from its
layout. The curves against amplitude, the switching waveform and the start-up plot were taken on the
core before that mode and say so; the curves against the EMF beside the passive pair are from the
present core (``make emf-sweep``).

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
output                                   about 0.9 Vpeak from 2.0 V peak up; 0.84 to 0.85 Vpeak at 1.6 V peak
highest device voltage, cold start       3.06 V at 2.6 V peak (3.3 V rating)
=======================================  =====================================================

Main figures
------------

The figures below come from ``make signoff`` on revision 14cf60f, with floe_core simulated as extracted
from its layout (capacitance only, fingers merged), and floe_npair and floe_edgecap schematic. The
sign-off tables label such runs "on the schematic", because two of their three cells are schematic.
Vpeak is 2.0 V unless the row says otherwise. The model figures come from the model bench
(``model/model_bench.py``) in the same run, which runs the block simulations on the same cells.

=============================  =========  ========  ========  ========  =========  =============
Figure                         tt         ss 0 C    ss 70 C   ff 70 C   Limit      Source
=============================  =========  ========  ========  ========  =========  =============
PCE                            83.25 %    81.07 %   81.56 %   80.97 %   >= 75 %    extracted
PCE, model                     81.08 %                                  3 points   model
VOUT / Vpeak                   0.927      0.895     0.898     0.932     >= 0.85    extracted
release after current zero     2.32 ns    5.44 ns   3.49 ns   -1.51 ns  0.5 to 3   extracted
reverse charge                 2.70 %     14.0 %    6.04 %    0 %       <= 5 %     extracted
bias current (VSSA)            77.14 uA                                 <= 80 uA   extracted
gate edges in 5 periods        20         20        20        20        20         extracted
PCE, 1.6 V peak                73.17 %    75.79 %   74.42 %   69.99 %   >= 70 %    stretch
VOUT / Vpeak, 1.6 V peak       0.849      0.852     0.837     0.843                passive mode
cold start, 1.6 V peak         0.28 us    0.31 us   0.33 us   0.27 us   <= 10 us   extracted
cold start's end, 1.6 V peak   0.849      0.852     0.837     0.843     >= 0.85    extracted
highest voltage, 2.6 V start   3.06 V     3.03 V    2.93 V    2.95 V    <= 3.3 V   extracted
=============================  =========  ========  ========  ========  =========  =============

The model's limit is its distance from the extracted PCE at tt, and the release window is 0.5 to
3 ns after the zero. Over the 20 mismatch seeds at tt the reverse charge runs from 1.99 to 3.17 % and
the release from 1.93 to 2.68 ns after the current zero, with 20 gate edges in every seed. At 1.6 V
peak the core works as the passive pair at every corner (see the low-supply mode), so its release
there is the passive pair's, about 11 ns after the zero. The rows in the last section are not met.

Efficiency against amplitude
----------------------------

.. image:: pce_vs_amplitude.png

The curve comes from ``make sweep`` on revision b4210e1, on the core before the low-supply mode, which
runs the rectify bench on the extracted core and the model from 1.6 to 2.6 V peak at tt, ss 0 C and
ff 70 C. Its table is in ``doc/sweep.rst``. From 2.0 V peak up that core gave 82.0 to 84.5 %, and the
model read 0.7 to 5.2 points lower. Below 2.0 V peak that core fell into a low output state, which the
low-supply mode removes: the present core gives 70.0 to 75.8 % at 1.6 V peak as the passive pair (table
above), and the curves against the EMF below show where it hands over.

Output and efficiency against the coil EMF
------------------------------------------

.. image:: emf_sweep.png

``make emf-sweep`` (revision 36db8a3, the present core extracted) runs the rectifier and the passive
pair on the same leaf blocks side by side, each from a cold start at a fixed EMF, 0.1 V apart from 1.5
to 3.3 V, at the four corners; the whole table is in ``doc/emf_sweep.rst``. All 76 runs gave a value,
and no run changed mode in its settled window. The rectifier's mode is its supply detector's READY.

* Below the handover the rectifier works as the passive pair: its VOUT is 1.002 to 1.006 of the pair's.
  Its PCE there is 2.5 to 3.8 points lower than the pair's (71.0 against 74.7 % at tt, EMF 2.0 V),
  because each switch gate is charged from the opposite input through the pass gate, which dissipates
  what the pair's direct gate connection returns to the tank.
* It hands over at an EMF of 2.2 V at tt (VOUT 1.63 V), 2.4 V at ss 0 C, 2.3 V at ss 70 C and 2.1 V at
  ff 70 C. From there VOUT is 1.017 to 1.042 of the pair's, and PCE 80.7 to 83.2 %, against 53 to 71 %
  for the pair, whose PCE falls as the EMF rises.
* At ss 0 C the handover EMF (2.4 V) lies just under the 2.42 V that gives 2.0 V peak there, so a cold
  start at 2.0 V peak hands over with little margin.
* At ff 70 C from an EMF of 2.7 V up (about 2.2 V peak and more) PCE drops to 73 to 79 %, where the P
  switch releases early and twice (the open release rows).

Loss breakdown
--------------

The model books every loss where the power goes, and the terms add up to the input power less the
output power. At tt, 2.0 V peak (model bench, revision b4210e1, the core before the low-supply mode):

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

One period at tt, 2.0 V peak, extracted core before the low-supply mode (``make plots``). The switch current is the current of
the VOUT pin. The short negative spikes at each turn-on are the input's edge capacitance discharging
into VOUT as the switch closes.

Start-up
--------

.. image:: startup.png

Cold starts from 0 V at tt, extracted core before the low-supply mode (``make plots``). At 2.0 V peak
the output overshoots to about 2.0 V at 0.5 us and settles within about 0.7 us. At 1.6 V peak that core
settled at about 1.22 V, in a low output state; the present core instead reaches 90 % of its settled
1.36 V in 0.28 us at tt, as the passive pair, and ends where a precharged run ends (table above).

Layout and area
---------------

.. image:: floe_core_layout.png

==================  ==========  =====================================
Block               Drawn       Area
==================  ==========  =====================================
floe_core           yes         161.2 um x 237.2 um, 38,229 um2
floe_edgecap        no          about 20,200 um2 of MIM
floe_npair          no          not drawn (two 340 um x 0.6 um nMOS)
==================  ==========  =====================================

The core passes DRC with the kit's deck and LVS with Magic and netgen (``signoff run
signoff/floe_core.toml``).

Open rows
---------

These rows are not met. Each had three or more attempts, recorded in ``doc/failures.rst`` and
``doc/release_attempts.rst``, and stands in ``signoff/pending`` with its best figure.

===================================  ===================  ==========================================
Row                                  Worst figure         Cause
===================================  ===================  ==========================================
turn-off delay, slow corners         5.44 ns at ss 0 C    edge residue with wcs passives, and the
                                                          wiring of stage 3 to the low-supply rows
reverse charge                       14.0 % at ss 0 C     the same late release
earliest release                     -1.51 ns at ff 70 C  bcs passives move the release early
gate edges at 1.6 and 2.6 V peak     1 of 8 runs          double release at ff 70 C, 2.6 V peak
cold start's ending state            0.837 Vpeak, ss 70C  passive mode at 1.6 V peak
===================================  ===================  ==========================================

At 1.6 V peak the rectifier works as the passive pair at every corner. With its output near 1.4 V the
active mode of the drawn core turns each switch on so late that the input overshoots VOUT by 0.2 to
0.4 V, and it never gives 1.6 V peak, so the supply-ready level sits above that point. You get 0.84 to
0.85 of Vpeak there, against 0.85 in the specification, and the active mode from an output of about
1.5 to 1.7 V up (``doc/low_supply_mode.rst``). Plan the link for 2.0 V peak or more where efficiency
matters.
