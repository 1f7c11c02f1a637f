# irotrip

irotrip is a nanowatt brown-out and power-on-reset monitor for the always-on 1.8 V domain of a SKY130
power-management chip. It holds an active-low reset while the supply is too low. The falling trip of
1.62 V is set by the monitor's own 5-bit trim search at start-up, against a 0.54 V calibration
reference from the chip's bandgap, and the whole monitor draws about 83 nA at 1.8 V and 27 C.

The supply is divided by three with three diode-connected pMOS units, and the tap is compared with a
trimmed two-transistor reference. The comparator's input pair is two pMOS of identical geometry in
weak inversion, so at balance their exp(kappa V/UT) terms and their temperature dependence cancel.
This is the differential subthreshold read-out of floating-gate leakage timers (L. Zhou, P. Sarkar and
S. Chakrabartty, "Scavenging Thermal-Noise Energy for Implementing Long-Term Self-Powered CMOS Timers",
section II). At start-up a mux gives the comparator VCAL in place of the tap, at the same common mode,
and a successive-approximation search trims the reference until the comparator flips, so the
comparator's offset lies inside the trim. Afterwards the falling trip is 3 x VCAL, and hysteresis,
applied only while the supply is reported low, raises the rising trip. The divider draws only nanoamperes,
so a preset cell holds its midpoint and tap at thirds of VDD with a switched poly string from power-up
until the search starts, which takes out the error that a fast power-up leaves on them.

```
 VDD ──┬──────────────┬─────────────────┬──────────────────────────────┐
       │              │                 │                              │
   ┌───┴───┐      ┌───┴────┐        ┌───┴─────┐                        │
   │ bias  │ vbp  │divider │ tap    │  mux    │ inp  ┌────────────┐    │
   │ beta- ├──┐   │3 x pMOS├───────►│         ├─────►│ comparator │good│
   │ mult. │  │   │ diodes │        │ VCAL ──►│      │ pMOS pair, ├──┐ │
   └─┬──┬──┘  │   └────────┘        │ dummy   │ inm  │ hysteresis │  │ │
     │  │     │   ┌─────────┐ vref  │ switch  ├─────►│            │  │ │
     │  │     │   │ 2T vref ├──────►│         │      └──▲───▲─────┘  │ │
     │  │     │   │ 5b trim │       └────▲────┘         │   │ vbp    │ │
     │  │     │   └────▲────┘            │cal_mode      │   └────────┼─┘
     │  │bias_ok       │trim[4:0]        │     hyst_en, hyst_force   │
     │  │       ┌──────┴─────────────────┴──────────────┴─────┐      │
     │  └──────►│ irotrip_ctrl (SystemVerilog, SAR search)     │◄─────┘ good
     │  CLK ───►│ kit buffers at every crossing                │
     │  EN  ───►│                                              ├── TRIM[4:0], CAL_DONE
     │          └──────────────────────────────────────────────┘
     │                                                   ┌───────────┐
     └──────────────────── good, CAL_DONE, EN ──────────►│ reset out │──► RST_N
                                                         └───────────┘
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | Monitored always-on supply, 1.2 to 1.95 V, which also powers the monitor |
| VSS | ground | |
| VCAL | input | 0.54 V from the chip's bandgap. Must be valid whenever EN is high and CAL_DONE is low, and may be removed (0 V or open) afterwards. After CAL_DONE falls (a new power-on), the chip must hold EN low until VCAL has settled |
| CLK | input | 100 kHz. Must run whenever EN is high and CAL_DONE is low, and may stop afterwards |
| EN | input | Active high. Low forces RST_N low at once, without a clock, and keeps the held code. While CAL_DONE is low, EN low clears the search and EN high starts a new one |
| RST_N | output | Active-low reset. Low from VDD = 0.9 V up, and released only after CAL_DONE, with EN high and VDD above the rising trip |
| CAL_DONE | output | High once the search has finished. Cleared only at power-on |
| TRIM[4:0] | output | Held trim code, read as 0 while CAL_DONE is low. Cleared only at power-on |

## Start-up sequence

1. Below the power-on clear's level (0.80 to 0.82 V falling, 0.85 to 0.86 V rising, approached slowly) por_n is low and clears the held code, CAL_DONE and the search, so RST_N is low. por_n is released only once the supply is above 0.95 V. Below the bias's start-up level bias_ok is low and holds the search.
2. At EN high (two synchroniser cycles) the logic holds code 0 with the mux on the divider and hysteresis off for 4 cycles, and waits until two samples report the supply above the code-0 trip. Until the search starts, the preset holds the divider's nodes.
3. The mux switches to VCAL with the half-step element on, the preset lets go, and the reference is pre-set to mid code for two cycles, its largest step. Each of the 5 bits then takes 4 cycles, with the comparator captured 3 cycles (25 to 37.5 us over the clock range) after each code change. Bit 3, whose step is the second largest, waits one cycle more.
4. The kept code k is verified: code k-1 must read high and code min(k+2, 31) must read low. A search that ends at code 0 or 31, or fails this check, is repeated.
5. The mux returns to the divider with the kept code and the hysteresis forced on. CAL_DONE rises only if the comparator then reports the supply above the rising trip.
6. From then on RST_N follows the comparator and EN without a clock. A brown-out that stays above the power-on clear's level keeps the code and CAL_DONE, and RST_N is released again once the supply is back above the rising trip. A dip into the power-on zone either keeps the whole state or clears it (see below).

From EN to CAL_DONE this takes 40 cycles, the most that the specification allows, at every clock from 80 to 120 kHz.

## Brown-outs into the power-on zone

The kit flops of the logic keep their state at the bottom of a supply dip, but a fast return from
about 0.5 to 0.7 V can flip some of them with por_n still high. Two things make every dip either keep
the whole state or clear it:

- The power-on clear's detector runs from a node that follows the supply down at once and refills
  only at a mirrored current, so it still sees the bottom of a dip while the supply returns. At tt and
  ff_hot it clears every dip to 0.8 V or lower, held 100 us, before the supply is back, and releases
  por_n only above 0.95 V. At ss_cold, where the flops keep their state through shallower dips, it
  clears dips to 0.65 V and lower at most 3 us after the return edge, and keeps dips to 0.72 V and
  higher with 20 us edges. A fall to 0 V clears the part at every corner. After a fast fall the
  clear's own nodes keep the levels of a released cell, and a capacitor from VDD to its first output
  stage lifts that stage with the return. On returns of 10 us and 1 ms the logic sees por_n low from
  0.69 V up at the latest, at ss_cold (por_return, schematic), and RST_N stays low from 0.9 V up
  (ramp bench, whole monitor).
- The logic stores the held code and the done flag twice, the second copy inverted, and reports
  CAL_DONE only while each pair holds opposite values. Once CAL_DONE is high, the search's own flops
  no longer reach the reference, the mux or the hysteresis, and the TRIM pins follow CAL_DONE. An
  upset that por_n did not clear then reads as an uncalibrated part with RST_N low, and the chip
  calibrates it again as after a power-on.

## Results

Every figure below comes from one whole run, `signoff run signoff/irotrip.toml --release` in the
working clone on 2026-12-23, with the divider and the comparator extracted from their layout and every
other cell from its schematic, in ngspice 45 with the search logic in Icarus through d_cosim. The
monitor-mode current, the power-on zone and the kit-cell logic rows simulate the logic as the stock
OpenROAD flow's routed netlist at transistor level, clock tree and wire capacitance included, with
20 ns clock edges. Mismatch rows use fixed seeds. That run passed 161 of its 166 spec items and caught
its three planted faults, and ended in SIGNOFF FAIL (see below).

The binding rows of the specification, worst case over every corner, sample and condition that the
row names:

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Falling trip, trimmed at 27 C, held at 0 and 70 C, 8 mismatch samples | 1.58 to 1.66 V | 1.6130 to 1.6222 V | lowest at ff_hot, 70 C, sample 3 | met |
| Hysteresis | 15 to 60 mV | 26.3 to 31.3 mV | lowest at ss_cold | met |
| Monitor-mode current, clock stopped, routed logic as kit cells | at most 250 nA | 83.8 nA | tt | met |
| Reset delay after a 1.70 to 1.55 V step | at most 30 us | 2.3 to 5.3 us | worst at ss_cold | met |
| Clock cycles from EN to CAL_DONE | at most 40 | 40 | every corner | met |
| Bias settled after 1.2 V, 10 us and 1 ms ramps | at most 100 us | 0 to 45.8 us | worst at ss_cold, 10 us | met |
| Highest RST_N/VDD from 0.9 V until calibration ends | at most 0.1 | 3.4e-5 | worst at ff_hot, 10 us | met |
| Whole monitor detects a falling supply, tt | 1.58 to 1.66 V | 1.6204 V | tt | met |
| Whole monitor detects a falling supply | 1.58 to 1.66 V | 1.6172 to 1.6268 V | every corner | met |
| Logic testbench failures (Icarus) | 0 | 0 | | met |
| Unknown logic outputs after reset (Icarus) | 0 | 0 | | met |
| Model against transistors on the trimmed trip | at most 10 mV | 0.12 mV | tt | met |
| Flow: routing, antenna and open-net violations | 0 | 0 | | met |
| Flow: worst setup or hold slack, 5% derate, slow corner | at least 0 ns | 0.648 ns | | met |
| Flow: worst setup or hold slack, 5% derate, fast corner | at least 0 ns | 0.159 ns | | met |
| Untrimmed trip sigma, 20 samples (stretch) | at most 40 mV | 5.2 mV | tt | met |
| Monitor-mode current (stretch) | at most 120 nA | 83.8 nA | tt | met |

With 8 mismatch samples at ss_cold and 120 kHz every sample calibrates in 40 cycles, with falling
trips of 1.6244 to 1.6277 V. The model falls at 1.6204 V after a 100 ms power-up ramp (project row
`slow_ramp_trip`). In the power-on zone (`brownout_cells`, six dips at each corner) no dip left a mix:

| Dip | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.85 V, 20 us edges | kept | kept | kept |
| 0.75 V, 20 us edges | cleared by por_n | kept | cleared by por_n |
| 0.65 V and 0.55 V, 20 us edges | cleared by por_n | cleared by por_n | cleared by por_n |
| 0.50 V, 20 us edges | cleared by por_n | cleared by the held-state check | cleared by por_n |
| 0.50 V, 200 us edges | cleared by por_n | cleared by por_n | cleared by por_n |

The comparator's offset (3.2 to -4.1 mV, 3 sigma of 8 samples at tt), its offset shift between its
two tail currents (-0.20 to 0.13 mV) and its load on inm at ss_cold (78.8 fF against 79.0 fF) are now
met, after the comparator's hysteresis gate was reordered for the ff, high-passives crossing, the
offset reads were taken before the decision's kick, and the bias-sense replica was shortened (design
failure notes).

Every block also has rows for its own current and accuracy budget, and the whole monitor has rows for the
cases of the design review. The rows that this run missed stand in `signoff/pending` with their
figures:

| Row | Limit | Figure | Where | State |
|---|---|---|---|---|
| Reference settled to 0.5 mV after the largest code step | at most 20 us | 44.8 us | ss_cold | out of reach, three attempts recorded |
| Reference settled to 0.1 mV after a one-code step | at most 8 us | 44.3 us | ss_cold | out of reach, three attempts recorded |
| Half step of the reference, 3 sigma of 8 samples | 0.4 to 0.6 of a step | -0.04 to 1.20 | tt | out of reach, three attempts recorded |

The reference's slow settling at ss_cold does not stop the search, but it is why the search needs every
one of its 40 cycles (see the design review, H2).

The release run also missed the two idle rows at ff_hot (search finished, and at most 500 nA), with
576.8 nA. That was ngspice's time step, not the circuit: the benches' clock had its 1 ns corners over
only part of each edge, and ngspice crossed a switching buffer in one step (design failure notes).
With a corner every 1 ns along the whole edge, the idle bench alone (`signoff sim`, 2026-12-23,
divider and comparator extracted, routed kit-cell logic) calibrated at ff_hot and drew 410.7 nA, and
at tt 83.8 nA. Both rows are met there.

![Monitor bench at tt](doc/monitor_tt.png)

The plot is written by `make sim` from the monitor bench at tt, with the divider and the comparator
extracted. The datasheet (doc/datasheet.md) gives the electrical table over the corners with its runs
and plots, and what each dip into the power-on zone leaves at each corner. The Verilog-A model is
described in doc/model.rst, the long records on the model in doc/records.rst and the flow in
doc/flow.rst.

`signoff run --release` was run on each configuration in the working clone on 2026-12-23, before the
CI run below. The divider and the comparator ended in SIGNOFF PASS. The whole monitor ended in SIGNOFF
FAIL: the three reference rows are printed as unmet and out of reach, and the two idle rows at ff_hot
failed, which the clock's new corners have since mended. No release is cut.

## Use

Two commands do all the set-up on a fresh machine and run the design:

```
make sim    # the whole monitor at typical; writes doc/monitor_tt.png (supply, RST_N and CAL_DONE)
make test   # pytest on the measurement code, then the whole sign-off
```

`make test` is what CI runs (`.ci/run`, which installs the Debian packages first). Both make targets install the Python packages.
The project needs these tools on the machine: the sign-off command `signoff`, ngspice 45 with d_cosim,
Icarus Verilog 13, OpenVAF, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME` (platform sky130hd), the SKY130 kit under `$PDK_ROOT`, and Python 3.11 with
numpy, scipy, pytest and matplotlib (installed by the make targets). Every package named in the
specification is served.

A deck takes the logic from one of the files in `logic/`: Icarus through d_cosim, the stock flow's
routed kit-cell netlist at transistor level, or a held code. In ngspice the kit-cell logic needs the
time step held to about 1 ns along every CLK edge, as benches/clock.spice does with a PWL corner every
1 ns, because otherwise ngspice can cross the kit buffer's sub-nanosecond output edge in one step and
flops take wrong data.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`.

A whole CI run (`.ci/run` in a fresh clone with an empty HOME, with `signoff run` on the three
configurations, every corner, sample and planted fault) on 2026-12-23, on the commit of these results
(the commits after it change documents only), took 1959 s on 8 cores, with 235 minutes of user and 3.2 minutes of system CPU time, over
the specification's aim of 30 minutes. The whole-monitor spec rows took 1820 s of it, and the 18 runs
of brownout_cells, each about 1.7 GB, are the largest new share. The first two minutes overlapped
the end of another simulation on the same machine. The run ended with exit 0: the divider and the
comparator in SIGNOFF PASS, the whole monitor in SIGNOFF OPEN with 161 of 166 spec items passed and
its three planted faults caught.

## Files

| Path | Contents |
|---|---|
| `cells/` | The eight analog leaf cells, one SPICE subcircuit a file |
| `top/irotrip.spice` | The top level with the kit buffers at every crossing |
| `rtl/irotrip_ctrl.sv` | The search logic |
| `logic/` | The logic for ngspice: d_cosim, the routed kit cells from the stock flow, or a held code |
| `flow/`, `scripts/flow.sh` | The logic through the stock OpenROAD flow on sky130hd (`make flow`, part of `make all`, doc/flow.rst) |
| `scripts/` | Yosys synthesis with the checks on loops and asynchronous resets (`make netlist`), the converter of a cell netlist to SPICE, the benches' clock generator |
| `layout/irotrip_core.py` | The klayout.db script that draws the divider and the comparator (`make layout`, `make layout-png`) |
| `benches/` | Whole-monitor benches, and block benches under `benches/blocks/` |
| `measure/` | Measurement code for the benches, tested in `tests/` |
| `signoff/` | The sign-off configurations (whole monitor, drawn divider, drawn comparator), the block rows under `signoff/blocks/`, the locked limits and the pending list |
| `crossings/` | Each block's shortest bench at the crossings of the ranges (`make crossings`, outside CI) |
| `model/` | The Verilog-A model (`make model`), its top level and the control blocks of its block decks (doc/model.rst) |
| `records/` | The falling trip at every held code and power-up ramps on the model (`make records`, outside CI, doc/records.rst) |
| `tests/` | pytest cases, the logic testbench and the planted faults under `tests/faults/` |
| `datasheet/` | The datasheet's runs (`make datasheet`, outside CI) and its table generator |
| `doc/` | The datasheet, design review, design failures, crossings, the flow, the model, the long records and plots |
| `doc/attempts/` | One record a design attempt at each row that stands out of reach |
