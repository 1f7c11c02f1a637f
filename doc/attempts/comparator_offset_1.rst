Comparator offset, attempt 1: mirror length 20 um
=================================================

Change
------

The length of the first stage's mirror devices went from 12 to 20 um, to cut the mirror's share of
the offset. The input pair and the rest of the comparator were not changed.

Runs
----

comparator_dc at tt with 8 mismatch samples, and comparator_tran at ss_cold, both on the extracted
comparator, as recorded in Design failures (Whole monitor, "Comparator offset beyond 5 mV
on the extracted comparator, three sizings"). The sample count of the comparator_tran run was not
recorded.

Figures
-------

==================================  ================  ================  ==============
Figure                              Drawn comparator  Attempt 1         Limit
==================================  ================  ================  ==============
Offset, 3 sigma of 8 samples, tt    up to 5.54 mV     -4.75 to 3.53 mV  -5 to 5 mV
Offset shift, 3 sigma of 8 samples  -0.376 mV         0.53 mV           -0.3 to 0.3 mV
Load into inm at tt                 81.0 fF           81.0 fF           81.7 fF
Resolution at ss_cold               14.7 us           17.1 us           15 us
==================================  ================  ================  ==============

What else it broke
------------------

comparator_resolution, met by the drawn comparator, was missed at ss_cold, because the mirror's gate
area sets the pole at dio. The offset shift grew further beyond its limit.

Outcome
-------

The row was met and a met row was broken. The drawing was kept as it was.
