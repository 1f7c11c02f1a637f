Comparator offset, attempt 3: pair width 7 um
=============================================

Change
------

The width of each input pair device went from 6 to 7 um, to cut the pair's share of the offset. The
mirror and the rest of the comparator were not changed.

Run
---

comparator_dc at tt with 8 mismatch samples on the extracted comparator, as recorded in Design
failures (Whole monitor, "Comparator offset beyond 5 mV on the extracted comparator, three
sizings").

Figures
-------

==================================  ================  ================  ==============
Figure                              Drawn comparator  Attempt 3         Limit
==================================  ================  ================  ==============
Offset, 3 sigma of 8 samples, tt    up to 5.54 mV     -4.59 to 4.74 mV  -5 to 5 mV
Offset shift, 3 sigma of 8 samples  -0.376 mV         -0.26 to 0.26 mV  -0.3 to 0.3 mV
Load into inm at tt                 81.0 fF           91.6 fF           81.7 fF
==================================  ================  ================  ==============

The load at ss_cold, limited to 79.0 fF, was not recorded for this sizing. The resolution was not
recorded either.

What else it broke
------------------

comparator_inm_load_tt, met by the drawn comparator, was missed by 9.9 fF. The reference's settling
counts on that load.

Outcome
-------

The row was met and a met row was broken. The drawing was kept as it was.
