Reference settling, attempt 2: shorter natives with the small replica
=====================================================================

Change
------

The reference's top natives were shortened from w=2.8 l=1.9 um to w=1.8 l=1.3 um, together with the
small bias-sense replica of attempt 1. This cut the cell's capacitance to 190 fF and raised the
native current at ss and 0 C. An earlier sizing of w=1.35 l=1.2 um is not counted here, since it
broke the line row at ff_hot (1.10 mV).

Run
---

The reference's block settling bench at ss_cold with its 50 fF estimated wire load, and the line
change, on the schematic, as recorded in Design failures (Reference, "Reference settling at
ss_cold, 55 us against 20 us"). The whole monitor's search was also run at every corner. The number
of mismatch samples was not recorded.

Figures
-------

======================  =========  =====
Figure                  Attempt 2  Limit
======================  =========  =====
vref_settle at ss_cold  51.8 us    20 us
Line change             0.72 mV    1 mV
Cell capacitance        190 fF     none
======================  =========  =====

The bench had no one-code steps yet, so no vref_settle_step figure exists for this attempt.

What else it broke
------------------

No broken row was recorded. The shorter natives pulled the reference down at ss_cold, so the margin
above the top of the ss_cold trim range fell from 13.9 to 10.6 mV. The whole monitor calibrated at
every corner.

Outcome
-------

The row stayed missed. A 0.5 mV settle after the largest step needs about three times the current.
The sizing was kept.
