Logic through the stock flow
============================

The search logic (``rtl/irotrip_ctrl.sv``) is taken through the stock OpenROAD flow scripts on
sky130hd by ``make flow``, which runs ``scripts/flow.sh`` with ``flow/config.mk`` and
``flow/irotrip_ctrl.sdc``. The flow runs unchanged from its own folder, and every file it writes
goes under ``build/flow``. Synthesis reads the SystemVerilog with slang and keeps the 3-bit state
(``-nofsm``). The cells kept out of the project's own synthesis are kept out here too, so neither
synthesis nor timing repair uses delay cells, scan flops, latches, tristates or power-gating cells.

The flow repairs timing at two corners, both at -40 C so that they bound the logic's 0 to 70 C:

* slow: ``sky130_fd_sc_hd__ss_n40C_1v60``
* fast: ``sky130_fd_sc_hd__ff_n40C_1v95``

Hold is repaired with a margin of 0.1 ns.

Constraints
-----------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Port
     - Constraint
   * - clk
     - 8333 ns (120 kHz, the fastest clock allowed), driven by a kit buffer whose input has 20 ns
       edges. Uncertainty 0.2 ns for setup and 0.05 ns for hold.
   * - por_n, en, bias_ok, good
     - Asynchronous to the clock. At most 100 ns to the synchronisers and the clear pins, with no
       hold or removal check.
   * - trim, cal_mode, hyst_en, hyst_force, cal_done
     - Valid within 20% of the period after the clock. The analog blocks sample them cycles later.

Every cell and net has a derate of 5%, early and late.

Flow bench
----------

The ``flow`` bench (``python3 -m measure.flow``) reads the routed result and prints three figures:

* ``violations``: routing DRC errors from the detailed router's report, nets that break an antenna
  rule in the final database, nets whose pins the extracted RC network does not join or that have no
  wire, and flop outputs that reach an asynchronous clear or set.
* ``slack_slow_ns`` and ``slack_fast_ns``: the worse of the worst setup and hold slack at each
  corner, timed with only that corner's Liberty loaded, the flow's extracted parasitics, the
  project's SDC and a propagated clock.

A missing or unreadable report, or a slack that no path sets, makes the bench fail.

Results
-------

From ``signoff sim signoff/irotrip.toml flow`` on the routed logic, and the same in the whole CI run of
2026-12-22 named in the README:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - Violations
     - 0
     - at most 0
   * - Worst slack, slow corner (hold)
     - 0.662 ns
     - at least 0
   * - Worst slack, fast corner (hold)
     - 0.164 ns
     - at least 0

The worst setup slack is 97.2 ns at the slow corner, on the 100 ns bound of an asynchronous input.
The routed block has 216 cells on 81 x 81 um: 28 dfrtp_1 flops, a clock tree of three clkbuf_8
and one load inverter, 19 buf_1 at the ports and from timing repair, and 165 other gates. The flow
takes 95 s wall and 120 s of CPU with two threads.

Routed netlist at transistor level
----------------------------------

``make flow`` also turns the flow's final Verilog into ``build/irotrip_ctrl_routed.spice``: yosys
reads it with the kit's Liberty cells as boxes and ``scripts/yosys_to_spice.py`` writes kit-cell
instances, with each net's extracted wire capacitance (coupling included) lumped to VSS. Tap and
fill cells have no devices and are left out, and the flow places no decap cells.
``logic/irotrip_logic_cells.spice`` wraps this netlist, so the idle and logic_cells benches simulate
the routed logic with its clock tree. ``make netlist`` still runs the project's own synthesis, whose
checks fail the build on a logic loop or on a flop output that reaches an asynchronous pin.
