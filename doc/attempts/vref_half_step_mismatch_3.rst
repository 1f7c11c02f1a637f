Half step under mismatch, attempt 3: segmented trim with a larger half-step unit
================================================================================

Change
------

The segmented trim of attempt 2 was kept, and the half-step unit grew from two strings of eight
pfet_01v8 to four strings of sixteen (w=0.45 um), four times the area at the same W/L. Three lengths
of the half-step devices were run. At the committed 0.365 um the ratio rose at every corner, and
0.35 um moved it further up, so the run that is judged used 0.372 um.

Runs
----

All on the schematic reference through ``signoff sim signoff/irotrip.toml``, each length with the
same four commands:

- ``vref_dc --corner tt --samples 8 --out build/h2/attempt3c`` (0.372 um; ``attempt3`` for 0.365 um,
  ``attempt3b`` for 0.35 um)
- ``vref_dc --corner ss_cold --samples 0 --out build/h2/attempt3c_ss``
- ``vref_dc --corner ff_hot --samples 0 --out build/h2/attempt3c_ff``
- ``vref_settle --corner ss_cold --samples 0 --out build/h2/attempt3c_settle``

Figures
-------

====================================  ===================  ===================  ===================
Figure                                Committed cell       0.365 um             0.372 um
====================================  ===================  ===================  ===================
Ratio, 3 sigma of 8 samples, tt       -0.042 to 1.204      0.484 to 0.582       0.451 to 0.542
Ratio over the 8 samples              0.391 to 0.958       0.512 to 0.552       0.477 to 0.515
Local step at mid code, 8 samples     1.05 to 2.67 mV      1.87 to 2.14 mV      1.87 to 2.14 mV
Half-step drop, 8 samples             0.98 to 1.13 mV      1.03 to 1.10 mV      0.96 to 1.03 mV
Nominal ratio at tt, ss_cold, ff_hot  0.518, 0.562, 0.465  0.532, 0.621, 0.470  0.496, 0.578, 0.442
vref_settle at ss_cold                45.0 us              52.6 us              52.8 us
vref_settle_step at ss_cold           44.4 us              46.6 us              46.7 us
vref_capture at ss_cold               1.62 mV              2.15 mV              2.15 mV
Cell current at ff_hot                194.2 nA             194.8 nA             194.8 nA
====================================  ===================  ===================  ===================

At 0.35 um the nominal ratio at tt was 0.620 and the 3 sigma range 0.564 to 0.680.

What else it broke
------------------

At 0.372 um the row is met, and so is every vref_dc row at tt, ss_cold and ff_hot. vref_capture is
missed at 2.15 mV against 2 mV at ss_cold, on the 16 to 24 step. The segmentation costs about
0.28 mV of that error (attempt 2) and the larger half-step unit about 0.25 mV. At 0.365 um the
nominal vref_half_step row was also missed at ss_cold (0.621). The whole-monitor benches were not
run.

Outcome
-------

The row was met, but vref_capture, met by the committed cell, was broken by 0.15 mV. The change was
not kept, and the cell was restored to its committed state.
