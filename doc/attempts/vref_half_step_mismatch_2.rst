Half step under mismatch, attempt 2: segmented upper four bits
==============================================================

Change
------

trim4 to trim1 were decoded inside the reference cell into a thermometer of 15 segments. Each
segment is two top units behind one source switch and two bottom units behind one VSS switch, and
trim0 keeps its own one-unit group. The step from code 15 to code 17 then swaps one segment, four
units in all, where the binary trim swaps 60.

The decoder turns trim4 and trim3, and trim2 and trim1, into thermometers of three (NOR2, NAND2 and
inverters). Segment 4q + r is then upper(q + 1) or (upper(q) and lower(r)), made with AOI21, NOR2 or
NAND2 gates and an inverter for each of the 12 segments that are not a whole upper step. It holds 108
transistors of w=0.42 l=0.5 um, like the trim inverters, and the inverters of trim1 to trim3 were
removed. The unit devices, the half-step unit and everything else were left as committed.

Runs
----

All on the schematic reference through ``signoff sim signoff/irotrip.toml``:

- ``vref_dc --corner tt --samples 8 --out build/h2/attempt2``
- ``vref_dc --corner ss_cold --samples 0 --out build/h2/attempt2_ss``
- ``vref_dc --corner ff_hot --samples 0 --out build/h2/attempt2_ff``
- ``vref_settle --corner ss_cold --samples 0 --out build/h2/attempt2_settle``

Figures
-------

====================================  ===================  ===================
Figure                                Committed cell       Attempt 2
====================================  ===================  ===================
Ratio, 3 sigma of 8 samples, tt       -0.042 to 1.204      0.410 to 0.630
Ratio over the 8 samples              0.391 to 0.958       0.465 to 0.560
Local step at mid code, 8 samples     1.05 to 2.67 mV      1.87 to 2.14 mV
Half-step drop, 8 samples             0.98 to 1.13 mV      0.98 to 1.08 mV
Nominal ratio at tt, ss_cold, ff_hot  0.518, 0.562, 0.465  0.519, 0.574, 0.458
vref_settle at ss_cold                45.0 us              48.0 us
vref_settle_step at ss_cold           44.4 us              44.8 us
vref_capture at ss_cold               1.62 mV              1.91 mV
Cell current at ff_hot                194.2 nA             194.8 nA
====================================  ===================  ===================

The local step's standard deviation fell from 0.58 to 0.087 mV. The half-step drop's own spread
(0.041 mV) now sets most of the ratio's spread.

What else it broke
------------------

No met row was broken. Every vref_dc row stayed met at tt, ss_cold and ff_hot. vref_capture kept
0.09 mV of its margin, and the two settling rows, already missed, grew slightly. The whole-monitor
benches were not run.

Outcome
-------

The row was missed by 0.03 at its upper end. The cell was restored to its committed state.
