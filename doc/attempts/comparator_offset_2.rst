Comparator offset, attempt 2: mirror length 16 um
=================================================

Change
------

The mirror devices were lengthened from 12 to 16 um, a length between those of the drawn comparator
and of attempt 1. The rest of the comparator was not changed.

Run
---

comparator_tran at ss_cold on the extracted comparator, as recorded in Design failures
(Whole monitor, "Comparator offset beyond 5 mV on the extracted comparator, three sizings"). The
sample count was not recorded. comparator_dc, which gives the offset, was not run for this sizing.

Figures
-------

================================  ================  =========  ==========
Figure                            Drawn comparator  Attempt 2  Limit
================================  ================  =========  ==========
Offset, 3 sigma of 8 samples, tt  up to 5.54 mV     not run    -5 to 5 mV
Resolution at ss_cold             14.7 us           16.0 us    15 us
================================  ================  =========  ==========

What else it broke
------------------

comparator_resolution, met by the drawn comparator, was missed at ss_cold.

Outcome
-------

Since the resolution was already lost at 16 um, the offset was not run. The drawing was kept as it
was.
