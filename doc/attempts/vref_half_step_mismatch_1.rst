Half step under mismatch, attempt 1: larger switched bottom units
=================================================================

Change
------

Every switched bottom unit of the reference cell became two parallel strings of eight pfet_01v8
(w=0.45 l=0.355 um) in place of one string of four. The unit keeps its W/L and its current and gets
four times the gate area (2.6 um2). The binary trim, the top units, the fixed units and the half-step
unit were left as committed. The aim was the bottom half of the error at the major carry, since the
step from code 15 to code 17 swaps 30 bottom units as well as 30 top units.

Runs
----

All on the schematic reference through ``signoff sim signoff/irotrip.toml``:

- ``vref_dc --corner tt --samples 8 --out build/h2/attempt1``
- ``vref_dc --corner ss_cold --samples 0 --out build/h2/attempt1_ss``
- ``vref_dc --corner ff_hot --samples 0 --out build/h2/attempt1_ff``
- ``vref_settle --corner ss_cold --samples 0 --out build/h2/attempt1_settle``

The committed cell was run the same way for comparison (``build/h2/baseline*``).

Figures
-------

====================================  ===================  ===================
Figure                                Committed cell       Attempt 1
====================================  ===================  ===================
Ratio, 3 sigma of 8 samples, tt       -0.042 to 1.204      0.116 to 0.905
Ratio over the 8 samples              0.391 to 0.958       0.394 to 0.785
Local step at mid code, 8 samples     1.05 to 2.67 mV      1.27 to 2.75 mV
Half-step drop, 8 samples             0.98 to 1.13 mV      0.97 to 1.10 mV
Nominal ratio at tt, ss_cold, ff_hot  0.518, 0.562, 0.465  0.502, 0.543, 0.449
vref_settle at ss_cold                45.0 us              71.7 us
vref_settle_step at ss_cold           44.4 us              no value
vref_capture at ss_cold               1.62 mV              4.09 mV
Cell current at ff_hot                194.2 nA             195.0 nA
====================================  ===================  ===================

The local step's standard deviation fell only from 0.58 to 0.49 mV, which points to the bottom units
as the smaller part of the error at the carry.

What else it broke
------------------

vref_capture, met by the committed cell, was missed at 4.09 mV against 2 mV (the 16 to 24 step).
vref_settle_step gave no value, because the 15 to 16 step did not settle to 0.1 mV within its 80 us
window. The doubled strings add internal nodes that the output must charge at every code change.
Every vref_dc row stayed met at tt, ss_cold and ff_hot. The whole-monitor benches were not run.

Outcome
-------

The row was missed and a met row was broken. The cell was restored to its committed state.
