One-code settling, attempt 2: shorter natives with the small replica
====================================================================

Change
------

The reference's top natives were shortened from w=2.8 l=1.9 um to w=1.8 l=1.3 um, with the small
bias-sense replica. The cell's capacitance fell to 190 fF.

Run
---

The reference's block settling bench at ss_cold with its 50 fF estimated wire load, and the line
change, on the schematic, as recorded in Design failures (Reference, "Reference settling at
ss_cold, 55 us against 20 us"). The number of mismatch samples was not recorded.

Figures
-------

The largest step settled in 51.8 us at ss_cold, and the line change was 0.72 mV. The bench had no
one-code steps yet, so no figure for this row was recorded in this attempt.

What else it broke
------------------

No broken row was recorded. The margin above the top of the ss_cold trim range fell from 13.9 to
10.6 mV.

Outcome
-------

The sizing was kept. The settling is set by the same time constant as for the largest step.
