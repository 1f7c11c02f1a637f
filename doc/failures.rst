Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic
simulations in ngspice through ``signoff sim`` at the corner named.

Divider and comparator
----------------------

Divider current 41.5 nA instead of 30 nA
  The units were first sized in plain ngspice, but signoff starts the sky130 models with
  ``ngbehavior=hsa``, which gives multi-finger devices more current. The units were resized under
  signoff's own start-up file, from l=0.65 to l=0.75 um.

Tap off by 2.8 mV after the supply step, growing to 5.2 mV
  As ``good`` fell, the first-stage output swung 1.35 V, and the gate-drain capacitance of the inp
  devices kicked the high-impedance tap, which settles slowly at ss. The comparator's input
  capacitance also upset the capacitive balance of the divider. Cascodes were added to the pair, and
  the tap's balancing capacitor was re-trimmed from 6 x 6 um to 7.6 x 7.7 um with the mux and
  comparator attached. The tap now settles within 1 mV in about 1 us instead of 200 us.

Cascodes alone did not isolate the pair
  When the first-stage output rose, its cascode left saturation and the pair drain followed it from
  0.96 V to 1.37 V. Matched shunts (about 1/16 of each side's current, the same on both sides) now
  hold the drain within 83 mV.

Hysteresis of 14.2 mV with a 4:3 width ratio
  The pair's slope factor is about 1.9, and narrow devices carry more current per micron in this
  model. The switched hysteresis device was narrowed to w=2.5 um, which gives 10.4 mV at tt.

1 mV of overdrive took 33 us to resolve with a 20 nA tail
  The first-stage output must fall about 0.65 V on about 0.2 nA of difference current. A 30 nA tail
  (three bias units) resolves 1 mV in about 16 us at every corner.

``good`` stayed high at 0.95 V with the bias still running
  The first bias sense compared a replica against transistor leakage, and its output sat at 0.53 V,
  which reads as high at that supply. It now compares against a 5 nA sink mirrored from a local copy
  of the bias, and ``good`` stays low until the supply passes 1.25 to 1.42 V, depending on corner.
