Verilog-A model
===============

The model (``model/irotrip.va``) stands in for the whole analog core of irotrip: divider, reference,
mux, comparator, bias, power-on clear and reset stage. ``make model`` builds it with OpenVAF into
``build/irotrip.osdi``, which a deck loads with ``pre_osdi``. ``model/irotrip_model.spice`` is a top
level with the same ports as ``top/irotrip.spice``, so the benches' ``dut.spice`` and the logic
wrappers in ``logic/`` (Icarus through d_cosim, or a held code) serve it unchanged. There are no kit
buffers in it, and a deck needs no kit models.

Equations
---------

- The tap is VDD/3 plus the divider's error.
- The reference is a 32-point table of the code, less the half step while cal_mode is high, plus its
  line change from the table's supply. The code is read from the five trim bits against half the
  supply, and the table is interpolated, so a code change is as smooth as the bits' edges.
- The mux puts VCAL or the tap on inp, and inm is the reference.
- The comparator's overdrive is inp - inm less the offset and, while hysteresis is on, less the
  hysteresis. The offset and the time constant are those of the search while the boost is on (any
  mode other than monitor mode).
- A tanh gain stage drives a first-order lag: tau x ds/dt = gain x scale x tanh(overdrive / scale) - s.
  The drive reaches far beyond the rails and the state s stops at -1 and +1, as the first stage's
  output does, so a small overdrive integrates and a large one slews.
- A steep output stage turns s into the decision. Hysteresis is on with hyst_force, or with hyst_en
  while the decision is low, so the decision feeds back on its own input and is regenerative. This is
  the continuous form that OpenVAF needs, with no cross, timer or transition.
- good is the decision while the supply is above the comparator's working level, RST_N is good and
  CAL_DONE and EN, and por_n and bias_ok rise at fixed supply levels.

Parameters
----------

The model bench sets the parameters at its corner from three block decks. Each runs the circuit of a
block bench (``vref_dc``, ``divider_dc``, ``comparator_tran``) with a control block of its own from
``model/``. The values below are from ``signoff sim signoff/irotrip.toml model --corner tt --samples 0``
with the divider and the comparator extracted.

====================  ======================================================================  ============
Parameter             Taken from                                                              tt
====================  ======================================================================  ============
vref_0 to vref_31     DC sweep of the code, cal_mode low, at the corner's supply              0.50971 to 0.57644 V
half_step             Drop at code 16 with cal_mode high                                      1.072 mV
line                  Code 16 at the corner's supply less at 1.62 V, per volt                 0.143 mV/V
tap_error             Tap less VDD/3 at 1.62 V, mux, comparator and preset on the tap         -0.116 mV
offset_search         Mean of both trips in the search at 40 mV/ms                            -0.103 mV
offset_monitor        Falling trip in monitor mode at 0.667 mV/ms, less the model's own lag   -0.198 mV
hysteresis            Rising less falling trip in monitor mode, less twice that lag           9.573 mV
gain, gain_scale      Fit of the search's decision times at 0.45, 4.5 and 30 mV               177 /V, 16.9 mV
tau_search            Same fit                                                                4.30 us
tau_monitor           Decision time in monitor mode at 10 mV, with the search's gain stage    13.2 us
====================  ======================================================================  ============

The decision times are the means of the rising and falling decisions, each from 30 mV of the other
sign. The rate 0.667 mV/ms is the tap's on the trip bench's 2 mV/ms fall. The supply levels of
por_n (0.75 V), bias_ok (1.1 V) and the comparator (1.2 V) are fixed values inside the blocks'
ranges, and the reference's settling is not modelled.

Results
-------

The model bench runs the trip bench's own calibration and hold decks on the transistors at 27 C, then
the block decks, then the model's own search with the logic in d_cosim and the model's hold deck at
the code that the transistors kept. The hold deck is the trip bench's stimulus: release at 1.72 V,
then a fall at 2 mV/ms from 1.69 V.

=====================================  ==================  ====================
Figure                                 tt                  Run
=====================================  ==================  ====================
Code kept by the transistors           14                  ``model`` bench
Code kept by the model's own search    14                  ``model`` bench
Transistors' falling trip (extracted)  1.62035 V           ``model`` bench
Model's falling trip at code 14        1.62044 V           ``model`` bench
Model less transistors                 +0.08 mV            ``model`` bench
Model's hysteresis at the input        9.55 mV             ``model_comparator``
Model's trip after a 100 ms ramp       1.62044 V, code 14  ``model_ramp``
=====================================  ==================  ====================

Over all 32 held codes the model lies within 0.40 mV of the transistors, from -0.40 mV at code 0
to +0.38 mV at code 28 (doc/records.rst, ``make records``). The trend follows the supply, since the
divider's error and the reference's line are taken at 1.62 V only.

Benches
-------

====================  ==========================================================================  ===========
Bench                 Runs                                                                         CPU at tt
====================  ==========================================================================  ===========
``model``             Trip bench's transistor decks, three block decks, model search and hold      125 s
``model_comparator``  Comparator block deck, and the model's core alone on a slow supply sweep      21 s
``model_ramp``        Three block decks, and a 100 ms power-up with the logic in d_cosim           36 s
====================  ==========================================================================  ===========

CPU times are user plus system time of ``signoff sim`` with one core, extraction included. The
``model_comparator`` bench also serves the planted fault ``comparator_hysteresis_width``, which
draws the comparator's hysteresis device twice as wide in the layout script. With the patch the
model's hysteresis is 19.56 mV against the row's 6 to 15 mV, and without it 9.55 mV.
