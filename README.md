# floe-bridge

floe-bridge is a 13.56 MHz active full-wave rectifier for the IHP SG13G2 process. It turns the
voltage of an implant's receiving coil into the implant's DC supply, and its main figure is power
conversion efficiency (PCE). Every device is sg13_hv, because the coil swing exceeds the 1.2 V rating
of the core devices. Each pMOS switch is driven by its own comparator, an inverter fed by an rhigh
divider with an auxiliary divider and a cap_cmim speed-up capacitor, so the switch opens near the
current zero instead of conducting back like a diode-connected MOS.

Every block is designed at transistor level. The core is drawn, signed off on its own (see Layout),
and simulated as extracted in the whole-circuit rows, while the nMOS pair and the edge capacitors stay
schematic with estimated wire loads. A model built from block simulations explains the efficiency.
The datasheet, with the curves, the loss breakdown and the open rows, is `doc/datasheet.rst`.

## Block diagram

```
            INP                                          INN
   coil ----+-------------------+      +-------------------+---- coil
            |                   |      |                   |
            |   floe_core       |      |                   |
            |  +-----------+  +-+------+-+  +-----------+  |
            +--| comparator|--| driver   |  | comparator|--+
            |  |  (P side) |  | P  N     |--|  (N side) |  |
            |  +-----------+  +-+------+-+  +-----------+  |
            |                   |      |                   |
            +--[pswitch P]--+---+      +---+--[pswitch N]--+
            |   [bodybias]  |   VOUT       |  [bodybias]   |
            |               +--------------+               |
            |   floe_npair (cross-coupled), floe_edgecap   |
            +------------------- VSSP ---------------------+
```

The cross-coupled nMOS pair ties the lower input to VSSP in each half cycle. The pMOS switch of the
upper input connects it to VOUT while its comparator says the input is above the output. A dynamic
body-bias pair ties each switch's n-well to the higher of its input and VOUT. The nMOS devices share
the substrate, so they get no body bias.

Below a supply-ready level, where the comparator and driver are too slow, the core runs in a
low-supply mode: each switch gate is handed to the opposite input through a pass gate, so the switches
work as a passive cross-coupled pair, and the comparator and stage 4 of the driver are disabled. A
supply detector (floe_ready) sets the level near Vtn + abs(Vtp) of the same devices, each half changes
mode only while its own input is low (floe_enable), and the pass gates' nMOS are driven from an
auxiliary rail rectified from the inputs (floe_auxrail), so that the mode works from 0 V of output.
The levels hold for a supply that moves slowly. READY does not fall while the output falls fast, as
when the field is lost, so the core stays in the active mode as the output decays, and after a short
loss of field it can restart in the active mode below the level for some microseconds before it hands
over. The mode is described in `doc/low_supply_mode.rst`.

## Pins

| pin | direction | domain | description |
|---|---|---|---|
| INP, INN | in | coil | coil terminals |
| VOUT | out | VOUT | rectified output, the drains of both pMOS switches only |
| VDD | in | VOUT | supply of comparators and drivers; connect to VOUT at the chip level |
| VSSA | in | ground | return of the dividers and comparator nMOS sources, no substrate tap |
| VSSP | in | ground | power ground of the nMOS pair and drivers, the only substrate tie |

VDD, VSSA and VSSP are separate so that the bias current (VSSA) and the gate-drive current (VSSP) can
each be measured. The testbenches tie VDD to VOUT and both grounds to 0 V through ammeters.

## Results

Every figure below comes from the whole sign-off (`make signoff`, which `.ci/run` calls through
`make check`), with the core extracted from its layout (capacitance only, fingers merged) and the nMOS
pair and edge capacitors schematic with estimated wire loads. The range runs over the four corners (tt;
ss 0 C and ss 70 C with wcs passives; ff 70 C with bcs) or the 20 mismatch seeds at tt, as the row
says. Limits are the specification's, as locked in `signoff/floe_bridge.limits.toml`, and every row not
met stands in `signoff/pending` with its reason.

| row | limit | worst (where) | range | status |
|---|---|---|---|---|
| PCE at 2.0 V peak | >= 75 % | 80.97 % (ff_hot) | 80.97 to 83.25 % | met |
| VOUT / Vpeak at 2.0 V peak | >= 0.85 | 0.895 (ss_cold) | 0.895 to 0.932 | met |
| turn-off delay, slow corners | <= 3 ns | 5.44 ns (ss_cold) | 3.49 to 5.44 ns | pending |
| reverse charge at 2.0 V peak | <= 5 % | 14.0 % (ss_cold) | 0 to 14.0 % | pending |
| reverse charge, 20 seeds | <= 5 % | 3.17 % | 1.99 to 3.17 % | met |
| cold start at 1.6 V peak | <= 10 us | 0.33 us (ss_hot) | 0.27 to 0.33 us | met |
| bias current at tt | <= 80 uA | 77.14 uA | | met |
| PCE model against transistors at tt | <= 3 points | 2.16 points | model 81.08 %, transistors 83.25 % | met |
| gate edges at tt | 20 | 20 | | met |
| gate edges, every corner | 20 | 20 | 20 | met |
| gate edges at 1.6 and 2.6 V peak | 20 | 1 of 8 runs gives no value (ff_hot, 2.6 V) | 20 in the others | pending |
| cold-start overshoot at 2.6 V peak | <= 3.3 V | 3.064 V (tt) | 2.933 to 3.064 V | met |
| PCE at 2.0 V peak, tt (stretch) | >= 85 % | 83.25 % | | stretch, missed |
| PCE at 1.6 V peak (stretch) | >= 70 % | 69.99 % (ff_hot) | 69.99 to 75.79 % | stretch |

The project adds rows of its own for the release window, the mismatch run, the nMOS pair and the single
operating state:

| row | limit | worst (where) | range | status |
|---|---|---|---|---|
| earliest release after the switch-current zero | >= 0.5 ns | -1.51 ns (ff_hot) | -1.51 to 5.44 ns | pending |
| latest release after the switch-current zero | <= 3 ns | 5.44 ns (ss_cold) | -1.51 to 5.44 ns | pending |
| earliest release, 20 seeds | >= 0.5 ns | 1.93 ns | 1.93 to 2.43 ns | met |
| latest release, 20 seeds | <= 3 ns | 2.68 ns | 2.09 to 2.68 ns | met |
| gate edges, 20 seeds | 20 | 20 | 20 | met |
| nMOS pair resistance (model bench, tt) | <= 15 ohm | 9.05 ohm | | met |
| start-up margin at 1.6 V peak | >= 0 uA | +1195 uA (ss_hot) | +1195 to +1478 uA | met |
| cold start's ending VOUT over the precharged run's | 0.97 to 1.03 | 1.000 | 1.000 | met |
| cold start's ending VOUT / Vpeak | >= 0.85 | 0.837 (ss_hot) | 0.837 to 0.852 | pending |
| cold start's ending gate edges | 20 | 20 | 20 | met |
| least VOUT over the passive pair's, EMF 1.6 to 2.2 V | >= 0.99 | 1.0020 (ff_hot) | 1.0020 to 1.0028 | met |
| mode changes in the settled windows, EMF 1.6 to 2.2 V | 0 | 0 | 0 | met |

These figures are from `make signoff` on revision 14cf60f (with the README and records of the next
commits), whose floe_bridge verdict was SIGNOFF OPEN: every failing item stands in `signoff/pending`.
With the low-supply mode the rectifier gives at least the passive pair's output at every EMF from 1.6
to 2.2 V and every corner, in one mode, and every cold start at 1.6 V peak ends where the precharged
run ends, with 20 gate edges. At 1.6 V peak it works as the passive pair at every corner, at 0.837 to
0.852 of Vpeak, because the active mode of the drawn core overshoots there (doc/low_supply_mode.rst).
What is still open is the release timing at the slow corners and at ff_hot, with the double release
at ff_hot, 2.6 V peak, and that ending state at 1.6 V peak.

The core on its own (`signoff run signoff/floe_core.toml`) passes DRC and LVS, and misses its own
release row at ss_cold by the same late release as the whole circuit (5.66 ns against 5.44 ns, see
Layout).

The sign-off tables print "on the schematic" for these rows, because the nMOS pair and the edge
capacitors in each run are schematic. The core in every such run is the extracted netlist, as the
run folders' cells.spice files show.

The PCE curve is from `make sweep` (extracted core and model, `doc/sweep.rst`), and the switching
waveform from `make plots` (extracted core, tt), both run on the core before the low-supply mode and
not run again on this one.

![PCE against amplitude](doc/pce_vs_amplitude.png)

![Switching at 2.0 V peak](doc/switching_2v0.png)

## Layout

The core is drawn by `layout/floe_core.py`, and `make layout` writes it to
`build/layout/floe_core.gds`. Every device is the kit's own, drawn by the SG13_dev PCells through
KLayout's Python module (`layout/kit_cells.py`, run with `$PYTHON_EXE`, one cell for each distinct
size), and placed and wired by gdstk. The sizes of the first blocks are read from
`design/sizes.json`, and the low-supply blocks' devices and nets straight from their netlists, so the
layout follows a resizing. You need gdstk, which `make layout` installs from PyPI if it is missing.

![floe_core layout](doc/floe_core_layout.png)

The two halves are one cell, mirrored about the vertical centre line. From the bottom of each half:

- The pMOS switch (30 fingers of 10 um) lies next to the centre line, with its gate bars at both
  ends of the fingers, joined on Metal3 at both sides. Its drain strap (VOUT) runs on Metal2 and
  Metal4, 4.8 um wide, to the centre line, where it meets the other half. Its source strap (IN) runs
  on Metal2 and Metal4, 4.8 um wide, to the comparator. The body-bias pair shares the switch's
  n-well, with its own ntap.
- The comparator inverter and driver stages 1, 2 and 4 stand in a pMOS row (VDD n-well and ntap below
  it) and an nMOS row above it. Each stage's output is a Metal3 column in the gap after it, which the
  next stage's gate straps reach. Stage 4 sits right above its switch and drops onto the switch's
  top gate bar. Its two gates come from stage 3 through two columns in a slot before it.
- The ptap above the nMOS row is tied to VSSP, and it is the only substrate tie of the core, apart
  from the taps of the divider dummies, which are VSSP too. VSSA has no tap.
- The divider's rhigh strips lie side by side above the rows: the main legs are split in two
  strips each, placed top, bottom, bottom, top about the middle, and the auxiliary leg's two
  strips stand one on each side of them. A shorted dummy stands at each end, with its own ptap.
- The speed-up and kick capacitors lie at the outer edge, with their bottom plates (tap) joined on
  Metal5, and the top plates reached on TopMetal1.
- Beside the divider lie the VAUX reservoir's half (on the VSSP riser) and the pass gate's PASS hold
  capacitor.
- Above the divider, four rows of small devices hold stage 3's NAND and NOR, the comparator's footer
  and pull-up, the handover latch, the pass gate with its well pair and PASS inverter, and the VAUX
  charging pMOS. Every terminal rises on Metal3 to a Metal4 track of its net in a channel above its
  row. The nets that come from below (the comparator output and footer, `second`, stage 4's two
  gates, the switch gate, IN and the capacitors) turn on Metal4 below the rows into a bundle of
  columns at the rows' right end. VDD, VSSA and VSSP rise on Metal5 next to the centre line from
  their buses.
- At the centre line each half's IN column meets the other half's OPP column in a Metal4 crossover,
  and the NREADY column and the VAUX tracks meet their mirror images.
- The supply detector sits on top, above the P half: its rows left of the risers, and its 16 rhigh
  strips right of the centre line under its filter and kick capacitors.

| port | layer | place |
|---|---|---|
| INP, INN | Metal4 | the source strap of each switch, at the outer side |
| VOUT | Metal4 | the drain straps, at the centre line |
| VDD | Metal4 | the bus over the pMOS row's ntap |
| VSSP | Metal4 | the bus over the nMOS row's ptap |
| VSSA | Metal4 | the bus below the dividers |

The whole-circuit benches simulate the netlist that `signoff extract` writes from the GDS, with the
fingers of each transistor merged into one instance by `layout/merge_fingers.py` (`make extract`).
Magic gives every finger its own instance. On the core before the low-supply mode that made 214
transistors where the schematic had 26, and a rectify run then took about five times as long. The
merged netlist keeps every capacitor, and on that core at tt, 2.0 V peak it gave the same figures
within 0.01 points of PCE and 0.01 ns of release.

`signoff run signoff/floe_core.toml` checks the drawn core on its own: DRC with the kit's KLayout
deck, LVS with Magic and netgen, extraction of capacitance only, and its own row on the extracted
core. `signoff extract signoff/floe_core.toml floe_core` runs the match alone in a few seconds. A
planted fault draws the speed-up capacitor 23 um square instead of 24 um, and LVS catches it.

| figure | value |
|---|---|
| size | 161.2 um x 237.2 um |
| area | 38,229 um2 |
| release after the current zero, ss_cold, extracted | 5.66 ns (limit 3 ns, missed), against 5.44 ns for the whole circuit |

The size and area are those that `make layout` prints on revision 6ec4aa5. The release is the core's
row and the whole circuit's turn-off delay at ss_cold, as `signoff/pending` gives them from
`make signoff` on revision 14cf60f.

The row's bench, `benches/core_release.sp`, drives INP as the coil does in the rectify run at 2.0 V
peak, through 300 ohm, and holds VOUT and VDD at the rectify run's settled output with the
rectifier's load. The input rises at the input's slope where it crosses VOUT, carries the mean switch
current of the conduction, and then falls so that the switch current passes zero one conduction
length after the crossing, at the current's slope at its zero. The speed-up capacitor then leaves the
same residue of the input edge at the tap as in the whole circuit, which is what makes the release
late at ss_cold. The bench prints the time from the switch current's zero to the switch gate at
mid-rail. Its numbers were taken from the rectify runs on the extracted core before the low-supply
mode, and each corner of `signoff/floe_core.toml` passes its own:

| corner | VOUT / Vpeak | input slope | conduction | current slope at the zero |
|---|---|---|---|---|
| tt (the deck's defaults) | 0.93 | 0.35 V/ns | 26.6 ns | 0.80 mA/ns |
| ss_cold | 0.905 | 0.31 V/ns | 26.1 ns | 0.70 mA/ns |
| ff_hot | 0.917 | 0.29 V/ns | 26.8 ns | 0.80 mA/ns (tt's) |

At ff_hot the switch releases before the current zero, so the rectify run gives no slope at the zero
there and the bench takes tt's. The bench against the whole circuit on that extracted core before the
low-supply mode, at 2.0 V peak:

| corner | core bench | whole circuit (rectify) |
|---|---|---|
| tt | 1.61 ns | 1.58 ns |
| ss_cold | 4.60 ns | 4.43 ns |
| ff_hot | -0.73 ns | -2.06 ns |

The bench follows the whole circuit within 0.2 ns at tt and ss_cold. At ff_hot it reads 1.3 ns later,
because the 300 ohm source keeps the current flowing after an early release, where the coil's current
in the whole circuit is cut off, so the early side of the release is judged on the whole circuit by
the release_early row. The first bench of the core held 7 mA through the switch for about 20 ns
and had no edge within 40 ns of the release, and it read 0.11 ns at ss_cold.

| block | where | area |
|---|---|---|
| floe_core (both comparators, drivers, body-bias pairs and switches, and the low-supply blocks) | drawn | 38,229 um2 |
| floe_edgecap (four 71 um x 71 um cap_cmim) | schematic | about 20,200 um2 of MIM |
| floe_npair (two 340 um x 0.6 um nMOS) | schematic | not drawn |

## Running it

You need the tools of this machine (ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with
NumPy) and the sign-off command `signoff`, which the project uses and does not contain. Two commands
do all the set-up and work on a fresh clone:

| command | what it does |
|---|---|
| `make rectify` | runs the rectifier at the typical corner, 2.0 V peak, and prints its figures |
| `make check` | draws and extracts the core (`make extract`), runs the unit tests (installing pytest if it is missing) beside `signoff run` on `signoff/floe_core.toml`, then `signoff run` on `signoff/floe_bridge.toml` |

`make check` is also what CI runs (`.ci/run`). The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, with its best figure and reason. The first cut ends in SIGNOFF OPEN.

Other targets: `make rectify CORNER=ss_cold VDD=1.6`, `make startup`, `make trip CORNER=ff_hot`,
`make trip-corners`, `make release CORNER=tt`, `make crossings`, `make tables` (the sizing sweeps, about
90 s), `make sizes` (the derivation alone), `make plots` (the datasheet's switching and start-up plots)
`make sweep` (the model and the extracted core from 1.6 to 2.6 V peak at tt, ss 0 C and ff 70 C,
recorded in `doc/sweep.rst`, about 45 CPU minutes) and `make emf-sweep` (the rectifier and the passive
pair at EMFs from 1.5 to 3.3 V in steps of 0.1 V at the four corners, recorded in `doc/emf_sweep.rst`
and `doc/emf_sweep.png`). The EMF sweep runs `JOBS` ngspice processes at once (2 unless you set it),
and `EMF_OPTIONS` passes options to `doc/emf_sweep.py`, for example
`make emf-sweep EMF_OPTIONS="--corners tt --emfs 1.6,2.0"` for a short check.

## Testbenches

Every bench drives the rectifier from a series L-R-C coil tank with Q = 20 at 13.56 MHz (L = 1.5 uH,
R = 6.39 ohm, C = 91.8 pF), split about the EMF source, into 1 kohm in parallel with 1 nF. A corner's
vdd is the target differential amplitude Vpeak. The deck searches the EMF (`benches/search.ctl`,
secant steps from 0.87 Vpeak, each pass of 20 periods starting the output where the last one ended)
until the peak of V(INP) - V(INN) in the last five periods is within 0.3 % of the target and the mean
output of the first and last of those periods differ by at most 0.5 %, the measurement's settling
rule. A pass on target whose output still moves is run again at the same EMF. A search that has not
settled after 16 passes is an ngspice error, which voids the run, and `benches/measure_rectify.py`
fails the run if the defined Vpeak misses by more than 0.5 %. The startup benches take their EMF and
their target output from that settled pass. The load resistor (deck parameter `rload`, 1 kohm) has its
own ammeter, so every efficiency is taken from the load's own current.

| bench | what it prints |
|---|---|
| `benches/rectify.sp` | the EMF search from 1.175 to 1.241 times the target (where the settled runs at tt lie), each pass with the output precharged to 0.95 Vpeak or carried over, 20 periods, the last 5 measured: pce_pct, vout_ratio, reverse_charge_pct, turnoff_delay_ns (and per switch), release_min_ns, release_max_ns, bias_ua, gate_edges, vpeak_v |
| `benches/startup.sp` | the same EMF search, then a cold start from 0 V, run in 1 us chunks from 2 us until the output has passed 90 % of the precharged run's and two checks a chunk apart agree within 0.4 %, or for 12 us: rise_us, peak_voltage_v, and the state of its last five periods: end_ratio (VOUT over Vpeak), end_match (VOUT over the precharged run's), end_edges |
| `benches/startup_margin.sp` | the EMF of the search, then VOUT held by a source on a staircase from 0 V to the settled output and back, 10 periods a level, the last five measured (`benches/measure_margin.py`): margin_ua, the least output current (switch current less the VDD current) over the load's current below 0.95 of the settled output, with its level and the latest release at the levels from 0.6 V |
| `benches/emf_pair.sp` | the rectifier and the passive pair (`benches/passive_pair.sp`) side by side, each on its own tank and load, from a cold start at fixed EMFs of 1.6, 1.8, 2.0 and 2.2 V, one run for each EMF in sign-off (the rows' `at`) and all four in one run by hand (`benches/measure_emf.py`): for each EMF and circuit vout_v, vpeak_v, pce_pct, gate_p_edges, gate_n_edges, mode_changes and active (the mode the window ends in); vout_ratio_min, the least VOUT of the rectifier over the passive pair's, and mode_changes, the rectifier's changes summed over the EMFs |
| `benches/trip.sp` | DC trip points of the comparator over VDD 1.35 to 2.4 V (see `doc/trip_point.rst`) |
| `benches/ready.sp` | the supply detector on a 1 ms ramp up and down, with ripple and in a fast start (`make ready`): rising_v, falling_v, hysteresis_mv, supply currents, ripple_toggles, start_edges |
| `benches/enable.sp` | the handover latch with NREADY stepped while IN is high (`make enable`): rise_wait_ns and fall_wait_ns, the time from IN falling to EN moving |
| `benches/passive_mode.sp` | the rectifier's passive mode beside the passive pair from a cold start at EMFs 1.6 to 2.2 V (`make passive-mode`): VOUT of both, their ratio, the gate's lag, VAUX and the pass pMOS's forward bias |
| `benches/passgate_leakage.sp` | the pass gate's leakage in the active mode |
| `benches/driver_disable.sp` | the comparator's VDD current and the driver's output current with EN low |
| `benches/release.sp` | the comparator's release after an input edge and a ramp, and the tap's residue of the edge |
| `benches/release_vtn.sp` | the same for `netlist/floe_comparator_vtn.sp` and `netlist/floe_driver_short.sp`, a comparator with its trip held near Vtn and a driver at minimum length, which are not in the core yet (`make release-vtn`, `signoff/pending`) |
| `model/model_bench.py` | a command bench: the block benches below on the corner's cells at VDD 1.8 to 2.6 V (0.93 of it held on VOUT, above the supply-ready level; each starts with both handover latches active by `.ic`), the model at the corner's amplitude, and one rectify run on the same cells: model_pce_pct, transistor_pce_pct, pce_error_pts, the model's losses and the block figures at the supply nearest VOUT (pair_ohm, switch_ohm, release_ns and more) |
| `benches/model_switch.sp` | on-resistance of each switch (slope between two current plateaus, gate driven by its own driver) and of each pair device |
| `benches/model_release.sp` | release after the switch current's zero and turn-on after the input crosses VOUT, with the pair and edge capacitors on the input |
| `benches/model_bias.sp` | VSSA current of one comparator against its input, a slow sweep down from 1.2 VDD |
| `benches/model_gate.sp` | VSSP charge of one half switching once each way at 13.56 MHz |
| `benches/model_input.sp` | capacitance of each input |

The definitions of the rectify figures are those of the specification. Vpeak is the mean of the
largest abs(Vd) per half period, and PCE is mean(VOUT x Iload) over mean(Vd x Icoil), where a value
outside 0 to 100 % is an error. The turn-off delay
and the forward and reverse charge come from the switch current, that is the current of the core's
VOUT pin, read by a 0 V source between that pin and the load. The P switch is the one that can
conduct while Vd is positive, the N switch while it is negative. Each release (the gate rising
through mid-rail) is timed from the zero that ends its own conduction lobe, found after the middle of
the lobe's forward charge, so that an edge spike is never taken for the zero. An early release cuts
the current off, so it reads only slightly negative, and the release_early row catches it. Reverse
charge is the negative switch current from that zero until the gate passes 90 % of VOUT. Forward
charge is the net switch charge plus the reverse charge, so the feedthrough of each gate edge
cancels. Current that flows back at a turn-on lowers the forward charge rather than counting as
reverse charge. rise_us is the time the output spends below 90 % of the precharged run's settled
output during the cold start, which runs the whole 12 us unless the output passes 90 % and holds still, so an output that never gets there reads 12 us. The measurement
refuses a window in which the output moves by more than 0.5 %, and a half period with two releases
of one switch.

The passive pair is a bench-only reference built from the rectifier's own leaf blocks: both pMOS
switches with their body-bias pairs, each gate on the opposite input, each comparator's main divider
as the same load on its input, and the same nMOS pair and edge capacitors, with no comparator or
driver. The EMF bench runs in chunks of 1 us from 2 us on, and stops when two checks a chunk apart
both find each output within 0.4 % over its last five periods and agree with each other within 0.4 %. A
run that has not settled after 10 us is an error. The measurement then applies the rectify bench's
0.5 % rule to the last five whole periods of each circuit, and refuses a reference whose gates do not
follow its inputs.

The mode comes from the switch gates, so it works on any core. A period is passive when the mean of
abs(gate - opposite input) of each gate over the period is below 0.05 of VOUT, and active otherwise,
and a change is a period whose mode differs from the one before. The comparator's own switching reads
0.12 to 0.20 of VOUT at EMFs of 1.8 to 2.2 V at the four corners. When the deck writes a `ready` column (add
`ready v(xdut.xcore.ready)` to the deck's `rectifier` list), the mode is active while ready is above
VDD/2 instead, and every crossing of VDD/2 in the window is a change.

## Model

`model/floe_model.py` integrates the coil tank with the rectifier as two delayed resistive switches.
Each switch turns on as its input crosses VOUT (after the turn-on delay, negative for a lead) and
releases a delay after its current's zero, the nMOS pair devices conduct with a resistance that
follows their gate input, each input carries its capacitance to ground, and the output node loses the
bias current (from a table of each comparator's VSSA current against its input) and the gate charge
of both halves at 13.56 MHz. Every parameter is a table against VDD (= VOUT) from the block benches at
the same corner, never from the rectify bench. The model searches the EMF for the target Vpeak as the
rectify bench does, and books each loss where its power goes, so the losses add up to the input power
less the output power. `python3 model/floe_model.py BLOCKS.json --curve` prints the PCE against
amplitude and the share of each loss for a blocks file that the model bench writes.

## Sizing

`design/characterise.py` builds gm/ID, threshold, switch, delay, trip-point, mismatch and rhigh
tables by ngspice sweeps at tt 27 C, ss 0 C, ss 70 C and ff 70 C (committed in `design/tables/`,
generated). `design/size.py` derives every size with its reason from those tables, one function per
block, and checks the comparator at the chosen sizes by Monte Carlo and release ramps. `make tables`
runs both, and `make sizes` prints the derivation from the committed tables and writes
`design/sizes.json`. `tests/test_sizes.py` checks that the netlists use those sizes. The main choices:

| block | device | size | reason |
|---|---|---|---|
| floe_pswitch | pMOS switch | 300 um / 0.5 um, 30 fingers | narrower than the 440 um loss minimum, for a steeper tap slope at the current zero (Rp = 34 ohm) |
| floe_npair | cross-coupled nMOS | 340 um / 0.6 um, 34 fingers | Rn about 10 ohm at VGS = 1.8 V |
| floe_edgecap | edge capacitors | 2 x 71 um x 71 um cap_cmim per input (15 pF) | slow the input edge to about 0.2 V/ns, within the MIM's largest allowed area |
| floe_bodybias | cross-gated pMOS | 10 um / 0.5 um | charges the switch n-well within an input transition |
| floe_driver | stages 1, 2 and 4 | pMOS 16, 32, 240 um; nMOS 2, 24, 160 um; 0.5 um | taper of four, wide last pMOS for the timed turn-off, stage 1 pMOS and stage 2 nMOS doubled and wide nMOS for a fast turn-on |
| floe_driver | stage 3 | NAND with EN: pMOS 76 um, nMOS 18 um over an 80 um enable; NOR with ENB: nMOS 14 um, pMOS 48 um under a 120 um enable | each half drives its own stage-4 gate at the rate the 128/32 um inverter gave both; the enables sit at the rails |
| floe_comparator | footer | nMOS 360 um / 0.5 um, gate EN | opens the inverter's pull-down in the low-supply mode; moves the release trip at IN by 0.45 mV at tt, 1.8 V |
| floe_comparator | inverter | pMOS 18.4 um, nMOS 4 um, 0.5 um | thresholds closest at 0.5 um; about 45 uA at the trip |
| floe_comparator | main divider | rhigh 4 um x 51.03 um and 46.16 um (34 kohm) | tap time constant about 8 ns; ratio 0.475 puts the release trip about 4 % above VDD; 4 um strips for mismatch |
| floe_comparator | auxiliary divider | rhigh 0.5 um x 98.54 um from STATE | 5.6 % of the top conductance, 100 mV of hysteresis at IN at 1.8 V, which keeps an early release single |
| floe_comparator | speed-up capacitor | cap_cmim 24 um x 24 um | the tap follows a fast input edge at 0.9 of its swing |
| floe_comparator | kick capacitor | cap_cmim 4 um x 4 um from STATE | a 47 mV step at the tap makes both edges regenerative |

Several comparator values (Wp/Wn = 4.6, the 0.475 ratio, the 34 kohm divider) were tuned in the
whole-circuit rectify runs; the script prints them as such, with the rule value beside each.

The low-supply blocks were sized on their own benches, and each netlist gives the reason beside every
device:

| block | device | size | reason |
|---|---|---|---|
| floe_ready | sense diode and mirror, threshold nMOS | pMOS 5.2 um / 2 um, nMOS 1 um / 7.5 um | rising level 1.52 to 1.69 V over the corners: above the passive and active outputs at 1.6 V peak, below the passive output at 2.0 V peak (doc/low_supply_mode.rst) |
| floe_ready | sense leg | 8 x rhigh 0.5 um x 84.6 um (2 Mohm) | 0.35 uA at the trip, 1.0 uA at VDD 1.86 V, tt |
| floe_ready | filter and kick | cap_cmim 24 um and 4 um square | ripple at the sense node about a tenth of the output's; regenerative edges |
| floe_auxrail | charging pMOS | 8 um / 0.5 um, gated by the opposite input | VAUX at the input peaks |
| floe_auxrail | reservoir | 2 x cap_cmim 18.4 um square | about 1 pF against the PASS nodes' edge charge |
| floe_enable | sampling gate, latch | 2 um devices, keeper 1.5 um / 4 um | the mode changes only while the own input is low |
| floe_passgate | pass nMOS, pass pMOS | 80 um / 0.6 um; 16 um / 1 um | the passive pair's output within 0.5 %; pMOS held to 7.7 nA of leakage in the active mode |
| floe_passgate | PASS hold | cap_cmim 26 um square | keeps the pass nMOS's drive through the falling edge |

### Bias

The bias row counts the VSSA current at tt, 2.0 V peak. Every static path of the core returns there.

| path | current at tt, 2.0 V peak |
|---|---|
| two main dividers and two auxiliary legs | about 27 uA each half, on average over the period |
| two comparator inverters, near their trip during conduction | the rest of the first cut's 75.1 uA |
| supply detector (floe_ready) | 1.03 uA at VDD 1.86 V (`make ready`) |
| handover latches, pass gates, footers | none while static; below 10 nA in `benches/enable.sp` and `benches/driver_disable.sp` |
| limit | 80 uA |

## Design notes

The coil current is far from a sine. The series tank leaves strong odd harmonics, so the current is
triangular near the input transitions, and its slope at the switch current's zero is 0.68 mA/ns at
tt, 2.0 V peak, about three times the sine's 0.24 mA/ns. IN - VOUT falls through zero at about
18 mV/ns there, so a millivolt of trip error at the tap moves the release by about 0.12 ns rather than
the 0.4 ns first budgeted.

The input edge after a release is fast (1 to 2 V/ns without the edge capacitors), and the comparator
and driver need a few nanoseconds, so without help the input overshoots VOUT by up to 0.9 V before
its switch conducts. Because Vpeak includes that overshoot, the amplitude search then settles with a
low VOUT. Three measures keep the overshoot small: a 15 pF cap_cmim on each input slows the edge, the
large speed-up capacitor makes the tap follow a fast edge at about 0.8 of its swing so the comparator
trips as IN reaches VOUT, and a strong pull-down in the driver's last stages turns the switch on
quickly. The design failures met on the way are in `doc/failures.rst`, and the design review's
findings with their cover in `doc/design_review.rst`.

## Known open faults

These are listed in `signoff/pending` and described in `doc/failures.rst`, `doc/release_attempts.rst`,
`doc/trip_point.rst`, `doc/low_supply_mode.rst` and `doc/crossings.rst`:

- **Release at the slow and fast corners.** At ss 0 C the release comes 5.4 ns after the zero and at
  ss 70 C 3.5 ns, about 1 ns later than on the core without the low-supply mode, from the wiring of stage
  3's nets to the rows above the divider and the pass gate's load on the switch gate. Before that, most
  of the lateness was the speed-up capacitor's edge residue with wcs passives. At ff 70 C the release
  comes 1.5 ns before the zero, most of it from the bcs passives, and at 2.6 V peak the P switch
  releases twice.
- **At 1.6 V peak, passive.** On the drawn core the active mode turns each switch on so late with VOUT
  near 1.4 V that its input overshoots VOUT by 0.2 to 0.4 V, so it never gives 1.6 V peak. The
  supply-ready level therefore sits above the passive and active outputs there (1.52 to 1.69 V rising),
  and at 1.6 V peak the circuit works as the passive pair at every corner: one state, a settled search,
  and 0.837 to 0.852 of Vpeak against the 0.85 of the cold-start state row.
- **Planted slips not caught.** The driver on VSSA cannot be drawn, and the self-gated body-bias pairs
  cost 3 to 6 points of PCE, which stays above the pce row's 75 %.
- **Trip drift and skew.** The release trip lies 60 to 113 mV above VDD at IN over the four corners at
  1.8 V, and sf and fs move it by +73 and -73 mV against tt. Nothing is trimmed.
- **Bias at high amplitude.** The bias current grows with VOUT, to about 164 uA at 2.6 V peak at tt (the
  specification bounds it at 2.0 V peak only).

## CPU time

The extracted core with the low-supply mode has 80 transistors after the fingers are merged, against 26
before. The amplitude search starts at the EMF where the settled runs at tt lie, so most rectify runs
settle in one or two passes of 20 periods, about a minute at tt, 2.0 V peak, and the cold start stops
once its output holds still (about 3 us of the 12 us it may run). The specification rows' runs add up
to about two hours: the start-up margin's four staircases 32 minutes, the start-up bench 28, the rectify
runs 40 and the EMF bench 20 (summed run times of `make check` on revision b8f7f58, one run a core).

Three choices keep this low:

- The transient's largest step is 100 ps. At tt, 2.0 V peak, the signoff deck of the rectify bench
  gives PCE 83.240 % against 83.246 % with 50 ps, the release 2.317 ns against 2.320 ns and reverse charge
  2.689 % against 2.698 %, in 53 s against 72 s (ngspice alone, revision 97dbee6).
- Each staircase level of the start-up margin is held 10 periods and its last five are measured. Read
  with the window ending at the 10th period, the 14-period staircases of revision 14cf60f give every
  level's margin within 18 uA at every corner, and the least margin within 1 uA.
- The EMF bench runs each EMF as a run of its own, and the rows with the longest runs come first.

`make check` runs the whole circuit's sign-off at two runs a core (`SIGNOFF_JOBS`). signoff gives each
planted fault its share of the runs, the total divided by the number of faults, so at one run a core
each of the five faults simulated its corners one or two at a time and the faults took 9.4 minutes;
at two runs a core each runs three corners at once, and they take 3.7 minutes. The figures are the same
to the last digit. `make check` on a clean clone of revision a78c252 took 22.2 minutes on 8 cores,
with two other ngspice runs on the machine: the specification rows 17.4 minutes and the faults 3.7.

## Reference

The comparator with main and auxiliary dividers and a speed-up capacitor, the dynamic body bias and
the switch sizing follow "A low-power CMOS active rectifier for implanted biomedical applications"
(Federal University of Itajubá, 2017), sections 4.3, 5.3 and 5.2 to 5.5 (a dissertation in Portuguese;
the title is given in translation).
