Reference settling, attempt 1: smaller bias-sense replica
=========================================================

Change
------

The comparator's bias-sense replica sits in triode with its whole channel on inm, which is the
reference during the search, and it was about 205 fF of the reference's load of about 0.6 pF. It was
cut from w=12 l=3 um to w=1 l=3 um. The reference cell itself was not changed (natives of w=2.8
l=1.9 um at that time).

Run
---

The reference's block settling bench at ss_cold, schematic, as recorded in Design failures
(Reference, "Reference settling at ss_cold, 55 us against 20 us"). The number of mismatch samples
was not recorded.

Figures
-------

======================  =======  =========  =====
Figure                  Before   Attempt 1  Limit
======================  =======  =========  =====
vref_settle at ss_cold  55.4 us  52.1 us    20 us
======================  =======  =========  =====

The bench had no one-code steps yet, so no vref_settle_step figure exists for this attempt.

What else it broke
------------------

No broken row was recorded. The reference's own 302 fF over about 21.5 nS of conductance still set
the time constant, so the replica was a small part of the load.

Outcome
-------

The row stayed missed. The smaller replica was kept in the comparator.
