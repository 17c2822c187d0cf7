Low-supply mode
===============

Below a supply-ready level each switch gate is handed to the opposite input, so that the rectifier
works as the passive cross-coupled pMOS pair on the same devices. Above the level the comparator and
driver take over. This page describes the change to the core as it was put to review, and the
changes that its review (L1 to L6 in ``doc/design_review.rst``) asked for. The mode is not built yet,
so the core of this revision has no such mode.

Why
---
At a fixed coil EMF, below an output of about 1.29 V at tt and 1.45 V at ss 0 C with wcs passives, the
comparator and driver turn each switch on about 5 ns late and release it about 8 ns late. There the
rectifier gives less than the same switches wired as a passive pair: at an EMF of 1.6 V, 0.71 V against
1.13 V at tt and 0.42 V against 1.13 V at ss_cold (extracted core). The two output curves meet near
1.29 V (tt), 1.45 V (ss_cold) and below 1.13 V (ff_hot). These meeting points follow Vtn + abs(Vtp) of
the 0.5 um sg13_hv devices at 100 nA x W/L (``design/tables/vt_*.csv``): 1.25 V at tt 27 C, 1.42 V at
ss 0 C, 1.29 V at ss 70 C and 1.04 V at ff 70 C, about 30 to 40 mV below each meeting point.

So the ready level is set by a detector built from one pMOS and one nMOS threshold of the same devices,
at or just above the meeting point, with hysteresis wider than the output ripple (24 mV peak to peak
at tt, EMF 1.95 V).

Ready detector (floe_ready, one for the core)
----------------------------------------------
Ports: VDD, VSSA, VSUB (substrate, VSSP), READY, NREADY.

* ``P1``, a diode-connected sg13_hv_pmos from VDD to node A, and a long rhigh ``Rsense`` (about
  2 Mohm) from A to VSSA. The current in the leg is about (VDD - abs(Vgs,P1))/Rsense, and A sits at
  Rsense times that current.
* ``N1``, an sg13_hv_nmos with its gate on A and source on VSSA, against ``P2``, a pMOS that mirrors
  P1 at a ratio m. N1 wins once A exceeds the Vgs that carries m times the leg current, so the
  detector switches at VDD = abs(Vgs,P1) + Vgs,N1, both at a few hundred nanoamperes, which is
  Vtn + abs(Vtp) plus a few tens of millivolts at every corner.
* Two inverters square N1's drain into NREADY (high below the level) and READY.
* Hysteresis: an nMOS gated by NREADY shorts a part of Rsense while the supply is not ready. Once
  READY rises, the short opens, Rsense grows, the leg current at a given A falls, so the level falls:
  positive feedback, 40 to 60 mV wide at tt.
* Everything returns through VSSA, so the bias row sees it. Budget: at most 3 uA at tt, 2.0 V peak
  (VDD about 1.86 V), out of the 4.9 uA left under the 80 uA limit. The other 1.9 uA are kept for
  the release work at the top of the range.

Handover in each half
---------------------
The handover is made at logic inputs. No device fights another.

* Comparator: the inverter becomes a NAND of the tap and READY, a series nMOS (footer, wide, so the
  turn-on edge loses little) and a parallel pMOS pull-up. With READY low the output is held at VDD and
  the inverter draws no crowbar current.
* Driver: stage 3 is split into a NAND of ``second`` and READY, which drives the stage-4 pMOS, and a
  NOR of ``second`` and NREADY, which drives the stage-4 nMOS. With the supply not ready both stage-4
  devices are off and the switch gate is released. Stage 4 itself, the power path into the 0.5 pF
  switch gate, is unchanged.
* Pass gate (floe_passgate, one per half): a transmission gate from the opposite input to the switch
  gate, nMOS gated by NREADY and pMOS gated by READY. At 0 V of output both READY and NREADY are near
  0 V, so the pMOS alone passes the opposite input's high level down to about abs(Vtp) and the switch
  of the lower input is turned off from the first cycles. Once VDD exceeds Vtn, the nMOS passes the low
  level and the gate follows the opposite input as in the passive pair. The pass pMOS's n-well is the
  opposite switch's n-well (the higher of that input and VOUT), so its junctions never forward-bias.

In the ready state the pass gate is off (nMOS gate at 0 V, pMOS gate at VDD), and the comparator and
the driver work as before, except for the footer in the comparator's pull-down and the NAND and NOR
in stage 3.

Expected behaviour
------------------
* Below the meeting point the rectifier gives about what the passive pair gives (the review's concept
  check with ideal switches reached 0.994 to 0.995 of the passive output).
* Above the level plus the hysteresis, the comparator is in control, and its output is higher than the
  passive pair's.
* At ss_cold, 1.6 V peak, the meeting point (1.45 V) lies above the passive output (about 1.355 V), so
  the circuit stays passive there, at about 0.846 Vpeak, under the 0.85 of the project's cold-start
  state row.
* A cold start and a precharged run end in the same state at every EMF outside a band of the
  hysteresis' width just above the meeting point. In that band the two states differ by the gap
  between the curves, about 2 % at tt.

Costs
-----
* Bias: the detector's leg and mirror, about 1 to 3 uA at tt.
* Gate drive: the NAND and NOR in stage 3 and the pass gate's capacitance at the switch gate, a few
  tenths of a point of PCE.
* Turn-on and release: the comparator's footer and the stage-3 series devices add a few tenths of a
  nanosecond. The release's timed edge (switch gate rising) goes through the stage-3 NAND's series
  nMOS, which is widened to match the old stage-3 nMOS.
* Area: the detector's 2 Mohm of rhigh (about 0.5 um x 700 um, folded) and about twenty small devices.

After the review
----------------
The review ran the detector and a forced-input model of the gate hold at the four corners and found
six faults. The design to be built is changed as follows.

* Gate hold below Vtn (L1, L2). With NREADY at most VOUT, the pass nMOS has no drive while VOUT is
  below Vtn, the pass pMOS holds the gate only down to about abs(Vtp), and a cold start stalls near
  0.4 V (tt) and 0.25 V (ss 0 C). A small auxiliary rail (VAUX) is therefore rectified from the two
  switch n-wells (the higher of each input and VOUT) through two small diode-connected pMOS onto a
  few pF. The inverter that makes the pass nMOS gate runs from VAUX, so that gate sits near Vpeak from
  the first cycles. The pass nMOS is sized to sink the switch gate's displacement current (about
  70 uA at 1.6 V peak) with a drop well under abs(Vtp).
* Footer (L3). A footer of ten times the inverter nMOS moves the trip at X by up to 5.4 mV across
  corners and supply, against the 1.0 mV budget. The footer stays only if its trip spread is under
  0.5 mV in the comparator's trip sweep, otherwise the crowbar in the not-ready state (about 1.5 uA at
  VDD 1.35 V, tt) is recorded and the footer is left out.
* Break before make (L4). READY rising in mid-conduction would turn the stage-4 pMOS on while the pass
  nMOS still holds the gate low. The detector block therefore gives a driver enable that rises a
  delay after READY and falls with it, and a pass enable that falls with READY's rise and rises a
  delay after READY falls. The delay is longer than the comparator and driver delay at ss 0 C near the
  level (about 5 ns). In the gap the switch gate floats and holds its charge.
* Level placement (L5). The falling level sits at the meeting point plus half the output ripple plus
  three sigma of the detector's offset, at every corner, and the rising level a hysteresis above it.
  A rising level below the meeting point would give a limit cycle.
* ss_cold at 1.6 V peak (L6). The circuit stays passive there at about 0.846 Vpeak, under the
  cold-start state row's 0.85. That row stays pending there with this analysis and its best figure.
