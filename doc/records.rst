Long records
============

Written by ``make records`` (records/run.py) on 2026-12-22 from one run of ``signoff sim records/records.toml record_codes record_ramps --corner tt --samples 0 --out build/records -j 1``, which exited with 0 (1 for a missed row or a failed run). The transistor figures come from the schematic cells with the divider and the comparator extracted from their layout. The model figures come from the Verilog-A model, whose parameters that same run took from the reference, divider and comparator block decks at the typical corner.

Falling trip at every code
--------------------------

Each code is held on the transistors and on the model, and the supply falls at 2 mV/ms from 30 mV above the trip that the model predicts to 30 mV below it.

====  ===============  =========  ===========================  =====
Code  Transistors (V)  Model (V)  Model less transistors (mV)  Edges
====  ===============  =========  ===========================  =====
0     1.52925          1.52885    -0.40                        1 / 1
1     1.53624          1.53589    -0.35                        1 / 1
2     1.54317          1.54291    -0.26                        1 / 1
3     1.54995          1.54975    -0.20                        1 / 1
4     1.55669          1.55652    -0.18                        1 / 1
5     1.56312          1.56317    0.05                         1 / 1
6     1.56985          1.56975    -0.10                        1 / 1
7     1.57633          1.57623    -0.10                        1 / 1
8     1.58281          1.58271    -0.10                        1 / 1
9     1.58907          1.58906    -0.01                        1 / 1
10    1.59539          1.59540    0.01                         1 / 1
11    1.60170          1.60170    -0.00                        1 / 1
12    1.60799          1.60797    -0.02                        1 / 1
13    1.61421          1.61419    -0.02                        1 / 1
14    1.62020          1.62042    0.22                         1 / 1
15    1.62653          1.62663    0.10                         1 / 1
16    1.63273          1.63288    0.15                         1 / 1
17    1.63894          1.63906    0.12                         1 / 1
18    1.64518          1.64536    0.18                         1 / 1
19    1.65128          1.65148    0.20                         1 / 1
20    1.65754          1.65774    0.20                         1 / 1
21    1.66378          1.66404    0.26                         1 / 1
22    1.67007          1.67037    0.30                         1 / 1
23    1.67638          1.67666    0.28                         1 / 1
24    1.68273          1.68305    0.32                         1 / 1
25    1.68916          1.68944    0.28                         1 / 1
26    1.69562          1.69590    0.28                         1 / 1
27    1.70207          1.70238    0.31                         1 / 1
28    1.70861          1.70899    0.38                         1 / 1
29    1.71529          1.71562    0.33                         1 / 1
30    1.72199          1.72236    0.37                         1 / 1
31    1.72875          1.72908    0.33                         1 / 1
====  ===============  =========  ===========================  =====

.. image:: records_codes.png

Power-up ramps on the model
---------------------------

The supply rises from 0 V with EN tied to it and the clock running until 1 ms after the ramp, then steps to 1.69 V and falls at 2 mV/ms. The model searches with the logic in d_cosim (Icarus).

=========  ==========  =============  ====  =========================  ================  =======
Ramp (ms)  Calibrated  CAL_DONE (ms)  Code  RST_N/VDD before CAL_DONE  Falling trip (V)  CPU (s)
=========  ==========  =============  ====  =========================  ================  =======
1          yes         1.250          14    0.00048                    1.62044           0.4    
10         yes         9.260          14    0.00081                    1.62044           1.9    
100        yes         91.950         14    0.00058                    1.62044           16.2   
=========  ==========  =============  ====  =========================  ================  =======

The CPU time is that of ngspice with Icarus for each ramp deck alone.

Rows as judged
--------------

::

   record_codes tt: worst_error_mv=0.401, codes_without_one_edge=0
   record_ramps tt: calibrated_1ms=1, search_code_1ms=14, fall_edges_1ms=1, trip_fall_v_1ms=1.6204, cpu_s_1ms=0.44, calibrated_10ms=1, search_code_10ms=14, fall_edges_10ms=1, trip_fall_v_10ms=1.6204, cpu_s_10ms=1.86, calibrated_100ms=1, search_code_100ms=14, fall_edges_100ms=1, trip_fall_v_100ms=1.6204, cpu_s_100ms=16.19
   row record_codes_error, met on the schematic: 0.401 mV (at most 10) at tt
   row record_codes_edges, met on the schematic: 0 (at most 0) at tt
   row record_ramp_1ms, met on the schematic: 1.62044 V (at least 1.58, at most 1.66) at tt
   row record_ramp_10ms, met on the schematic: 1.62044 V (at least 1.58, at most 1.66) at tt
   row record_ramp_100ms, met on the schematic: 1.62044 V (at least 1.58, at most 1.66) at tt
   Not a sign-off. Schematic of irotrip_bias, irotrip_por, irotrip_vref, irotrip_mux, irotrip_reset and 3 more; runs in build/records/spec
