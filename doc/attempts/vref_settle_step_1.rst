One-code settling, attempt 1: smaller bias-sense replica
========================================================

Change
------

The comparator's bias-sense replica, whose channel sits on the reference during the search, was
cut from w=12 l=3 um to w=1 l=3 um. It was about 205 fF of the reference's load of about 0.6 pF. The
reference cell was not changed.

Run
---

The reference's block settling bench at ss_cold, schematic, as recorded in Design failures
(Reference, "Reference settling at ss_cold, 55 us against 20 us"). The number of mismatch samples
was not recorded.

Figures
-------

The bench then had only the largest step, from code 0 to 16, which went from 55.4 to 52.1 us. The
one-code steps that vref_settle_step judges were added later, so no figure for this row was
recorded in this attempt.

What else it broke
------------------

No broken row was recorded.

Outcome
-------

The settling stayed far above the limits, because the reference's own 302 fF over about 21.5 nS set
the time constant. The smaller replica was kept.
