Low-supply mode
===============

Below a supply-ready level each switch gate is handed to the opposite input, so that the rectifier
works as the passive cross-coupled pMOS pair on the same devices. Above the level the comparator and
driver take over. The levels hold for a supply that moves slowly, as on the 1 ms ramp of
``benches/ready.sp``. READY does not fall while the output falls fast, as when the field is lost, so the
core stays in the active mode as the output decays, and after a short loss of field it can restart in
the active mode below the level for some microseconds before it hands over (see Ready detector).

This page describes the mode as it is built and drawn. Its first form was reviewed as L1 to L6 and the
page was then read against the first schematic figures (M6 to M9), both in ``doc/design_review.rst``.
The handover timing in each half was changed after that reading and was reviewed again before it was
built (N1 to N5), and the auxiliary rail and the detector's levels were changed as that review asked.

Why
---
At a fixed coil EMF, below an output of about 1.29 V at tt and 1.45 V at ss 0 C with wcs passives, the
comparator and driver turn each switch on about 5 ns late and release it about 8 ns late. There the
rectifier gives less than the same switches wired as a passive pair: at an EMF of 1.6 V, 0.71 V against
1.13 V at tt and 0.42 V against 1.13 V at ss_cold (extracted core). The two output curves meet near
1.29 V (tt), 1.45 V (ss_cold) and below 1.13 V (ff_hot). These meeting points follow Vtn + abs(Vtp) of
the 0.5 um sg13_hv devices at 100 nA x W/L (``design/tables/vt_*.csv``): 1.25 V at tt 27 C, 1.42 V at
ss 0 C, 1.29 V at ss 70 C and 1.04 V at ff 70 C, about 30 to 40 mV below each meeting point.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - File
     - Count
     - Ports
     - Contents
   * - floe_ready
     - ``netlist/floe_ready.sp``
     - one in the core
     - VDD VSSA VSUB READY NREADY
     - supply detector with hysteresis
   * - floe_auxrail
     - ``netlist/floe_auxrail.sp``
     - one in the core
     - INP INN VAUX VSUB
     - two pMOS from the inputs onto two cap_cmim, each gated by the opposite input
   * - floe_enable
     - ``netlist/floe_enable.sp``
     - one per half
     - IN OPP NREADY VDD VSSA VSUB EN ENB
     - NREADY latched while the half's own input is low
   * - floe_passgate
     - ``netlist/floe_passgate.sp``
     - one per half
     - OPP GATE EN VAUX VDD VSSA VSUB
     - transmission gate from the opposite input to the switch gate, its nMOS gate made from EN on VAUX,
       its pMOS well biased to the higher of OPP and VDD
   * - floe_comparator
     - ``netlist/floe_comparator.sp``
     - one per half
     - IN VDD VSSA VSUB STATE OUT EN
     - as before, with a footer in the inverter's nMOS source and a pull-up on OUT, both gated by EN
   * - floe_driver
     - ``netlist/floe_driver.sp``
     - one per half
     - IN VDD VSSP OUT STATE EN ENB
     - as before, with stage 3 split into a NAND with EN (stage-4 pMOS) and a NOR with ENB (stage-4 nMOS)

Every new static path returns through VSSA, so the bias row sees it. The logic that switches only at a
handover also returns through VSSA.

Ready detector
--------------
A diode-connected sg13_hv_pmos (P1) from VDD to node A feeds a long rhigh leg (Rsense, about 2 Mohm) to
VSSA. An nMOS (N1), gate on A, works against a pMOS (P2) that mirrors P1 at a ratio m. N1 wins once A
exceeds the Vgs that carries m times the leg current, so the detector switches at
VDD = abs(Vgs,P1) + Vgs,N1, both at a few hundred nanoamperes, which tracks Vtn + abs(Vtp) of the same
devices. Two inverters square N1's drain into READY and NREADY. An nMOS gated by NREADY shorts part of
Rsense while the supply is not ready. The shorter leg carries more current at the same VDD, so it needs a
higher VDD to trip, and once READY rises the short opens and the level falls: positive feedback.

A 0.86 pF cap_cmim on node A forms a low-pass of about 170 ns with P1, so the 24 mV of output ripple
reaches node A at about a tenth. The hysteresis, 45 to 55 mV on a slow ramp with the weak N1 of the
levels below, is wider than the ripple at the output and far wider than the ripple that the detector sees. A 4 um cap_cmim from
NREADY back to N1's drain makes each edge regenerative.

The same filter holds node A up when VDD falls fast. P1 then turns off, node A discharges only through
the 2 Mohm leg, and N1 keeps READY high, so the falling level is met only on a supply that falls slowly.
No requirement bounds the rectifier without a field, and the detector is left as it is.

Where the levels sit
~~~~~~~~~~~~~~~~~~~~
The rising level Vr decides the mode after a cold start, and the falling level Vf decides it after a
precharge. The first detector put Vr just above the meeting point of the two output curves (1.325 V at
tt), as the first analysis asked. On the drawn core that left two states at 1.6 V peak, and the
amplitude search did not settle at tt and ff_hot. The levels were then raised, for the reasons below.

**What the drawn core does just above the meeting point.** At a fixed EMF, from a 1.6 V precharge,
20 periods, extracted core, the active mode holds VOUT a little above the passive pair's, but its input
overshoots VOUT by 0.2 to 0.4 V before the switch turns on, so Vpeak is far higher:

.. list-table::
   :header-rows: 1

   * - EMF
     - tt: mode, VOUT, Vpeak
     - ff_hot: mode, VOUT, Vpeak
   * - 1.7 V
     - passive, 1.221 V, 1.436 V
     - active, 1.220 V, 1.644 V
   * - 1.8 V
     - passive, 1.299 V, 1.528 V
     - active, 1.309 V, 1.615 V
   * - 1.9 V
     - active, 1.377 V, 1.809 V
     - active, 1.395 V, 1.620 V
   * - 2.0 V
     - active, 1.464 V, 1.762 V
     - active, 1.478 V, 1.644 V
   * - 2.1 V
     - active, 1.549 V, 1.747 V
     -
   * - 2.2 V
     - active, 1.631 V, 1.790 V
     -

(revision 1903018, ngspice on the signoff deck of the rectify bench with its search replaced by one fixed-EMF run, with the
first detector.) At VOUT 1.34 V and tt the switch turns on about 1.8 ns after the input crosses VOUT,
and releases about 6 ns after its current's zero. So the active mode never gives Vpeak below about
1.75 V at tt or 1.61 V at ff_hot, and 1.6 V peak can be reached only in the passive mode. With Vr at
the meeting point, the search moved between a passive pass (Vpeak 1.52 V) and an active one (1.82 V)
and stopped with no value; the cold start at tt ended active at 0.731 of Vpeak.

**The passive pair at the two amplitudes.** The reference pair alone (``benches/passive_pair.sp``,
schematic, revision 1903018, ngspice from 0.72 of the EMF, 30 periods):

.. list-table::
   :header-rows: 1

   * - Corner
     - EMF 1.9 V: VOUT, Vpeak
     - EMF 2.45 V: VOUT, Vpeak
   * - tt
     - 1.370 V, 1.620 V
     - 1.785 V, 2.130 V
   * - ss_cold
     - 1.369 V, 1.611 V
     - 1.782 V, 2.127 V
   * - ss_hot
     - 1.351 V, 1.617 V
     - 1.764 V, 2.134 V
   * - ff_hot
     - 1.368 V, 1.629 V
     - 1.782 V, 2.134 V

**The rule.** For one state at 1.6 V peak, and a handover on the way to 2.0 V peak:

* Vr lies above the passive output at 1.6 V peak (1.34 to 1.37 V at every corner), so a cold start there
  stays passive;
* Vf lies above the active output at the same EMF (1.38 V at tt, 1.40 V at ff_hot), so a precharged run
  there falls back to the passive mode, and the two runs end in one state;
* Vr lies below the passive output at the EMF of 2.0 V peak (1.76 to 1.78 V), so a cold start there
  hands over.

The threshold nMOS went from W/L = 2 (1 um / 0.5 um) to W/L = 1/7.5 (1 um / 7.5 um). A weaker N1 needs
more gate drive, and also narrows the spread of the corners from 315 mV to 177 mV. The built detector
gives these levels on a 1 ms ramp (``make ready CORNER=...``, schematic, this revision), with no toggle
under 24 mV of ripple 10 mV from either level and one READY edge in a cold start:

.. list-table::
   :header-rows: 1

   * - Corner
     - Vr
     - Vf
     - Bias at VDD 1.86 V
   * - tt
     - 1.597 V
     - 1.550 V
     - 1.03 uA
   * - ss_cold
     - 1.692 V
     - 1.647 V
     - 0.73 uA
   * - ss_hot
     - 1.602 V
     - 1.550 V
     - 0.91 uA
   * - ff_hot
     - 1.515 V
     - 1.460 V
     - 1.60 uA

The margins are about 40 mV over the ff_hot active output for Vf (1.460 against about 1.40 V at its
1.6 V peak EMF), 130 mV over the passive output at 1.6 V peak for Vr, and 70 mV under the passive
output at 2.0 V peak for Vr at ss_cold (1.692 against 1.764 to 1.782 V).

**What it costs.** At 1.6 V peak the circuit works as the passive pair at every corner, at about
0.83 to 0.85 of Vpeak against the 0.85 of the cold-start state row, which therefore stays pending at
every corner where it falls short. Between the two amplitudes the rectifier gives the passive pair's
output up to Vr, above it the active output, which is higher. The way to close the row is an active
mode that turns on in time with VOUT at 1.4 V, where the comparator and driver run on about 0.15 V
more than Vtn + abs(Vtp).

**Passives at the opposite corner.** The weak N1 runs with about 0.3 V of overdrive, so the leg
current, which the rhigh leg sets, moves the level more than it did with W/L = 2 (26 to 75 mV, review
N1). On the same level probe the rising level is 1.826 V at ss 0 C with bcs passives and the falling
level 1.311 V at ff 70 C with wcs passives. The first lies above the passive output at the 2.0 V peak
EMF, so a cold start there would stay passive, and the second below the active output at the 1.6 V peak
EMF, so two states return there. Neither crossing is a corner of the lock. Moving N1's gate to a tap of
the leg (three sizes) did not help: the level still moved 70 to 80 mV each way, and the process spread
grew. A detector whose leg current is not set by a resistor is not built; this stands in
``signoff/pending`` (detector_crossings).

Handover in each half
---------------------
The mode of each half changes only while that half's own input is low, when its switch is off in both
modes (gate on the opposite input, which is high, or gate at VDD). So no conduction is ever handed over
and no device fights another.

* floe_enable: a transmission gate from NREADY to a latch node L, its nMOS gated by the opposite input
  and its pMOS by the half's own input, so it is transparent only while the own input is low and the
  opposite input high. A long-channel keeper holds L for the rest of the period. EN is the inverse of
  L, and ENB the inverse of EN. NREADY is sampled rather than READY because its edges are the fast ones.
  The half starts passive, because NREADY is high as soon as the supply is above a threshold.
* floe_passgate: an nMOS and a pMOS from the opposite input to the switch gate. The pMOS is gated by
  EN, so it conducts from the first cycle, and its n-well is held at the higher of the opposite input
  and VDD by its own small cross-gated pair, which saves a wire to the opposite switch's well. The nMOS is gated by PASS, the inverse of EN made by an inverter supplied from
  VAUX, so that it passes the low level even while VOUT is below Vtn (L1).
* floe_auxrail: VAUX is rectified from both inputs, not the switch wells, because at low amplitude the
  body-bias pair is off and a well floats (M6). Each pMOS is gated by the opposite input, so VAUX
  follows the input peaks (1.20 V at VOUT 1.14 V, EMF 1.6 V, tt). Diode-connected pMOS left it 0.2 to
  0.35 V under VOUT (N2). It supplies only the PASS inverters, so it carries no DC current.
* Comparator: with EN low a 360 um footer opens the inverter's pull-down and a small pull-up holds OUT
  at VDD, so the inverter draws no crowbar current. STATE then reads off. The footer moves the release
  trip at IN by 0.45 mV at tt, 1.8 V, and 1.67 mV at ff_hot, 2.4 V (``make trip``, L3, N4).
* Driver: with EN low the stage-3 NAND holds the stage-4 pMOS off and the NOR holds the stage-4 nMOS
  off, so the switch gate is left to the pass gate. Stage 4 itself is unchanged.

A READY edge that arrives while a half conducts waits for the end of that conduction, and the other
half changes half a period earlier or later. Each handover therefore replaces the delayed enables of
L4, whose 5 to 10 ns was shorter than a release at 1.4 V and ss 0 C (M8).

The pass gate is sized for the passive pair's output rather than for its DC drop (M6). The pMOS is
held to W/L = 16 by its leakage in the active mode (7.7 nA at ff_hot), and the 80 um nMOS, whose gate
sits at VAUX, carries the falling edge that turns the switch on. The gate lags the opposite input at
mid-rail by 1 to 2.6 ns at EMF 1.6 V, more than the 0.3 ns first aimed at, but the switch turns on
only once the opposite input is near 0 V, where the nMOS conducts well, and the mode gives 1.004 of
the passive pair's output at ss_cold and tt, EMF 1.6 V (``benches/passive_mode.sp``, schematic).

Expected behaviour
------------------
* Below the level, with the output moving slowly, the rectifier gives at least 0.99 of the passive
  pair's output at the same EMF. While the output falls fast, as when the field is lost, the core
  stays in the active mode below the level.
* Above it the comparator is in control, and its output is higher than the passive pair's.
* A cold start and a precharged run end in the same state at every EMF outside a band between Vf and
  Vr, and within it the two states differ by less than the gap between the curves.

Costs
-----
The bias of the mode is kept in one table in the README, with the detector's leg and mirror in it
(at most 1.5 uA at tt, 2.0 V peak). The NAND and NOR in stage 3 and the pass gate's capacitance at the
switch gate cost a few tenths of a point of PCE, and the footer and stage-3 series devices a few tenths
of a nanosecond of turn-on and release.
