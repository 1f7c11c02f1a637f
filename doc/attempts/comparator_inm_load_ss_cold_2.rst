Comparator load on inm at ss_cold, attempt 2: second redrawing of the pair and the replica
==========================================================================================

Change
------

The input pair and the bias-sense replica, the two devices whose gates sit on inm, were
redrawn to cut the extracted capacitance into inm. In the drawn comparator the pair is A B B A, one
finger a letter, between two dummy islands on the tail, and the replica sits straight above the inm
contact so that inm is one short riser. What this drawing changed in that geometry was not
recorded.

Run
---

comparator_dc at ss_cold on the extracted comparator, as summarised in the open items of the whole
monitor. The sample count was not recorded.

Figures
-------

The three redrawings together gave 80.0 to 80.7 fF at ss_cold, against 79.0 fF. The figure of this
drawing alone was not recorded. The drawn comparator gives 80.2 fF, and the schematic alone 77.7 fF.

What else it broke
------------------

Not recorded.

Outcome
-------

The row stayed missed with every one of the three drawings. Which of them, if any, is the drawing
now in the layout (80.2 fF) was not recorded.
