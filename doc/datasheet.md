# irotrip datasheet

irotrip is a brown-out and power-on-reset monitor for an always-on 1.8 V supply on SKY130. It holds
an active-low reset (RST_N) while the supply is below its trip, and draws about 80 nA at 1.8 V and
27 C. The falling trip of 1.62 V is set at start-up by the monitor's own 5-bit trim search against a
0.54 V calibration reference (VCAL) from the chip's bandgap, which may be removed afterwards. The
supply is divided by three with three diode-connected pMOS units and compared with a trimmed
two-transistor reference by a comparator whose input pair is two identical pMOS in weak inversion,
the differential subthreshold read-out of floating-gate leakage timers (L. Zhou, P. Sarkar and
S. Chakrabartty, "Scavenging Thermal-Noise Energy for Implementing Long-Term Self-Powered CMOS Timers",
section II). Hysteresis is added only while the supply is reported low, so it raises the rising trip
and leaves the falling trip where the search put it.

Every figure below names its run and its netlist. "Extracted core" means the divider and the
comparator simulated from their drawn layouts (capacitance only) and every other cell from its
schematic, in ngspice 45 with SKY130 models. The logic is the SystemVerilog search in Icarus through
d_cosim unless a row says otherwise.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | Monitored supply, 1.2 to 1.95 V, which also powers the monitor |
| VSS | ground | |
| VCAL | input | 0.54 V from the bandgap. Must be valid while EN is high and CAL_DONE is low. May be removed (0 V or open) once CAL_DONE is high |
| CLK | input | 80 to 120 kHz, edges up to 20 ns. Must run while EN is high and CAL_DONE is low. May stop once CAL_DONE is high |
| EN | input | Active high. Low forces RST_N low without a clock and keeps the held code. While CAL_DONE is low, EN low clears the search and EN high starts a new one |
| RST_N | output | Active-low reset, rated for 1 pF. Low from VDD = 0.9 V up. Released only with CAL_DONE and EN high and VDD above the rising trip, with one edge at each crossing of a trip |
| CAL_DONE | output | High once the search has finished. Cleared only by the power-on clear |
| TRIM[4:0] | output | Held trim code, read as 0 while CAL_DONE is low. Cleared only by the power-on clear |

## Start-up sequence

1. Below the power-on clear's level (0.80 to 0.82 V falling, 0.85 to 0.86 V rising, approached at
   2 mV/ms) the held code, CAL_DONE and the search are cleared and RST_N is low. After a dip por_n is
   released only above 0.95 V.
2. EN high is taken after two synchroniser cycles. The logic holds code 0 with the comparator on the
   divider and waits for two samples above the code-0 trip (about 1.53 V). Until the search starts, a
   preset cell holds the divider's nodes at thirds of VDD.
3. The comparator is switched to VCAL and the search trims the reference bit by bit, with the
   comparator captured three cycles after each code change. The kept code k is checked at k-1 and
   min(k+2, 31). A search that ends at code 0 or 31 or fails its check is repeated.
4. The comparator returns to the divider with the kept code. CAL_DONE rises once the supply is above
   the rising trip, and RST_N is released with it if EN is high.
5. From then on RST_N follows the supply and EN without a clock. A brown-out that stays above the
   power-on clear keeps the code and CAL_DONE. Deeper dips are covered under "Brown-out into the
   power-on zone" below.

The chip must hold EN low after a new power-on (CAL_DONE low) until VCAL has settled. From EN to
CAL_DONE the search takes 40 clock cycles at every corner and at 80, 100 and 120 kHz, that is 500, 400
and 333 us. A search that is repeated takes at least 30 cycles more.

![Power-up on the 10 us and 1 ms ramps at tt](datasheet_powerup.png)

## Electrical characteristics

Minimum and maximum are taken over the three corners (tt: 1.8 V, 27 C; ss: 1.70 V, 0 C, high
resistors and capacitors; ff: 1.95 V, 70 C, low resistors and capacitors) and, where the row says so,
over mismatch samples with fixed seeds. Typical is tt without mismatch. The runs are listed under the
table.

| Parameter | Conditions | Min | Typ | Max | Unit | Run | Netlist |
|---|---|---|---|---|---|---|---|
| Falling trip | calibrated at 27 C, code held, 0 to 70 C, nominal and 16 mismatch samples | 1.6119 | 1.6203 | 1.6232 | V | D1 | extracted core |
| Rising trip | same | 1.6420 | 1.6494 | 1.6525 | V | D1 | extracted core |
| Hysteresis | same | 25.4 | 29.1 | 31.9 | mV | D1 | extracted core |
| Falling trip, calibrated at the corner's own temperature | 8 samples at ss, 120 kHz | 1.6172 | 1.6203 | 1.6306 | V | C1 | extracted core |
| Trip error of the model against the transistors | tt, code 14 | | 0.10 | | mV | C1 | model and extracted core |
| Trip against the held code | 32 codes, tt | 1.5293 | | 1.7288 | V | R1 | extracted core |
| Supply current, monitor mode | each corner's own supply, clock stopped, VCAL removed, logic as kit cells | | 83.8 | 410.7 | nA | C3 | extracted core, routed logic |
| Supply current, monitor mode | 1.2 to 1.95 V, code held by a stand-in for the logic | 43.1 | 81.1 | 398.3 | nA | D2 | extracted core |
| Reset delay | 1.70 to 1.55 V step, 1 us edge, from the trip crossing | | 3.17 | 6.17 | us | D3 | extracted core |
| Reset delay | step to 5 mV below the falling trip | | 12.8 | 29.8 | us | D3 | extracted core |
| Reset delay | step to 100 mV below the falling trip | | 2.07 | 4.26 | us | D3 | extracted core |
| Shortest glitch that asserts reset | 1.70 to 1.50 V, 1 us edges, time at the bottom | | 1.0 | 3.0 | us | D4 | extracted core |
| Trip noise at the supply, RMS (estimate) | 1 Hz to 1 MHz | 241 | 249 | 286 | uV | D5 | extracted core |
| Clock cycles from EN to CAL_DONE | 80 to 120 kHz, 20 ns edges, 8 samples at ss | 40 | 40 | 40 | cycles | C1 | extracted core |
| RST_N released after power-up | EN tied to VDD, 100 kHz, 10 us ramp from 0 V | 0.400 | 0.410 | 0.430 | ms | D6 | extracted core |
| RST_N released after power-up | same, 1 ms ramp | 1.170 | 1.220 | 1.280 | ms | D6 | extracted core |
| Bias settled after VDD passes 1.2 V | 10 us and 1 ms ramps | 0 | 34.9 | 45.8 | us | D6 | extracted core |
| Highest RST_N/VDD from 0.9 V until CAL_DONE | 10 us and 1 ms ramps | | | 3.6e-5 | | C1 | extracted core |
| Power-on clear, falling and rising level | | 0.80 | | 0.86 | V | C2 | schematic |
| Area, divider | drawn, 84.42 x 70.84 um | | 5980 | | um2 | D7 | layout |
| Area, comparator | drawn, 75.06 x 55.57 um | | 4171 | | um2 | D7 | layout |

Runs:

- C1: the whole sign-off run of `.ci/run` on 2026-12-22 (`signoff run signoff/irotrip.toml`), made
  before the power-on clear, the logic's held-state check and the comparator changed.
- C2: `signoff run signoff/irotrip.toml --release` in the working clone on 2026-12-23, after the
  power-on clear, the logic's held-state check and the comparator changed. The README's results
  table gives its figures.
- C3: `signoff sim signoff/irotrip.toml idle` in the working clone on 2026-12-23, one run at tt and
  one at ff_hot, after the benches' clock got a corner every 1 ns along the whole of each edge. The
  logic is the stock flow's routed kit-cell netlist at transistor level.
- D1 to D7: `make datasheet` on 2026-12-22 (`datasheet/run.py`, each run with its command in
  doc/datasheet_figures.csv), with trips, supply_current, delay, glitch, noise, the ramp bench and the
  cell areas. Delay and glitch ran at tt and ss, the slower corner, and not at ff. The trip runs drew 8
  mismatch samples at tt and 4 at each of ss and ff. These runs were made before the trip bench's
  decks took longer steps up to the signature (design failure notes), and `make datasheet` has not been
  run again since; its trips bench keeps the 0.5 us steps of those runs.
- R1: `make records` on 2026-12-22 (doc/records.rst), the falling trip with each code held on the
  transistors and on the model.

The datasheet target covers more than D1 to D7 did. It runs the delay and glitch benches at all three
corners, 8 mismatch samples of the trips at each corner, and brownout_cells at each corner for the
power-on zone table below. It was started on 2026-12-23 on the present design and stopped after its
trip runs, because it could not finish within the time left beside the CI run, so no figure of it is
recorded here. The rows and plots above stay those of D1 to D7, made on the design before the
power-on clear, the logic's held-state check and the comparator changed, until the target is run
again. The power-on zone's outcome at each corner from C2 is in the README's results.

The supply-current sweep (D2) holds the code with a stand-in for the logic whose outputs follow VDD,
so it leaves out the kit-cell logic's own leakage. The routed kit-cell logic in C3 reads 2.7 nA more at
tt and 12.4 nA more at ff (83.8 and 410.7 nA against 81.1 and 398.3 nA), on a design that has changed
since D2. Below 1.35 V at ss the current
is not monotonic (44 to 51 nA).

![Falling and rising trips against temperature with mismatch](datasheet_trips.png)

![Falling trip against the held code, transistors and model](records_codes.png)

![Supply current against supply at the three corners](datasheet_supply_current.png)

![Reset delay against overdrive](datasheet_reset_delay.png)

![Shortest glitch that asserts reset against its depth](datasheet_glitch.png)

## Brown-out into the power-on zone

A dip that stays above the power-on clear's level keeps the held code and CAL_DONE. Below it, por_n
falls and clears both, and the part calibrates again as at a new power-on. Close to that level the
kit flops of the logic can lose their state while por_n stays high. To catch this, the logic stores
the held code and CAL_DONE twice, the second copy inverted, and reports CAL_DONE only while each pair
holds opposite values. The TRIM pins follow CAL_DONE, so an upset reads as an uncalibrated part with RST_N low
and never as a wrong code. We call this clear the held-state check.

The brownout_cells bench runs the whole monitor with the logic as the stock flow's routed kit-cell
netlist at transistor level, because the flops in Icarus never lose state. Each run powers up and
calibrates at the corner's own supply, stops the clock, removes VCAL and takes one dip, held 100 us
at its bottom. CLK and EN come from kit buffers on the monitored supply, so both sag with the dip.
The dip is read 300 us after the supply is back:

| Outcome | Code, CAL_DONE and RST_N 300 us after the dip | por_n during the dip |
|---|---|---|
| kept | code as before, CAL_DONE high, RST_N released | high |
| kept, por_n fell | code as before, CAL_DONE high, RST_N released | fell |
| cleared by por_n | code 0, CAL_DONE low, RST_N low since the return | fell |
| cleared by the held-state check | code 0, CAL_DONE low, RST_N low since the return | high |
| mixed | anything else | either |
| not calibrated before the dip | not judged, CAL_DONE was low before the dip | either |

The whole-monitor sign-off (signoff/irotrip.toml) allows no mixed dip at any corner. The table below
is written by datasheet/table.py from the brownout_cells runs of `make datasheet`, one run at each
corner, and names them.

<!-- BEGIN power-on zone, written by datasheet/table.py -->
No run of brownout_cells is recorded in doc/datasheet_figures.csv.
<!-- END power-on zone -->

## Trip noise

ngspice has no periodic noise analysis, so the trip noise is an estimate from `.noise` and is given
as one. The noise bench holds the supply at the falling trip with the comparator's first stage in its
linear range and the hysteresis off, and refers the first stage's output noise to the supply through
the gain from the supply (61 to 64). It covers the divider, reference, bias and comparator, and leaves
out the regenerative stage and the search. At tt the comparator's mirror gives 71% of the noise power,
the reference 19% and the divider 9%. At ss the comparator and the reference give about half each.
The figures from 10 mHz are about 1% higher than from 1 Hz.

## Layout

The divider and the comparator are drawn by `layout/irotrip_core.py` and pass DRC and LVS in their
own sign-off configurations. The other cells are schematics.

![Drawn divider](irotrip_divider.png)

![Drawn comparator](irotrip_comparator.png)

## Verilog-A model

`model/irotrip.va` (built with OpenVAF by `make model`) models the tap, the reference against the 32
codes, the comparator's offset, gain and lag, and its hysteresis as a continuous internal state. It
runs in ngspice with the same logic in d_cosim. Its parameters are taken from block simulations at the
same corner each time the model bench runs. At tt it falls within 0.40 mV of the transistors at every
held code (R1), and after power-up ramps of 1, 10 and 100 ms it calibrates to the transistors' code
14 and falls at 1.6204 V (doc/records.rst). It is compared with the transistors at tt only.

## Open items

These rows are not met in C2 and stand in the project's pending list with their figures:

- The reference settles in 44.8 us after the search's largest code step and 44.3 us after a one-code
  step at ss and 0 C, against 20 and 8 us. The search still calibrates in 40 cycles at 120 kHz with
  mismatch at that corner, because the verify step and the extra cycle before bit 3 absorb it.
- The reference's calibration half-step spreads from -0.04 to 1.20 of a step with mismatch at tt,
  against 0.4 to 0.6.

The comparator's offset, its offset shift and its load on inm, open in C1, are met in C2, and the
comparator passes the ff, high-passives crossing (Corner crossings). The programmable trip for a
3.3 V rail is not built.

## Release

`signoff run --release` was run on each configuration in the working clone on 2026-12-23 (C2). The
divider and the comparator ended in SIGNOFF PASS. The whole monitor ended in SIGNOFF FAIL, with 161 of
166 spec items passed and its three planted faults caught: the reference's three rows are printed as
unmet and out of reach, and the two idle rows at ff_hot failed. Those two failed through ngspice's time
step on the clock edges, and are met in C3 with the clock's corners along the whole edge. No release
is cut.
