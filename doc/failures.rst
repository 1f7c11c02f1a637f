Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic
simulations in ngspice through ``signoff sim`` at the corner named.

Divider and comparator
----------------------

Monitor drew 1447 nA at ff_hot
  The divider drew 1255 nA of it, 43 times its tt current, because the diode stack's current rises
  exponentially with supply and temperature. The units were cut from w=520 l=0.75 to w=400 l=1.75,
  about 2.3 nA at tt and 135 nA at ff_hot, and the units' own gate capacitance now carries most of the
  tap's charge when the mux returns it from VCAL (``divider_return``, at most 0.78 mV at 25 us).

Extracted divider made every whole-monitor run three times slower
  Drawn in fingers of 4 um, the three units extracted as 318 devices, and a trip run took 163 s
  against 57 s on the schematic. The units are now 16 fingers of 25 um each (58 extracted devices).
  Wide fingers carry about half the current per micron of narrow ones in this model, so the length
  was chosen again for the current (l=1.3 um, then 1.75 um when the reference needed more of the
  budget).

P-diffusion farther than 15 um from an n-tap (LU.3)
  The first divider layout tapped each unit's well only along its source spine, and Magic flagged 228
  places in the middle of the 51 um rows. Every row now has an n-tap strip below it, which also
  carries the row's sources, and one more lies above the top row.

Tap capacitor too large once the wells were extracted
  The schematic estimated the n-wells with deep n-well junction models, which loaded mid and tap more
  than Magic's extraction does, and the tap fell 2.2 mV too far after the 1.70 to 1.55 V step at
  ss_cold. The balancing capacitors are trimmed on the extracted netlist. tt and ss_cold want sizes
  about 10 um2 apart, because the comparator's input capacitance moves with its operating point, so
  the tap capacitor sits between them (7.2 x 7.2 um, -0.22 and +0.46 mV after the step).

Divider current 41.5 nA instead of 30 nA
  The units were first sized in plain ngspice, but signoff starts the sky130 models with
  ``ngbehavior=hsa``, which gives multi-finger devices more current. The units were resized under
  signoff's own start-up file, from l=0.65 to l=0.75 um.

Tap off by 2.8 mV after the supply step, growing to 5.2 mV
  As ``good`` fell, the first-stage output swung 1.35 V, and the gate-drain capacitance of the inp
  devices kicked the high-impedance tap, which settles slowly at ss. The comparator's input
  capacitance also upset the capacitive balance of the divider. Cascodes were added to the pair, and
  the tap's balancing capacitor was re-trimmed from 6 x 6 um to 7.6 x 7.7 um with the mux and
  comparator attached. The tap now settles within 1 mV in about 1 us instead of 200 us.

Cascodes alone did not isolate the pair
  When the first-stage output rose, its cascode left saturation and the pair drain followed it from
  0.96 V to 1.37 V. Matched shunts (about 1/16 of each side's current, the same on both sides) now
  hold the drain within 83 mV.

Hysteresis of 14.2 mV with a 4:3 width ratio
  The pair's slope factor is about 1.9, and narrow devices carry more current per micron in this
  model. The switched hysteresis device was narrowed to w=2.5 um, which gives 10.4 mV at tt.

1 mV of overdrive took 33 us to resolve with a 20 nA tail
  The first-stage output must fall about 0.65 V on about 0.2 nA of difference current. A 30 nA tail
  (three bias units) resolves 1 mV in about 16 us at every corner.

``good`` stayed high at 0.95 V with the bias still running
  The first bias sense compared a replica against transistor leakage, and its output sat at 0.53 V,
  which reads as high at that supply. It now compares against a 5 nA sink mirrored from a local copy
  of the bias, and ``good`` stays low until the supply passes 1.25 to 1.42 V, depending on corner.

``good`` fell back 9 us after a rising decision at the ff, high-passives crossing
  At ff, 70 C and 1.95 V with high resistors and capacitors, ``good`` rose on the monitor-mode ramp
  of ``comparator_tran`` and fell again 9 us later with the input 10.2 mV above its trip, so the
  falling delay was not measured (extracted comparator). The same deck gave one clean edge with
  0.2 us steps or with gear integration, and of maximum steps from 4 to 20 us only the bench's 10 us
  fell back. The cause was the node between the hysteresis gate's two nMOS (aoi_n), which floated
  after each rising decision, with the hyst_en device on at the output and the stage_n device off at
  the rail. The trapezoidal rule carried the edge's current into the next long step, threw aoi_n to
  2.7 V, and the gate settled in its other state. The stage_n devices of both stacks now sit at the
  output and the static inputs at the rails, so no node of the gate floats in monitor mode. The
  crossing then gives one edge each way, a delay of 8.6 us and a resolution of 12.7 us
  (``comparator_tran`` at ff_high_passives, extracted), and two rows now count the edges of ``good``
  on the monitor ramp.

  The reordered gate switches sooner, and on the weak-source crossing at ss_cold, mismatch sample 5
  counted three edges of ``good`` at the falling trip (gear, 2 us steps). The hysteresis switch
  opened while stage was still near 0.62 V, and its charge pulled out1 down 60 mV in the middle of
  the decision, before the dummy's charge arrived. In a 1.8 ms excerpt of that deck at 10 ns steps
  both gates gave one edge, with dips of 50 mV (old order) and 60 mV (new order). The switch is now
  driven from hyst_on through one more inverter, so the dummy acts first, and the dip in the same
  excerpt is 11 mV. The eight samples then give one edge each way (``comparator_crossing_source``
  at ss_cold, extracted).

  The offset figures of ``comparator_dc`` moved with both changes although the trips did not. That
  deck reads inp less inm at the edge of ``good``, where the trapezoidal rule rings on inm by up to
  1.3 mV behind its 1 Mohm source. At ff_hot the ramp stood at -0.132 mV at the monitor-mode fall
  and at -0.126 mV at the search's fall, a shift of -0.006 mV, while the deck read 0.445 mV
  (single run, extracted). With 8 samples at tt the deck read an offset of 3.98 mV and a shift of
  0.740 mV (3 sigma), against 5.54 and -0.376 mV before both changes.

  The slow segment was run again with 50 ns steps, and the reading at the edge proved to be the
  decision's kick, not the trip. Until 0.5 us before the edge, inp less inm stayed within 1 uV of the
  ramp's own value. Within the next microsecond the monitor-mode decision at ff_hot threw inm by
  2.7 mV (trapezoidal rule) or 4.6 mV (gear), and inm settled within about 10 us. Read at the edge, the shift at ff_hot was
  0.852 mV with the trapezoidal rule, 0.373 mV with gear and 0.005 mV with gear at the deck's 5 us
  steps. Read 5 us before the edge, it was 0.014 mV at ff_hot and -0.031 mV at tt with either
  method (single runs, extracted). The slow segment now reads the inputs 5 us before each edge, as
  the trip bench does, and the 2.5 uV of ramp in that time cancels in the offset and in the shift.

  With the new reads, ``comparator_dc`` gives a shift of -0.028, -0.049 and -0.003 mV at tt, ss_cold
  and ff_hot (single runs), and with 8 samples at tt an offset of 3.90 mV and a shift of -0.299 mV
  (3 sigma), all extracted. The shift sits at its -0.3 mV limit, and sample 3 alone moves by
  -0.217 mV. Samples 1, 3 and 6 run again at 50 ns steps agree with the deck within 3 uV, so the
  figure is the circuit's and not the integration's.

Bias
----

Bias current dipped 14% when the comparator's boost turned off
  The comparator switches eight bias units in and out of its tail, and their channel charge kicked vbp,
  so the unit current fell 14% for about 2 us some 400 us after power-up and the ramp bench read the
  bias as settled only at 397 to 468 us. A 24 x 24 um MIM capacitor from vbp to VDD holds the gate
  voltage. The bias now settles 26 to 44 us after the supply passes 1.2 V on the 10 us ramp.

Start-up read 214 us on the 10 us ramp at tt
  The bias itself settles about 8 us after the supply passes 1.2 V. The block bench's window ran on
  into a later supply drop, during which vbp must slew with the supply on 10 nA, and its time step of
  tramp/50 never resolved a 1 us edge. The window now ends where the supply leaves its corner value,
  the step is a fixed 0.5 us, and the DC reference sweep reaches 2.0 V.

20 uA at ff_hot in the DC sweep
  This was a false operating point, not the start-up kick. At 1.39 V the solver parked the floating
  joints between resistor segments at hundreds of volts, where the res_xhigh_po model's body
  resistance turns negative. The resistor is now one device of l=978 um with no floating joints.

bias_ok high at 0.4 to 0.7 V
  At those supplies the loop runs starved (vbp near 0, current in the pA to nA range), so the start
  node is low and nothing clears the detector. A supply qualifier now holds bias_ok low until vbp
  rises about 0.3 V off VSS. A first qualifier with lvt pull-downs leaked more than its 1/8-unit
  pull-up below 0.7 V at ff_hot and was replaced by a regular-threshold device.

Hysteresis on bias_ok disturbed start-up
  An lvt path switched in by bias_ok gave about 0.1 V of hysteresis, but it pulled charge off vbp when
  it switched, which gave a +24% current spike and a 74.5 us settle on the 1 ms ramp at ss_cold. It
  was removed, so bias_ok has no hysteresis and rises at 1.04 to 1.29 V, depending on corner.

Reference
---------

Native over thick-oxide reference pair moved by -77 and +46 mV across corners
  The first pair (nfet_03v3_nvt over nfet_g5v0d10v5) shifted with two independent device types. A
  native nMOS over a pMOS diode stack, whose corner shifts cancel, moves by about +-10 mV.

Zero TC at the wrong level
  Most device pairs reach zero TC at 0.36 to 0.40 V or at 0.66 to 0.75 V. A two-device stack of
  short pfet_01v8 (l=0.47 um) under natives of w=2.8 l=1.9 um puts zero TC at 0.540 V at mid code.

Step band against range
  A complementary UT ln(width) trim changes its step by about 1.41 times between 0 C and 70 C in this
  kit. Reaching +-31 mV at 0 C then forces steps of about 2.8 mV at 70 C, above the 2.5 mV of the
  block budget. The cell is sized for +-31 mV at 27 C, and the step row misses at 70 C (3.01 mV at tt,
  3.14 mV at ff_hot) while the range row misses at ss_cold (26.7 and 25.4 mV). The two budget rows
  cannot both hold with this trim.

Reference settling at ss_cold, 55 us against 20 us
  The native current at zero VGS falls about ten times at ss and 0 C, to about 0.8 nA, against about
  0.6 pF on the output, of which the comparator's bias-sense replica is about 205 fF. Moving the trim
  switches into the source path removed charge kicks but not the slow settling. Shorter natives (l
  about 1 um) reached about 40 us at 16 to 19 nA at tt but broke the 1 mV line row through DIBL, so
  the cell was kept at first. With the search capturing 30 us after each change, the search kept a
  wrong bit at ss_cold (code 24 while the settled reference at 24 lay above VCAL), its verify step
  failed, and it repeated without end.

  Three further attempts were recorded. Shrinking the replica from w=12 to w=1 um alone took the
  block bench only from 55.4 to 52.1 us, because the reference's own 302 fF over about 21.5 nS
  dominates. Natives of w=1.35 l=1.2 um made the whole monitor calibrate at ss_cold, but the line
  change at ff_hot rose to 1.10 mV. Natives of w=1.8 l=1.3 um with the small replica cut the cell's
  capacitance to 190 fF and give 0.72 mV of line change, and the whole monitor now calibrates at every
  corner. The block row is still missed (51.8 us against 20 us at ss_cold, with its 50 fF estimated wire
  load), because it asks for a 0.5 mV settle after the largest step, which needs about three times the
  current. The shorter natives also pull the reference down at ss_cold, so the margin above the top
  of the ss_cold trim range fell from 13.9 to 10.6 mV.

Reference still settling at the 120 kHz capture at ss_cold
  The output time constant C nUT / I was about 16 us at ss_cold (0.79 nA against about 480 fF with
  the comparator and mux), so an 8-code step in the search still lagged by more than two codes at
  the capture 25 us later, and 3 of 8 mismatch samples repeated their search at 120 kHz. The natives'
  drains now sit on a node that a native cascode holds about 0.3 V above vref, its gate one pMOS
  source-gate voltage higher, so the natives could be shortened to l=1.1 um without losing the line
  row (0.16 mV at ff_hot). vref_settle fell from 69.1 to 46.3 us and the error at the capture after
  an 8-code step to 2.1 mV (vref_dc and vref_settle, tt, ss_cold and ff_hot, schematic). The cell's
  current rose to 12.6 nA at tt and 194 nA at ff_hot. The half step's ratio under mismatch spread
  further, to -0.33 to 1.71 (3 sigma of 8 samples, was 0.18 to 0.78), because the shorter natives
  match worse and the half step is small against their spread.

Half step under mismatch set by the trim's error at mid code
  The half-step row divides the half step's drop by the local step at mid code. Over 8 samples at tt
  (vref_dc, schematic) the drop itself spread only 0.98 to 1.13 mV, while the local step spread 1.05 to
  2.67 mV about its nominal 2.07 mV, so the ratio ran from 0.39 to 0.96. The local step includes the
  swap of 15 unit groups for 16 at the major carry, whose error grows with the root of 31 unit
  mismatches. A larger half unit cannot narrow the ratio. Bringing its 3 sigma inside 0.4 to 0.6 needs
  about a quarter of the present unit mismatch, or 16 times the unit area, and the reference's
  capacitance and settling, already missed, grow with it. Not fixed; the row is open.

Half step under mismatch, three attempts at the major carry
  Each attempt was run with vref_dc at tt and 8 samples, vref_dc at ss_cold and ff_hot without
  mismatch, and vref_settle at ss_cold (schematic). The committed cell gave a ratio of -0.04 to 1.20
  (3 sigma), a capture error of 1.62 mV and 194.2 nA at ff_hot in the same runs.

  - Switched bottom units as two strings of eight, four times the area: 0.12 to 0.91. The local
    step's spread fell only from 0.58 to 0.49 mV (sd), which points to the top natives as the larger
    part of the error.
    The extra strings slowed the settling, and vref_capture was missed at 4.09 mV against 2 mV.
  - trim4 to trim1 decoded in the cell into a thermometer of 15 segments of two units, trim0 left
    binary: 0.41 to 0.63. Code 15 to 17 now swaps one segment, and the local step's spread fell to
    0.087 mV. The half-step unit's own spread (0.041 mV) then sets most of the ratio's spread.
    Nothing else broke. With the 108-transistor decoder the current at ff_hot rose by 0.6 nA, and
    the capture error rose to 1.91 mV.
  - The segments with a half-step unit of four strings of sixteen at l=0.372 um: 0.45 to 0.54, and
    every vref_dc row met at the three corners. The capture error after the 16 to 24 step rose to
    2.15 mV against 2 mV, about 0.28 mV from the segments and 0.25 mV from the larger unit, and
    vref_settle went to 52.8 us.

  Meeting the row this way needs the reference to settle about 0.15 mV closer at the capture after
  the 16 to 24 step at ss_cold, which the cell cannot do within its current (see below). The cell
  stays as it was.

Reference settling rows out of reach
  The output time constant is the native's current at ss_cold against the output's capacitance, and
  the cell's current at ff_hot already stands at 194.2 nA of its 200 nA (vref_dc, schematic). The
  same cell draws 1.08 nA at ss_cold, so the three times the current that a 0.5 mV settle after the
  largest step needs would take ff_hot far above its row. The 0.1 mV one-code settle needs more.

Single bottom devices spoil the temperature behaviour
  Single pfet_01v8 bottom units (w=0.42, l from 0.5 to 2.0 um) make the reference drift up by 4 to
  11 mV at 70 C, and move the zero-TC level to 0.49 to 0.53 V. The two-device stacks were kept.

Power-on clear
--------------

por_n high at 0.3 to 0.4 V on a slow ramp
  Regular-threshold pull-ups cannot hold the internal nodes at such a low supply, and the follower
  native's zero-VGS reverse current charged the memory node. The nodes that must be high at low supply
  have long lvt pull-ups, the clear device is lvt, and the follower is longer.

2.85 nA at ff_hot
  lvt pMOS of l=1 um leaked 1.26 nA each when off. They are now regular-threshold devices, or lvt of
  l=10 to 20 um, and the cell draws 1.63 nA at ff_hot.

A dip to 0.8 V cleared the cell at ss_cold
  The delay node's preset capacitor went to VDD, so the 1 us rising edge lifted the node to 0.7 V and
  tripped the output. The capacitor now goes to VSS, with an lvt pull-up for power-up, and the node
  peaks under 0.1 V even with 0.1 us edges.

Falling level at 0.35 V
  A hysteresis leg of l=0.25 um was far stronger than its W/L suggests, because the pfet threshold
  falls at short lengths. The leg is now l=5 um.

Dips to 0.5 to 0.75 V kept por_n high, and the kit-cell flops flipped on the return
  The detector ran from VDD behind 32 fF and took hundreds of microseconds at ss_cold, so a dip held
  100 us never reached it. The memory node followed VDD down but its charge chain refilled it within
  the return edge, so the read stage never saw it low, and after a slow return por_n was released
  with VDD still in the flops' upset zone (about 0.7 to 0.9 V). The detector now runs from the memory
  node, which follows VDD down through a wide native diode and comes back only at a mirrored current
  of 1.8 to 4.5 times the detector's own. The detector therefore keeps the bottom of the dip in front
  of it for as long as its nanoamp sink needs. An hvt pMOS against the native sink tracks within
  25 mV over the corners, and a 290 fF release node charges through four hvt devices in series, whose
  current grows steeply with VDD.

  ``signoff sim signoff/irotrip.toml por_zone`` on the schematic, one 100 us dip with edges of 1, 20
  and 200 us:

  - Every dip to 0.72 V or lower gives one low pulse at tt, ss_cold and ff_hot and the four crossings.
    After 200 us edges por_n is released at 1.07 to 1.33 V, after faster edges at full supply.
  - Dips to 0.85 and 0.9 V keep por_n high. At ss_cold a dip to 0.75 V with 1 or 20 us edges is kept,
    because memory stays 15 to 20 mV above the bottom.
  - At ss_cold the detector decides only after a fast return, and the low pulse at full supply is
    0.3 to 2 us long.

  The levels are 0.81 to 0.82 V falling and 0.85 to 0.86 V rising, the cell draws 1.96 nA at ff_hot,
  and por_n rises at most 3 us after a 10 us power-up reaches the corner supply.

Power-on clear decided 36 to 67 us after the return at ss_cold
  With that cell, brownout_cells at ss_cold (routed kit-cell logic, divider and comparator extracted)
  gave a mix for dips to 0.50, 0.55 and 0.65 V: RST_N rose about 65 us after the supply was back and
  fell again 2 us later, when por_n cleared the part. The detector's sink carries about 0.03 nA at
  ss_cold, so sense was still above its threshold when the supply returned, and the slow refill of
  memory let the detector finish its decision long after the return. With refill devices of l=0.5 um
  instead of 4 um the decision still came 2.5 to 14 us after a 20 us return edge (por_zone at
  ss_cold, schematic), and brownout_cells at ss_cold still mixed the 0.50 V dip: RST_N was released
  9 us after the return, 4 us before por_n fell. The refill devices are now also four times wider
  (w=1.68 l=0.5 um). At ss_cold a dip with 20 us edges is then decided before the return edge ends,
  a dip with 1 us edges at most 3 us after it, and dips to 0.72 V with 20 us edges and above are kept,
  as the kit flops keep their state there. tt and ff_hot clear every dip to 0.8 V before the supply
  is back (por_zone, schematic). All 18 runs of brownout_cells then left no mix (three corners, six
  dips, routed kit-cell logic, divider and comparator extracted). One run of por_zone, at ss_cold
  with a dip to 0.50 V and 1 us edges, gave two low pulses of por_n instead of one, as memory fell
  again to 0.65 V 6 us after the first release. Both pulses clear the part, and the cause was not
  found.
  A detector fast enough to decide within the dip at ss_cold would need about ten times its sink
  current, which the 3 nA budget at ff_hot does not allow.

Reset released on a return from 0 V at ss_cold after calibration
  A calibrated part whose supply fell from 1.70 V to 0 V in 10 us, rested 50 us and came back in
  10 us released RST_N on the way up: the ramp bench, extended by that return, read a highest
  RST_N/VDD of 0.181 from 0.9 V up at ss_cold (routed kit-cell logic, divider and comparator
  extracted), against 0.1. No bench had brought a calibrated part back from 0 V before.

  The cause is in the power-on clear. After the fast fall its nodes keep the levels of a released
  cell: delay_n low, delay at 0.15 V, and por_n at 0.37 V, a junction drop above the supply, after
  50 us at 0 V. On the return memory is still at 0.07 V when the supply reaches 0.91 V, too low to
  run the detector, and xready_p (pfet_01v8, w=0.42 l=1 um) barely conducts with 0.75 V of gate drive
  at ss and 0 C. delay_n reached only 0.37 V and por_n sat at 0.44 V, which the kit buffer passed to
  the logic as high (the cell alone on the same return, schematic). The kit flops kept CAL_DONE high
  through the 50 us at 0 V and the comparator's good followed the supply up, so RST_N followed it too
  until CAL_DONE fell, above 0.9 V. On the cell alone (por_return) the buffered por_n fell below 0.1
  of VDD only at 0.999 V on a 10 us return at ss_cold and at 0.83 V at tt, and at 1.135 and 0.95 V on
  a 1 us return.

  A 40 fF capacitor from VDD to delay_n now lifts delay_n with a fast return whenever delay was left
  low, so por_n is pulled low from about 0.6 V up and the kick refills memory, and a native follower
  on por_n, like the one on delay, takes por_n down with the supply. On a 10 us return the buffered
  por_n is below 0.1 of VDD from 0.684 V up at ss_cold, 0.536 V at tt and 0.502 V at ff_hot, and from
  about 0.5 V up on a 1 ms return, with por_n released at the end of every run (por_return, new rows
  por_return_clear and por_return_release). The ramp bench at ss_cold then read 3.1e-5 on both ramps.
  Every other row of the cell holds at its corners (signoff sim of por_levels, por_dips, por_ramp and
  por_zone at tt, ss_cold and ff_hot, schematic), and por_levels at the four corner crossings gave the
  same levels as before (0.804 to 0.819 V falling, 0.853 to 0.862 V rising, at most 1.96 nA).
  brownout_cells at ss_cold now clears the dips to 0.50 and 0.55 V through por_n, where the held-state
  check had cleared the 0.50 V dip before.

  A 1 us return, faster than the specification's ramps, is not held at ss_cold. The buffered por_n
  falls below 0.1 of VDD at 0.795 V there, 62 ns before the supply reaches 0.9 V (0.653 V at tt,
  0.502 V at ff_hot). One run of the ramp bench at ss_cold with 1 us ramps read 0.35: RST_N kept the
  0.32 V it was left at after the fall until CAL_DONE was cleared at 0.96 V. The case stands open in
  the pending list.

  The ramp bench now runs the routed kit-cell logic, with the shared clock's corners on a longer PWL
  that the deck cuts after the search. Its DC reference of the bias current, from a second session of
  the same deck, holds the logic's outputs low as in reset, because the kit cells made the sweep take
  many minutes. With the device bypass of the kit-cell transient the sweep settled on false points of
  0.8 mA at 63 to 75 of its 281 supplies, which read as bias settling in 281 to 291 us on the 1 ms
  ramp. The sweep now turns bypass off, and the four sweeps at tt and ss_cold had no false point.

Logic and reset stage
---------------------

Idle bench at ff_hot never calibrated after the held-state check went in
  The whole sign-off with --release (2026-12-23, divider and comparator extracted, routed kit-cell
  logic) gave idle_calibrated 0 and 576.8 nA at ff_hot. The idle bench drives CLK through 1 kOhm with
  20 ns edges. A run that saved the sequencer showed bit 3 dropped at the bit-2 decision and the
  state held in SEARCH from 270 us on, which the RTL cannot do, so flops took wrong data. With a
  kit buffer in front of CLK, as in brownout_cells and logic_cells, the part calibrated and drew
  410.7 nA.

  The cause is the time-step fault of F3, not the circuit. The shared clock had its 1 ns corners only
  over 40 to 70% of each rising edge and 50 to 80% of each falling one, and outside that window
  ngspice could still cross a switching buffer and the flops behind it in one long step. A shorter
  maximum step does not stop that, which is why 0.1 us gave the same result.

  scripts/clock_pwl.py now puts a corner every 1 ns along the whole of each edge, for every bench
  that includes benches/clock.spice. ``signoff sim signoff/irotrip.toml idle`` on 2026-12-23, one run
  at ff_hot and one at tt (divider and comparator extracted, routed kit-cell logic), calibrated at
  both and drew 410.7 and 83.8 nA. Each run took about 7.5 minutes against about 4 before.

Kit-cell flops flipped on the return from a dip, with por_n high
  After calibration, with VCAL removed and the clock stopped, a dip to 0.55 V with 20 us edges held
  100 us left CAL_DONE low and code 2 where the search had kept 14, and a dip to 0.50 V kept
  everything (brownout_cells at tt, one dip a run, the routed logic at transistor level, divider and
  comparator extracted). A run that saved the flops' outputs showed kept1, kept2 and the done flop
  falling and trial1 rising while VDD came back from 0.67 to 0.91 V, with CLK, EN and por_n steady.
  The kit flops keep their state at the bottom of such a dip but not through a fast return from it,
  and which flops flip changes from one depth to the next.

  The held code and the done flag are now stored twice, the second copy inverted, and CAL_DONE is
  reported only while each pair holds opposite values, so a flip reads as an uncalibrated part with
  RST_N low. Once CAL_DONE is high the search's own flops no longer reach the reference, the mux or
  the hysteresis, and the TRIM pins follow CAL_DONE through kit AND gates in the top level. The
  power-on clear was also rebuilt to clear every dip to 0.72 V or lower (see Power-on clear). The
  logic testbench flips each of the 12 held flops in turn and the search's flops after calibration.
  A flip of a bit and of its inverted copy together would still pass the check unseen.

Done flag lost in dips to 0.65 to 0.85 V at ss_cold, through device bypass
  In the first CI run after the clock's corners went along the whole edge, brownout_cells at ss_cold
  cleared the dips to 0.65, 0.75 and 0.85 V (20 us edges) through the held-state check, with por_n
  high, where the release run had kept the 0.75 and 0.85 V dips and cleared the 0.65 V one through
  por_n. A rerun of the 0.85 V dip with saved waveforms showed the done flag flip 17 us into the fall,
  at a supply of 0.96 V, with the clock stopped and por_n high, while the comparator's good toggled;
  the same run with the power-on clear as it was before the return fix flipped the done flag at the
  bottom of the dip. The same dip with device bypass off kept the code, CAL_DONE and RST_N. No dip
  had left a mix, but the outcomes at ss_cold were those of the simulator, so brownout_cells and the
  ramp bench, whose supplies go through the flops' low range, now run without device bypass. The
  idle and logic_cells benches, which stay at the corner supply once calibrated, keep it.

Kit-cell search kept a wrong bit at ss_cold
  ngspice lost breakpoints of the periodic pulse clock to round-off (a 5 us delay lost the edges at
  155, 175 and 195 us) and then crossed a 1 ns edge in one step of 38 to 57 ns, in which some flops
  took new data. The logic_cells and idle benches now write every clock edge into a PWL source. With
  20 ns PWL edges the kit cells still fail, because ngspice steps 8 ns across the buffer's
  sub-nanosecond output edge and flops change state on the falling clock edge. That is F3 of the
  design review and stays open.

Yosys missed the reset loop
  ``check -assert`` after ``synth`` passed the old RTL, whose cal_done gated its own reset, because the
  loop through the reset pin is gone once the flops are split into fine cells. The check now runs after
  ``proc``, and a second check fails the build if any flop output reaches an asynchronous reset or set
  pin. Each check alone fails the old RTL.

Icarus "missing VCAL" case read code 1
  trim is continuous logic from the trial register, and the check ran in the same time step as the
  cal_mode edge, before trim had updated. The check waits 1 ns.

Trim code bit-reversed under d_cosim
  d_cosim maps a multi-bit port MSB first, so ``trim[4]`` is the first element of the output vector.
  The wrapper now lists ``trim4`` first.

Reset stage leaked 50 nA at ff_hot
  The output inverter's pfet_01v8 of l=0.15 um leaked far above the 3 nA budget. A pfet_01v8_hvt
  brings the stage to 0.033 nA, with a rise time of at most 10 ns into 1 pF.

Kit-cell search went wrong at transistor level
  With clock edges of 5 to 20 ns at the bench's source, some flops of the synthesised logic took new
  data in some runs, and the search went wrong. Tighter trtol or reltol and gear integration did not
  help. With 1 ns edges the search runs correctly at every corner. The cause is not found yet, so the
  idle bench uses 1 ns clock edges.

False unknowns in the Icarus testbench
  Icarus's ``$isunknown`` returned 1 on a concatenation whose bits were all known. The testbench
  finds unknowns by reduction XOR.

Synthesis made the state one-hot
  Yosys re-encoded the state into 7 flops, one of them a set flop. Synthesis runs with ``-nofsm``,
  which keeps the 3-bit state and 28 dfrtp_1 flops.

Whole monitor
-------------

Trip bench signature lost to a start-up glitch
  A faster signature sweep (1 V/ms from 1.40 V) found no comparator flip, because ``good`` is high
  from 18 us to 240 us after the supply reaches 1.40 V and the flip fell inside that window. The
  sweep now starts at 0.6 ms. At 1 V/ms the two decks' signatures also differed by up to 0.065 mV
  through their different time steps, so the sweep runs at 0.25 V/ms over 1.38 to 1.60 V, which holds
  the code-0 flip at every corner (0.004 to 0.015 mV).

Search repeated without end at ss_cold
  With the reference rebuilt for its drift rows, the whole monitor at ss_cold and 100 kHz kept code 24
  where 22 was right, failed its verify read at 23 and searched again forever. 30 us after the 16 to
  24 step the reference, whose time constant at ss_cold is about 16 us, still lagged by more than two
  codes. A pre-settle of two cycles at code 16 after the supply check gives the largest step five
  cycles, and the nominal sample then calibrates at 80, 100 and 120 kHz in 39 cycles, but 3 of 8
  mismatch samples at 120 kHz still repeated on the 8-code step. The divider was cut to 135 nA at
  ff_hot so that the reference could take more current.

Held code unknown in d_cosim when the clock starts late
  In the trip bench the clock starts 2 ms after power-up. d_cosim hands Icarus por_n low from time zero
  without an edge, and no clock edge came while it was low, so the held code and CAL_DONE stayed
  unknown. trim, which ORs the held code in, then read as code 0 in the verify step, and the search
  repeated at ss. The kit's flops are cleared by the level of their reset, so the d_cosim wrapper now
  gives Icarus por_n high for the first nanosecond and lets it fall.

Signature sweep missed the flip at ss and 27 C
  The rebuilt reference puts code 0 lower, and at ss and 27 C the comparator already reported high at
  1.38 V, the start of the sweep. The sweep now runs from 1.25 to 1.60 V. At 0.25 V/ms the two decks'
  signatures then differed by 0.18 mV at ss_cold through a 2 us difference in the flip time, so the
  sweep runs at 0.125 V/ms (0.012 to 0.041 mV at the three corners).

Trip signatures differed by up to 0.52 mV with mismatch
  With the regenerative comparator the decision kicks both inputs, and the two decks' time steps caught
  the kick differently, so every mismatch sample failed the same-sample check (the reference, read
  away from the flip, agreed to the microvolt). The inputs are now read 5 us before the flip (0.006 to
  0.014 mV).

Comparator five times slower on its extraction
  The general placer ran every net through a bus across its row and a lane along the cell's edge, and
  out1, the first stage's high-impedance output, carried 54 fF of wiring against the schematic's 2 fF
  estimate (tail 149 fF, dio 104 fF). One step of 0.45 mV then took 45 to 57 us to resolve instead of
  9 to 11 us, and a search at ss and 27 C with one mismatch sample repeated forever on a verify read.
  The comparator is now drawn in channels: neighbouring rows face each other across met2 buses that
  span only their own pins, a net that reaches two channels gets one met3 lane where it lengthens
  the buses least, and no lane runs over the input pair or beside out1. Extracted, out1 carries
  4.7 fF, tail 102 fF, dio 38 fF and inm 3.2 fF, and one 0.45 mV step resolves in 12.3, 14.7 and
  9.8 us at tt, ss_cold and ff_hot (comparator_tran, extracted).

Long stage_n bus in the second comparator drawing
  The lane of stage_n was placed at the median of its pins, out among the logic rows, and its bus ran
  57 um beside drain_m and tail (2.2 and 2.0 fF of coupling), so the falling decision took 16.9 us at
  ss_cold. Lanes now go where they lengthen the buses least, and the logic rows sit under the
  devices they drive.

Contacts down the whole strip coupled drains to gates
  Metal down the full length of each source and drain strip put 1.5 fF between inm and drain_m, and
  strip contacts stacked at the 0.34 um licon pitch broke the 0.19 um mcon spacing. Each strip now has
  one contact at its end.

Hysteresis balance lost when the switch and its dummy shared a diffusion
  Merging them, with the taps 0.2 um closer, cut out1 to 4.1 fF but gave three good edges on the
  falling crossing at tt and an offset shift of 0.57 mV between the two tail currents. The charge of
  the hysteresis switch onto out1 is balanced by its dummy only when both are drawn alike, so the
  separate islands were restored.

Reset released below the trip after a fast power-up at ss_cold
  With the supply ramped to 1.58 or 1.63 V in 10 us and parked there, the whole monitor at ss_cold
  raised CAL_DONE and released RST_N at 450 us (parked bench, whole sign-off run, divider and
  comparator extracted). At the mux's return the comparator saw the tap at 577 mV instead of 527 mV.
  The tap was already 604 mV at the end of the ramp, and the divider, which draws well under 1 nA at
  ss and 0 C, does not pull it down within the search. With the mux's input taken off the tap, the
  divider alone still ended the ramp 32 mV high. A preset cell now holds the midpoint and the tap at
  thirds of VDD with a switched poly string until the search takes the comparator. The parked bench at
  ss_cold then holds RST_N low at both supplies (single runs, divider extracted).

Search repeated for good on a new mismatch sample at 120 kHz
  Adding the preset's devices redrew the mismatch samples. At ss_cold and 120 kHz sample 3 kept bit 3
  of code 24, whose reference settles 4.6 mV above VCAL, because the reference crossed VCAL 12 us into
  the 8-code step and the comparator had not turned at the capture 25 us after it. The verify at code
  23 then failed, and the repeated search did the same. The step to bit 3 now waits one cycle more,
  which takes the search to 40 cycles, and the 8 samples calibrate at ss_cold at both clock periods
  (monitor bench at ss_cold, single run, divider and comparator extracted).

Search repeated at ss_cold and 120 kHz through the integration error of the reference
  With the power-on clear's return fix, the CI run's monitor bench at ss_cold, 120 kHz, mismatch
  sample 5 never raised CAL_DONE. Its bit-2 decision at code 20 came with 2.2 to 2.9 mV on the
  comparator, which turned about 5 us after the capture 25 us after the code change, and the verify
  then failed. The same sample with the old power-on clear, or with either of its two new devices
  alone, calibrated to code 22. With both devices the reference stood 0.33 mV lower 10 us after the
  code change, while 10 us before it the two runs agreed within 12 uV, so the draws were the same
  and the difference was the integration. At reltol=1e-4 both netlists calibrate sample 5 to code
  22 and agree within 25 uV at that point (runs of the CI's deck to 1 ms, maximum step 2 us). With
  the whole monitor bench at reltol=1e-4, though, ff_hot at 80 kHz gave three RST_N edges at the slow
  falling trip, a runt of about 20 ns as the comparator turned, which neither the default reltol with
  a 5 us maximum step nor reltol=1e-5 shows. The monitor bench now runs at reltol=1e-5, where every
  one of its rows is met at every corner, clock period and sample (signoff sim of the monitor bench,
  2026-12-23, 38 minutes of CPU against about 17 before). The bit-2 decision of sample 5 itself
  stays close, which is the reference's slow settling at ss_cold (vref_settle, out of reach).

Trip bench signature off by 0.08 mV between its two decks
  With the preset holding the tap during the signature sweep, the two decks' comparator flips came
  1.9 us apart with 2 us maximum steps, 0.08 mV of the sweep against the bench's 0.1 mV limit (trip
  bench at tt, single run, divider and comparator extracted). Both decks now take 0.5 us steps up to
  the signature, and the flips agree within 20 ns.

Three reset edges at the falling trip in one trip sample
  The trip bench at ss_cold, 0 C, sample 5 of the new draws counted three RST_N edges at the falling
  trip. The reset output alternated by 12 mV from one 0.7 us step to the next, and one step read
  1.6 V, which is trapezoidal ringing on the slow decision and not a second decision (divider and
  comparator extracted). The long segment of the hold deck now integrates with gear, and the same
  sample gives one edge. The other long benches still integrate with the trapezoidal rule, and their
  edge rows were met in the whole run that followed.

Kit-cell search kept code 20 at ss_cold
  The logic_cells bench at ss_cold kept code 20 for scripted decisions of code 19 and never raised
  CAL_DONE, like the earlier time-step failures of the kit cells. A maximum time step of 0.1 us gives
  code 19 in 39 cycles in one run at ss_cold, so the bench now sets it.

Idle bench took 6.6 minutes at ff_hot
  137 s of it is the expansion of the kit-cell netlist, and each clock cycle of the kit cells at
  transistor level costs about 6 s. The clock now stops after 48 cycles, 40 us after CAL_DONE, and the
  current is averaged over 0.8 to 1.0 ms.

Signature of the trip bench lost to d_cosim
  The trip bench first took its 27 C signature from a DC sweep and then ran the search in a transient
  of the same deck. Icarus runs a compiled design once a session, so the transient ran with every
  logic output stuck low. The signature is now taken in the first milliseconds of the one transient,
  with the logic in reset, and the hold deck repeats that segment at 27 C before its own transient.
  The ramp bench takes its DC reference in a second session of the same deck for the same reason.

Bias settling read 383 us on the ramp bench
  The probe that copies the bias unit current also carries the displacement current of its gate
  capacitance at every logic edge, nanosecond spikes of several nA. The measurement now takes a 2 us
  running mean of the probe current, and the bias settles in about 9 us.

Trip bench signature steps set by the d_cosim bridges, not by the step size
  The two decks' flips came apart because their time steps did. The d_cosim deck's XSPICE devices
  lower trtol to 1, and the events of its input bridges (por_n at power-up, good at the flip) cut its
  steps, while the held deck had neither. With trtol set to 1 in the held deck alone, flips agreed at
  tt with 10 us steps, but in the whole CI run that followed four of the 48 trip runs (ff_hot sample
  3 and ss_cold sample 7, at both temperatures) stopped on signatures 0.11 and 0.15 mV apart, 3 to
  4 us of flip time. The held signature deck now carries a copy of the wrapper's input bridges on the
  same nodes, with nothing behind them. Left in for the slow fall, those bridges' events broke the
  decision at the trip into 3 to 33 RST_N edges in 6 of 48 runs, so the fall runs in a session of its
  own on the same netlist without the copy, which holds no device. All 48 runs of the trip bench then
  give signatures equal to the last digit and one edge each (3 corners, 0 and 70 C, 8 samples, divider
  and comparator extracted). The signature takes 10 us steps, the held decks stop their clock, since
  the held code needs none, and the calibration deck ends 5 cycles after the search. One trip run fell from about 100 s to 40 s
  of CPU time with the same kept code and falling trip.

Comparator offset beyond 5 mV on the extracted comparator, three sizings
  The extracted comparator's offset is 5.54 mV (mean plus 3 sigma of 8 samples at tt, whole run),
  and its shift between the two tail currents -0.38 mV against 0.3 mV. Three sizings were run on the
  extracted comparator, each with comparator_dc at tt and 8 samples:

  - Mirror length 12 to 20 um: offset -4.75 to 3.53 mV (met) and input load 81.0 fF, but the shift
    grew to 0.53 mV, and the resolution at ss_cold (comparator_tran) went from 14.7 to 17.1 us against
    15 us, since the mirror's gate area is the pole at dio.
  - Mirror length 16 um: resolution 16.0 us at ss_cold (comparator_tran only; its offset was not run).
  - Pair width 6 to 7 um: offset -4.59 to 4.74 mV and shift -0.26 to 0.26 mV (both met), but the
    load into inm rose from 81.0 to 91.6 fF against 81.7 fF at tt and 79 fF at ss_cold.

  The pair's area sets the offset against the load on the reference, and the mirror's area sets it
  against the resolution at ss_cold, and the drawn comparator sits at both of those limits. The
  drawing stays as it was.

Comparator load on inm at 80.2 fF at ss_cold
  The schematic comparator loads inm with 77.7 fF at ss_cold and the extracted one with 80.19 fF,
  against 79.0 fF (comparator_dc, extracted). Three earlier drawings of the pair and the bias-sense
  replica gave 80.0 to 80.7 fF, and what each of them changed was not recorded.

  Magic puts 3.24 fF of wiring on inm. The tail follows inm with a gain of about 0.5 in the AC
  analysis, so only 2.42 fF of it reaches the figure. Each coupling was taken out of the extracted
  netlist in turn and the ss_cold AC analysis of comparator_dc rerun:

  ===========  ==============  ===============
  Neighbour    Extracted (fF)  In figure (fF)
  ===========  ==============  ===============
  substrate    0.76            0.76
  tail         1.60            0.77
  vbn_local    0.24            0.25
  stail        0.22            0.22
  inp          0.15            0.14
  vbp          0.13            0.14
  drain_m      0.07            0.07
  others       0.09            0.07
  ===========  ==============  ===============

  By shape, the pair's gate poly outside the channel (end caps, bar and contact) carries 1.34 fF to
  the tail well and 0.45 fF to the substrate, partly from the VSS bus that runs over the bars. The
  vbn_local lane over the pair's outer p finger adds 0.24 fF. The riser across the channel from the
  pair to the replica, with its met2 stub and via, crosses the VSS, inp, tail and vbp buses and
  carries 0.24 fF to the substrate, 0.25 fF to the tail, 0.08 fF to inp and 0.11 fF to vbp. The
  replica's poly adds 0.21 fF to its own well (stail) and 0.08 fF to the substrate. Each figure was
  read from Magic's extraction of a copy of the layout with the riser cut.

  The replica itself is in triode with its whole channel on inm, and each 0.1 um of its length adds
  0.27 fF at ss_cold (comparator_dc AC analysis, extracted).

  Two changes were run, each with comparator_dc and comparator_tran at tt, ss_cold and ff_hot, no
  mismatch, extracted:

  - The vbn_local lane moved beside the tail lane, and inm drawn as one met1 riser between the two
    gates with its port on met1, without the met2 stub and via. The wiring on inm fell to 2.99 fF and
    the load to 80.72, 79.92 and 81.94 fF at tt, ss_cold and ff_hot. The delay at ss_cold went from
    9.90 to 9.98 us and the resolution stayed at 14.7 us.
  - The same drawing with the replica shortened from 0.8 to 0.4 um. The wiring on inm is 2.90 fF and
    the load 79.47, 78.77 and 80.65 fF, so all three load rows are met.

  Other drawings were judged from the ss_cold AC analysis alone and dropped. Keeping every lane off
  the whole pair gave 79.90 fF but moved the dio, VSS and alive lanes and added 1.0 fF to dio and
  0.24 fF to out1. Moving the VSS lane off the right dummy let the alive lane take its place
  (79.92 fF). An n-well step under the riser toward the replica gave 0.01 fF. With the VSS bus cut
  over the pair in a copy of the layout, the substrate share fell by 0.23 fF and inp, the next bus
  down, gained 0.12 fF. The drawing alone can take about 0.4 fF of the 1.2 fF, because the largest
  part is the pair's own poly.

  The shorter replica is stronger, so it releases good at a lower supply. comparator_bias now gives
  1.21, 1.30 and 1.07 V at tt, ss_cold and ff_hot, against 1.30, 1.39 and 1.18 V before. good stays
  below 2.1e-8 of VDD at 0.95 V and with the bias off. The rest of the comparator's rows with the
  kept change (extracted):

  ======================================  ======================  ======================
  Run                                     Before                  After
  ======================================  ======================  ======================
  comparator_dc, tt, 8 samples: offset    -3.35 to 3.90 mV        -4.08 to 3.20 mV
  comparator_dc, tt, 8 samples: shift     -0.299 to 0.189 mV      -0.199 to 0.131 mV
  comparator_crossing: kick on inm        0.15, 0.54, 0.16 mV     0.12, 0.13, 0.30 mV
  comparator_crossing: kick on inp        0.045, 0.038, 0.049 mV  0.045, 0.040, 0.043 mV
  comparator_crossing_source, ss_cold     one edge each           one edge each
  ramp, 10 us and 1 ms                    not run                 every row met
  ======================================  ======================  ======================

  The kicks are at tt, ss_cold and ff_hot. The crossing benches gave one edge of good and of RST_N
  each way at every corner and in the 8 ss_cold samples. The new extraction numbers its devices in
  another order, so the 8 samples are new draws, and the offset figures moved with them. The ramp
  bench ran the whole monitor at the three corners. ``signoff run signoff/irotrip_comparator.toml``
  ends SIGNOFF PASS with the area unchanged at 4381 um2.

Verilog-A model
---------------

Model's decision times out of reach of a tanh stage and a plain lag
  The extracted comparator at tt resolved 0.45, 4.5 and 30 mV in the search in 11.2, 3.55 and 1.3 us,
  a ratio of 3.2 between the first two. A lag whose input is a tanh bounded by the output's swing
  gives at most 2.1 for those overdrives, because its time only grows as the logarithm of one over
  the overdrive. The lag's drive is now gain x scale x tanh(overdrive / scale), well beyond the rails,
  and its state stops at -1 and +1 as the first stage's output does, so a small overdrive integrates
  for a time close to its inverse. The three times fit within 0.1% (model bench, tt).

Model fell 1 mV above the transistors
  The model's output stage switched over 0.02 of the lag's state, 0.11 mV at the input with a gain of
  177 per volt. The hysteresis feeds back through that stage, and with 9.6 mV of it the loop gain
  reached one 0.3 mV before the trip, so the model fell at 1.62135 V against the transistors'
  1.62035 V (model bench at tt, then its hold deck again by hand). The output stage now switches over
  0.001 of the state, and the model falls at 1.6204 V.

Datasheet runs
--------------

Three RST_N edges at the falling trip in one datasheet trip sample
  The datasheet's trips bench, started on 2026-12-23 and stopped before it finished, gave three RST_N
  edges at the falling trip for sample 3 at tt and 0 C (build/datasheet/trips_mismatch_tt, divider and
  comparator extracted): RST_N fell at about 1.616 V, rose again about 29 us later and fell again about
  28 us after that. The sign-off's own trip bench (trip_edges, 16 runs at 0 and 70 C with 8 samples)
  gave one edge in every run of the release run the same day. The datasheet bench keeps its 0.5 us
  steps and its own decks. Whether this is chatter of the comparator or the trapezoidal ringing seen
  before on the trip bench was not found, and the case is open.

Monitor-mode current at ss_cold hung on the last time step of its window
  After the comparator's decision at 1.60 V, the trapezoidal rule made the supply current ring from
  one time step to the next between 140 and -16 nA about its mean of 62 nA, so the two halves of the
  0.2 ms averaging window differed by 1.5% and the supply-current bench refused the level. The bench
  now integrates with gear, and every level at the three corners settles within 1%
  (``build/datasheet/supply_current_*``, divider and comparator extracted).

Kit-cell search went wrong with 20 ns clock edges (design review F3)
  The cause is numerical. Nothing on a 20 ns PWL ramp holds ngspice's step short, so the step grew to
  5 to 6 ns across it, and the kit buffer's output edge, about 1 ns at the flops, fell inside one
  step. In that one implicit step the clock, the clock-to-Q of the launching flops and the logic behind
  them all settled, so a capturing flop saw its next D together with its own clock edge. On the
  synthesised netlist at tt, one step from 135.006 to 135.012 us took the flops' clock from 0 to
  1.67 V and bit_index[2]'s D from 0 to 1.79 V, and the flop kept 1 where the search needed 0. The
  flow's clock tree does not help by itself: on the routed netlist at tt, one 4.8 ns step took the
  clock down at 30 us, and bias_sync[1] and enable_sync[1] took data on that falling edge.

  The same decks with a corner every 0.5 or 1 ns along each edge followed the 1 ns-edge run flop for
  flop at every edge to 140 us. There the flops switched 0.2 to 0.3 ns after their clock crossed
  mid-rail, and bit_index[2]'s D stayed low. With a corner every 2 ns the routed search went wrong
  again, and chgtol=1e-16 alone made the synthesised one fail sooner. These runs were ngspice on the
  logic_cells deck as signoff writes it at tt, run to 140 us. The flow's timing of the routed logic
  leaves 0.16 ns of hold slack at the fast corner, so the race is not one of the circuit.

  The idle and logic_cells benches now take a shared 100 kHz clock with 20 ns edges
  (benches/clock.spice, written by scripts/clock_pwl.py) whose PWL has a corner every 1 ns along each
  edge. The 0.1 us maximum step of logic_cells, a workaround for the same failure, is gone.

Routed logic made the kit-cell benches too slow
  The routed netlist (216 cells with the clock tree, port buffers and wire capacitance) took 170 s
  to 140 us at tt with 1 ns edges against 128 s to 200 us for the synthesised one, and the corners
  along every 20 ns edge tripled the steps. KLU cut the time of the same deck by 32% and device
  bypass by another 24%, each with the same flop states at every edge to 140 us. The maximum step
  went from 0.1 to 2 us. The idle bench at tt without KLU and bypass took 451 s and drew 83.193 nA
  against 83.208 nA with them. brownout_cells and the ramp bench later lost bypass again (see "Done
  flag lost in dips to 0.65 to 0.85 V at ss_cold, through device bypass"). The clock's corners were also narrowed to the 30% of each edge where a
  lone kit buffer switches, which made the idle bench at ff_hot fail (see "Idle bench at ff_hot never
  calibrated after the held-state check went in"), and they cover the whole edge again.
