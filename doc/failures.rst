Design failures
===============

Each failure met while the first cut was brought up is recorded with its cause and the fix. The runs
named are ``make rectify``, ``make trip`` or a one-off ngspice run of the same deck at tt, 27 C, all
on the schematic netlists.

Switch held on through the current zero
---------------------------------------
The first rectify run held each switch on until the input had fallen well below VOUT, discharging the
output into the coil. The release trip sat 136 mV below VDD at IN, because the divider ratio had been
set from the nominal rhigh sheet resistance (k_on = 0.537 instead of 0.497). The rhigh lengths are now
set from the simulated resistance (160 ohm plus 1478 ohm/um at w = 1 um, 320 ohm plus 3238 ohm/um at
w = 0.5 um), and k is set from the simulated trip point of the trip bench, which puts the release trip
within 1 mV of VDD at 1.8 V.

Multiple pulsing with a compensated divider
-------------------------------------------
With 0.29 pF across each divider leg, the tap time constant was about 24 ns. The tap remembered the
input's overshoot at turn-on and sat up to 50 mV below the trip point for the first 10 ns of
conduction, so each switch turned off and on again several times per half period. The bottom
capacitor was removed and the speed-up capacitor reduced, so the tap settles in a few nanoseconds.

Double pulse after turn-on
--------------------------
The auxiliary leg was first switched by a small nMOS from VSSA, engaged through the tap's own time
constant. When the switch turned on, the input fell back from its overshoot before the tap had moved
to its on-state ratio, and the switch released again 3 ns later. The auxiliary divider is now fed from
STATE, the driver node that is high while the switch conducts, and a 2 um cap_cmim from STATE to the
tap gives an immediate kick of about 100 mV that makes both edges regenerative. This also corrects the
polarity of the hysteresis: the turn-on trip lies about 72 mV above the release trip at IN.

Release 6 ns late
-----------------
The release came 6 ns after the current zero. The tap lagged the input by 2.4 ns, mostly through the
body capacitance of the 795 um auxiliary rhigh and the inverter's Miller capacitance, and the inverter
output lagged by another 3 ns under the tap's slope of about 2.4 mV/ns. The auxiliary rhigh was
narrowed to 0.5 um (363 um long), the inverter was doubled to 4 um and 18.4 um for more gain-bandwidth,
the switch was narrowed from 500 um to 300 um to steepen the tap's slope, and the speed-up capacitor
was enlarged to 12 um by 12 um to give the tap a lead. A slow ramp through the trip then reaches the
gate's mid-rail about 5 ns after IN crosses VDD.

Turn-off delay read from the wrong zero
---------------------------------------
The rectify measurement first matched each release to the nearest falling zero of the switch current.
A release 6.7 ns late was matched to the current's next recrossing of zero, after the input
transition, and read -5.5 ns. A release is now matched to the last falling zero before it within half
a period, and only a release with none there is treated as early. A test with a late release and a
later recrossing covers it.

Input overshoot and a collapsed output
--------------------------------------
With the release fixed, the amplitude search at 2.0 V peak settled with VOUT at only 1.1 V (PCE 60 %,
VOUT/Vpeak 0.55). After each release the nMOS pair flipped and the rising input slewed at 1 to 2 V/ns,
while the comparator and driver needed 2 to 4 ns to turn the switch on, so the input overshot VOUT by
up to 0.9 V. Vpeak includes that overshoot, so the search lowered the EMF until the overshoot alone
was 2.0 V. At VDD = 1.1 V the comparators were slower still, which held the circuit there. A 15 pF
cap_cmim on each input now slows the edge to about 0.2 V/ns, the divider was lowered to about 34 kohm
with a 0.86 pF speed-up capacitor so the tap follows a fast edge, the driver's nMOS were widened for a
fast turn-on, and the divider ratio was lowered to 0.475 so that the release lands after the current
zero. At tt, 2.0 V peak, PCE rose to 84 % and VOUT/Vpeak to 0.93.

Amplitude search that did not settle
------------------------------------
The first search scaled the EMF by the ratio of target to measured amplitude, restarting the tank
from rest and the output from a fixed precharge on each pass. Where the amplitude hardly moves with
the EMF, or the circuit has two states, it wandered for all its passes. The search now takes secant
steps bounded to 30 % of the EMF, and each pass starts the output at the level where the previous pass
ended, so the last pass has settled for several tens of periods.

LVS refused the wire loads
--------------------------
The first match of the drawn core stopped because the schematic core and comparator held their
estimated wire-load capacitors, ideal elements that no layout can contain. They were removed from
``floe_core.sp`` and ``floe_comparator.sp``, since the extraction now gives those loads. The loads of
``floe_npair.sp`` stay, because that block is not drawn.

ThickGateOx gap between the body-bias pair
------------------------------------------
The two body-bias pMOS were placed 2 um apart. Each PCell grows its ThickGateOx 0.62 um beyond the
active, which left a 0.76 um gap against the 0.86 um of TGO.e. The pair is now 2.5 um apart, as the
driver stages are.

pSD over the gate bar touching a tap
------------------------------------
The pSD of each pMOS was first grown over the added gate bars. Above the switch it reached the active
of the well tap and formed an abutted tie (pSD.e). The PCell's own pSD is kept instead, and DRC
accepts the gate bars outside it.

Vias past the end of a Metal3 drop
----------------------------------
The Metal3 drop from a source strap to its bus ended at the middle of the strap, while its Via2 array
covered the whole strap, so most of those vias had no Metal3 over them (M3.c1). A drop now covers
its strap.

Tap stacks beside the source drops
----------------------------------
The via stacks from the VDD and VSSP taps up to their Metal4 buses were spaced evenly, and some fell
within a few tenths of a micrometre of a source drop (M3.b, V3.b). A stack is now left out wherever
it would lie within 1.6 um of any Metal3 that crosses the tap. On the VSSP tap this also keeps the
inverter's VSSA drop from being shorted to VSSP.

Two stacks at one point
-----------------------
The STATE column landed on its Metal4 wire with one via array, and the kick capacitor's top-plate
stack sat at the same point with another, so their Via3 merged into shapes of the wrong size (V3.a).
The kick capacitor is now centred on the STATE wire, and its stack alone makes both connections.

Dummy taps inside the widened strips
------------------------------------
When the divider strips were widened to 4 um, DRC found contacts 0.2 um or less from SalBlock
(Rhi.d). Each dummy's ptap was placed at a fixed offset from the strip's centre line, which cleared a
0.5 um strip but put the tap inside a 4 um strip's SalBlock. The tap is now placed 1.35 um from the
strip's edge, and the two auxiliary strips, which had both gone to one end, now stand one on each
side of the main legs.

Core release bench let go on the plateau
----------------------------------------
The first core release bench drove INP through 300 ohm with only 0.5 V of overdrive, so about
1.5 mA flowed through the switch. That holds IN only some 50 mV above VOUT, below the release trip, so
the switch let go during the plateau and the bench read 5 ns early at ff_hot. The plateau now carries
7 mA, and the ramp falls at the 0.68 mA/ns of the rectify run.

Low output state at low amplitude (open)
----------------------------------------
At 1.6 and 1.8 V peak at tt, and at ss 70 C at 2.0 V peak, the circuit ends in a second state with
VOUT well below Vpeak. With VDD = VOUT near 1 V the comparator inverter runs near threshold and the
comparator and driver release about 10 ns after the switch current's zero. Until then the switch holds
its input at VOUT and the nMOS pair holds the other input at 0 V, so neither input moves, and the
reverse current grows at about 0.7 mA/ns. Only a faster release decision at low VDD can end it. The
cold start at 1.6 V peak ends in this state too. On this revision (extracted core, tt, 1.6 V peak,
``signoff sim ... startup_margin``) the search settles with VOUT at 0.49 V. The rows that it affects are
listed in ``signoff/pending`` with three attempts, the gate guard, the faster release path and the
passive drive below a supply-ready threshold, each below. The analysis of the second says that a
release within 3 ns at a VDD of 1.1 to 1.3 V needs about ten times the inverter's trip current, which
the bias budget does not allow for an inverter. A stage whose trip current does not fall with VDD would
no longer be the inverter comparator that the specification names, so the third attempt kept the
comparator and took it out of control below a supply threshold instead.

Gate guard in the last driver stage (attempt 1, not kept)
---------------------------------------------------------
The driver's last stage was made a NAND of the third stage and the switch's own input (stage4_n over
guard_n, 384 um / 0.6 um each, and a 10 um guard_p), with lift_n (20 um / 0.6 um, VDD to the gate,
gate on the opposite input) and two weak coil-gated pull-downs (start_n and start_second, 4 um / 1 um)
that make the switch self-gated while the chain cannot follow 13.56 MHz. It removed the clamp near
abs(Vtp) and the search's two states, and a cold start ended where the precharged run ends at every
corner. It did not remove the late release, because the inputs do not move until the switch lets go.
On the schematic the circuit settled at VOUT/Vpeak 0.555 (tt), 0.542 (ss_cold), 0.538 (ss_hot) and
0.563 (ff_hot) at 1.6 V peak, and at 0.592 at ss_cold and 0.602 at ss_hot at 2.0 V peak, with
releases 8.7 to 10.5 ns after the zero. The start devices' crowbar and the stacked last stage cost
4.6 points of PCE at tt, 2.0 V peak (79.1 % against 83.7 %). The guard was therefore not kept. Its
review findings G1 to G6 are in ``doc/design_review.rst``.

Compensated tap without enough turn-on lead (open)
--------------------------------------------------
To remove the edge memory at the tap, a candidate comparator compensated every leg into the tap, so
that R x C is the same on the top, bottom and auxiliary legs. The inverter's gate capacitance was
counted in the bottom leg and its Miller capacitance in the kick capacitor, the divider strips were
widened to 4 um and the inverter was lengthened to 1 um for tracking. A separate lead node (1.5 pF from
IN and 2.5 kohm of rhigh to the tap, about 4 ns) gave the inverter its lead on the input edge and
forgot the edge before the release, and two small inverters followed the first. On the release bench
at tt the residue fell to 0.1 to 0.2 mV. In the rectify run at tt, 2.0 V peak, the coil current at the
input edge was about 6 mA, so the edge ran at about 0.4 V/ns, and the path from the inverter input to
the switch gate took about 2.3 ns at turn-on. The input overshot VOUT by 0.6 V, the amplitude search
moved between 1.8 and 2.4 V, and the run ended in the low output state. Doubling the edge capacitors
to 30 pF per input did not help. The comparator was left at the first cut. The compensated tap needs a
turn-on path of about 1 ns from the tap to the switch gate, or an input edge near 0.15 V/ns.

Short tap time constant without enough lead
-------------------------------------------
To let the tap forget the input edge before the release, the speed-up capacitor was cut to 250 fF
with a 1 um long inverter (Wn 6 um, Wp 23 um) and 4 um divider strips, for a tap time constant near
3 ns. On the release bench the residue fell to 0.02 mV at tt and 0.67 mV at ss_cold, but the turn-on
came 2.7 ns after IN reached VDD (the first cut leads by 0.92 ns). The inverter's gate and Miller
capacitance take most of the tap's charge, so a small capacitor gives little lead, and a larger one
(500 fF) brought the residue back to 10 mV at ss_cold. This tap was not used.

Speed-up capacitor switched off while the switch conducts
---------------------------------------------------------
A pMOS (10 um, gate on STATE) was placed between IN and the speed-up capacitor, so the capacitor gave
the phase lead only while the switch was off and floated during conduction. The residue fell to -0.05 mV
at every corner on the release bench, and a 300 fF capacitor across the top resistor removed the lag of
the inverter's input capacitance. The pMOS passes nothing below abs(Vtp), so the lower part of the input
edge gave no lead, and the turn-on came 0.2 to 1.1 ns late. In the rectify run at tt, 2.0 V peak, the
input overshot VOUT by about 1 V, the amplitude search moved between 1.5 and 2.4 V, and the run ended
with VOUT at 0.74 V. A wider pass device (40 um, with a 10 um nMOS gated by the comparator output)
made the release 8 to 10 ns late, because the capacitor's free plate holds the input level of the
turn-on and lifts the tap by about 0.1 V when it is reconnected at the release. The switched capacitor
was left out.

Double release at ff 70 C
-------------------------
At ff_hot, 2.0 V peak, the first cut released the P switch twice in one half period (1060.28 ns and
1065.75 ns). Its release trip lies 125 mV above VDD there, so the switch lets go while current still
flows, and that current lifts the input back over the 72 mV of hysteresis. The auxiliary resistor was
shortened from 136 um to 98.5 um for 100 mV of hysteresis, and the switch now releases once per half
period at ff_hot (release 2.0 ns before the current zero, 20 gate edges).

At 2.6 V peak the double release is still there (1059.70 ns and 1063.76 ns). The release trip at
ff_hot lies 156 mV above VDD at a VDD of 2.4 V, while the switch current holds IN only about 70 mV
above VOUT, so the switch lets go with 3 mA flowing. The current lifts IN 350 mV above VOUT, the switch
turns on again, and the second release comes 0.5 ns after the zero. With 150 mV of hysteresis the two
releases stayed (1060.60 ns and 1064.76 ns) and the release at tt, 2.0 V peak, moved from 1.94 to
2.47 ns, so 100 mV was kept. This release needs a trip that tracks the corners, not more hysteresis.

Smaller inverter with a shorter tap time constant
-------------------------------------------------
Halving the comparator inverter (Wn 2 um, Wp 9.2 um) halves its input capacitance, so a 600 fF
speed-up capacitor gives the same lead with a tap time constant near 5 ns. The residue fell from 16.6
to 2.6 mV at tt and from 46.8 to 12.0 mV with wcs passives, and the release at tt moved by only 0.3 ns
between the passive corners. In the rectify run at tt, 2.0 V peak, PCE was 84.25 % and the release
1.41 ns, but the amplitude search needed nine passes, and at ss_hot and ss_cold the circuit fell into
the low output state (VOUT/Vpeak 0.57 and 0.56), where the half-size inverter is too slow at the low
VDD. At three quarters of the size (Wn 3 um, Wp 13.8 um, 645 fF) tt gave 84.02 % and 1.18 ns, and ss_hot
still fell into the low state (0.59). The full-size inverter was kept.

Low output state at ss 0 C (open)
---------------------------------
With 4 um divider strips and 100 mV of hysteresis the circuit runs at tt, ss_hot and ff_hot at 2.0 V
peak, but at ss_cold the output falls from the precharge into the low state (VOUT/Vpeak 0.59, release
10.8 ns after the current zero). The first cut held 0.72 there. The release bench puts ss_cold 2.8 ns
later than tt, most of it from the 55 mV residue of the input edge at the wcs passives. A 4 um nMOS
in driver stage 1, for a faster STATE fall at the release, left ss_cold in the low state (0.58).

Faster release path at low VDD (attempt 2, not kept)
----------------------------------------------------
Near VDD = 1.1 V at ss 0 C the comparator inverter's input sits below both thresholds (0.69 V and
0.73 V at L = 0.5 um), and it conducts only about 0.5 uA at its trip. Its output swings only once
the tap has fallen about 0.3 V below the trip, 3 to 4 ns after the current zero, and the four driver
stages add about 6.5 ns. The driver was re-tapered for the release edge, cut to two stages, and the
inverter and the kick capacitor were enlarged. The release was read on ``benches/core_release.sp``
with the gate and comparator crossings added, at vdd = 1.2 (VOUT 1.116 V), and the release times
below run from the current zero.

========================================================  =========  ======  ==========  ==========
Driver stages 1 to 4 (Wp/Wn, um) and comparator           ss_cold    ss_hot  tt, 2.0 V   turn-on
                                                          1.2 V      1.2 V   (vdd 2.0)   ss_cold
========================================================  =========  ======  ==========  ==========
16/2, 32/24, 128/32, 240/160 (main)                       10.84 ns   8.86    -0.06       3.72
12/12, 48/32, 96/96, 240/160                              7.88       5.96    -0.11       5.23
16/8, 48/32, 96/96, 240/160, inverter 27.6/6, 28 um cap   8.10       ..      -0.07       4.37
12/12, 48/32, 96/96, 240/160, 6 um kick capacitor         8.00       ..      ..          5.60
12/16, 64/32, 96/128, 240/160                             7.44       5.77    -0.10       5.88
8/16, 64/24, 64/128, 240/160                              6.25       4.96    -0.89       7.47
two stages, 32/16, 240/160                                9.27       ..      -0.06       4.67
two stages, 12/16, 120/80                                 6.88       5.20    -0.26       5.58
two stages, 12/16, 120/80, inverter 36.8/8, 32 um cap     6.52       ..      ..          4.91
========================================================  =========  ======  ==========  ==========

In the main netlist the comparator output crosses mid-rail 4.3 ns after the zero at ss_cold and 1.2
V, and with the inverter doubled it still crosses at 4.0 ns. At vdd = 1.4 (VOUT 1.3 V) the release
comes 7.3 ns after the zero, and 5.5 ns with the doubled inverter and two stages. The fastest
release path (8/16 at stage 1) doubles the turn-on at low VDD, and tt, 2.0 V peak, then fell into
the low state (PCE 64.4 %).

The rectify runs (schematic, no mismatch samples, 2.0 V peak) moved single corners both ways:

==============================================  ===========  ===========  ===========  ===========
Driver                                          ss_cold      ss_hot       tt           ff_hot
==============================================  ===========  ===========  ===========  ===========
main                                            54.6 %,      82.3 %,      83.7 %,      81.3 %,
                                                0.588,       0.902,       0.927,       0.931,
                                                10.92 ns     2.98 ns      1.94 ns      -2.00 ns
12/12, 48/32, 96/96, 240/160                    83.0 %,      62.3 %,      83.6 %,      80.5 %,
                                                0.908,       0.557,       0.931,       0.895,
                                                3.90 ns      7.54 ns      1.08 ns      -2.72 ns
two stages, 12/16, 120/80                       not settled  68.3 %,      86.4 %,      ..
                                                (low)        0.578,       0.932,
                                                             6.55 ns      1.12 ns
==============================================  ===========  ===========  ===========  ===========

Each cell gives PCE, VOUT/Vpeak and the release after the current zero. The re-tapered driver's
ss_cold run also had 7.8 % reverse charge, and at tt, 1.6 V peak, its amplitude search did not
settle (VOUT moved between 0.33 V and 1.56 V over the ten passes), and nor did the main netlist's.
The bias current at tt, 2.0 V peak, was 75.3 uA in main, 76.1 uA re-tapered and 76.8 uA with two
stages. The two-stage driver raised PCE at tt by 2.7 points with about a third of the driver's gate
area, but neither driver kept ss_hot.

The low state is reached in the first pass of the amplitude search. At the first EMF, 0.87 x Vpeak
(1.74 V for 2.0 V peak), the output sags from its precharge while the tank builds up and settles
near 1.18 V at ss_cold (1.24 V at tt). The releases then come about 10 ns late with 4 mA of reverse
current, and the overshoot after each release lifts the input amplitude to the 2.0 V target, so at
ss_cold the search stops there. With the EMF held at 2.45 V, the level the high state needs, the
output climbs from 1.15 V to 1.82 V at ss_cold and ss_hot, and with the EMF held at 1.74 V the main,
re-tapered and two-stage drivers end between 1.11 V and 1.18 V at ss_cold. Whether a search leaves
the low state depends on its path, so you should read a single corner that changes state after a
resize with care.

A release within 3 ns at a VDD of 1.1 to 1.3 V needs about ten times the inverter's current at the
trip, which the 80 uA bias budget does not allow for an inverter that draws 45 uA at 1.8 V. It needs
a comparator whose current at the trip does not fall with VDD, such as a current-biased stage, and
that means new devices and layout. The netlists were left unchanged.

Passive drive below a supply-ready threshold (attempt 3, not kept)
------------------------------------------------------------------
The same tank, load, nMOS pair, edge capacitors and switches wired as a passive cross-coupled pair
(each switch gate on the opposite input, no comparator in control) settle as follows from the amplitude
search (schematic, ``benches/run_corner.py`` and ``benches/measure_rectify.py``):

==================  ==========  =======  ====================
Corner, Vpeak       VOUT/Vpeak  PCE      Release after zero
==================  ==========  =======  ====================
tt, 1.6 V           0.846       73.5 %   8.4 ns
ss_cold, 1.6 V      0.848       75.9 %   8.1 ns
ss_cold, 2.0 V      0.840       68.9 %   10.2 ns
ff_hot, 2.0 V       0.836       62.7 %   10.8 ns
==================  ==========  =======  ====================

The change proposed a detector (a pMOS diode and rhigh to VSSA, sensed by an nMOS against a weak
pull-up, threshold near Vtn + abs(Vtp) + Vov, about 1.45 V at tt) whose NOTREADY output held each
comparator output low through a force nMOS. Each driver's stage-4 nMOS returned to the opposite input
instead of VSSP, so that a forced chain makes the switch gate follow the opposite input, and a 10 um
lift pMOS (VDD to the gate, gate on the switch's own input) turned the switch off while its input was
the lower one. Its review (H1 to H5 in ``doc/design_review.rst``) showed that the two modes still give
two stable states over a band of amplitudes, that at ss 0 C no threshold both reaches the passive
state's output at 2.0 V peak and keeps the comparator within its window, and that the proposed
hysteresis had the wrong sign.

A copy of the netlists with the stage-4 return, the lift and the force device, and a behavioural
not-ready level in place of the detector, was run at a few corners to check the review. It is not
kept.

===========================================  ==================  ==================  ================
Not-ready level                              ss_cold, 1.6 V      tt, 2.0 V           other
===========================================  ==================  ==================  ================
never asserted                               0.310, 31.6 %       0.928, 83.8 %,
                                                                 2.0 to 2.5 ns
always asserted, 2 um / 0.5 um force         0.846, 67.9 %,      0.836, 56.0 %,
                                             161 uA              354 uA
below 1.45 V (filtered), 1 um / 2 um force   0.309, 31.6 %       0.928, 83.8 %       tt 1.6 V: 0.616;
                                                                                     ff_hot 1.6 V:
                                                                                     0.665; ss_cold
                                                                                     2.0 V: 0.902,
                                                                                     4.8 to 6.1 ns
===========================================  ==================  ==================  ================

Each cell gives VOUT/Vpeak, PCE, and where noted the release after the zero or the VSSA current. The
stage-4 return and the lift cost nothing at tt, 2.0 V peak (83.7 % before). Forced through a 2 um
device the chain does run as a passive pair, but the force fights the inverter's pMOS in every low half
period, and PCE falls eight points below the plain passive pair. A weak force does not hold the output
at all, and the circuit stays in the low state. The change was not built, and the netlists were left
unchanged. A release in the window at 1.6 V peak and ss 0 C needs a comparator that works near a VDD of
1.4 V, which an inverter of sg13_hv devices does not do.

Model refused a narrow pair device
----------------------------------
With the P-side pair device planted 34 um wide, the model bench stopped with "pair_p_ohm gives a
threshold of -0.070 V". The pair bench draws the rectifier's few milliamperes out of the drain, which
puts a narrow device near saturation, so its conductance no longer rises linearly with the gate
voltage, and the line through the two lowest points of the table crossed zero below 0 V. The model
extrapolates the pair below its table along that line, and it refused the table instead of reading
it. Below a negative crossing the conductance now falls to zero at 0 V of drive, so the model reads
the narrow device and the pair-resistance row judges it.

Search test read as a redirection
---------------------------------
The settled search first wrote its amplitude test as ``let on_target = abs(...) < 0.003``. Inside
``let``, ngspice takes ``<`` as an input redirection, so the test never held and a run at tt, 2.0 V
peak repeated its pass at the right EMF until the pass limit. The comparisons inside ``let`` now use
``lt`` and ``le``, and the same run settles in four passes.

Cold-start runs that stopped on a turning point
-----------------------------------------------
The first EMF bench stopped each cold start at the first check that found the output within the
settling rule over its last five periods. At tt, EMF 1.6 V, the rectifier's output wanders between
about 0.48 and 0.71 V, and one check fell on a turning point of that wander. The bench now stops
only when two checks 1 us apart both find the output settled and agree, and a run not settled after
10 us is an error.

Second circuit slips that gave no value
---------------------------------------
Two slips were tried for the second planted circuit fault before the self-gated body-bias pair. The
auxiliary divider and kick capacitor fed from the switch gate instead of STATE raised the bias at tt
to 82.7 uA on the schematic, but on the extracted core the N switch released twice, so the run gave no
value, which is no catch. Main divider legs a quarter of their length left the amplitude search
unsettled at tt. The self-gated pair is caught by the pce row at ss_cold (44.5 %), while tt still
reads 81.4 %.

Low-supply mode not built in time
---------------------------------
The low-supply mode was first simulated on a side branch and not drawn, so it was not merged, and its
netlists were lost with the branch. It was rebuilt from ``doc/low_supply_mode.rst``, each block landed
on main as it simulated, and the core was then drawn with it.

Auxiliary rail under VOUT
-------------------------
The first rail charged VAUX through diode-connected pMOS. They carry no DC current, so they charged
only in weak inversion and left VAUX 0.2 to 0.35 V under VOUT (0.93 V against 1.13 V at ss_cold, EMF
1.6 V). The pass nMOS, whose gate sits at VAUX, then needed 200 um to hold the passive pair's output
(0.9938 of it at ss_cold, EMF 1.6 V). Each charging pMOS is now gated by the opposite input, VAUX
follows the input peaks (1.21 V), and an 80 um pass nMOS gives 1.004 of the passive pair.

Footer too large to draw
------------------------
The comparator's footer was first 720 um, which moved the release trip by 0.83 mV at ff_hot, 2.4 V,
and was about 63 um long in 10 um fingers. It was halved to 360 um, which moves the trip by 1.67 mV
there and 0.45 mV at tt, 1.8 V, and the stage-3 enables from 160 and 240 um to 80 and 120 um.

Rows broken up by the columns from below
----------------------------------------
The first placement of the low-supply rows kept every device clear of each column that rose from the
driver rows, and the rows grew to 86 um against 70 um of room. The columns now turn on Metal4 below
the rows into a bundle at their right end.

Core bench took a turn-on spike for the current zero
----------------------------------------------------
With the low-supply core the switch current crosses zero for a moment just after the turn-on, and the
core bench timed the release from there: 31.6 ns at ss_cold. It now looks for the zero from the start
of the current ramp, which gives 5.66 ns on the same run.

The self-gated pair itself is caught at ss_cold, but in the sign-off fault run the patched copy
released the P switch twice at ff_hot (1061.0 and 1066.1 ns), so that run gave no value and the pce
row read an error rather than a fail. The fault stays in as a listed miss.

Two states just above the supply-ready level
--------------------------------------------
With the first detector (rising level 1.325 V at tt, 1.156 V at ff_hot), the amplitude search at
1.6 V peak did not settle at tt and ff_hot, and the cold start at tt ended at 0.731 of Vpeak. On the
drawn core the comparator and driver, run on 1.3 to 1.5 V, turn each switch on late enough that the
input overshoots VOUT by 0.2 to 0.4 V, so the active mode gives no Vpeak below about 1.75 V at tt and
1.61 V at ff_hot, and the search moved between a passive pass and an active one. The threshold nMOS of
the detector went from 1 um / 0.5 um to 1 um / 7.5 um, which puts the rising level at 1.52 to 1.69 V,
above the passive and active outputs at 1.6 V peak and below the passive output at 2.0 V peak
(doc/low_supply_mode.rst). In the CI run of f8637ad the search at 1.6 V peak settled in 1, 2, 2 and 4
passes at tt, ff_hot, ss_cold and ss_hot.

Model benches with a half left passive
--------------------------------------
The model's block benches and the core bench drive each input through a few hundred ohms with the other
input held low. With the low-supply core, a half whose handover latch starts passive holds its input at
VOUT through its own switch, and the nMOS pair then holds the other input low, so neither latch ever
samples the detector: the release bench found no input crossing, and the gate-charge and bias benches
ran on a passive half. A 1.5 us settle and then an input prologue did not help, for that reason (and the
settle's transient also stopped at 90 ns, before the edge). Each bench now starts with both latches'
outputs set active by ``.ic``, as the rectifier's periods leave them above the ready level, and the
model's grid starts at 1.8 V, whose 1.67 V output lies above the rising level at tt.

Self-gated body bias no longer caught
-------------------------------------
The self-gated body-bias slip was caught by the pce row at ss_cold only while the amplitude search
started at 0.87 of the target. Its first passes then ran from a low EMF, and with the slip the output
stayed in a low state (36.5 % PCE). Once the search started near the settled EMF, the same slip gave
80.3, 79.9, 79.1 and 75.3 % at tt, ss_cold, ss_hot and ff_hot, all above 75 %, and its cold start at
ss_cold, 1.6 V peak, still ended at 0.853 of Vpeak. It stays as a listed miss. A second slip, both main
divider legs drawn 8 um wide at the same length, keeps the trip and the function (20 edges, 81.2 % PCE
at tt) but draws 142.5 uA at tt, which the bias row catches.

A first try at that second slip gave the comparator's hold pMOS its gate on VSSA, so that it fought the
inverter in both modes. The rectifier then settled at no amplitude (the search's passes moved between
1.61 and 2.32 V at tt), which is an error and not a catch, so it was not kept.

Two drawings at once
--------------------
The first CI run at two runs a core failed in the faults stage: the divider slip's build stopped in
``layout/kit_cells.py`` with ``FileNotFoundError: /tmp/rfnmos_code_pre.py``. The kit's PCell library
preprocesses some of its modules into files of fixed names in the temporary folder and deletes them
after the import, and the two slips that redraw the core (divider_wide and bodybias_self_gated) now
build at the same moment, so one deleted the other's file. ``layout/kit_cells.py`` now gives the library
a temporary folder of its own for the import. Two drawings started together then both finish.
