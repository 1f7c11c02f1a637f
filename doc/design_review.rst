Design review
=============

The plan was reviewed twice before design, each time against the requirements and the plan alone. The
reviews worked concrete cases through the plan and kept only faults that a case could show. The fixes
are in the circuits, the logic and the benches, and each row names the test or run that covers it. Where
that run does not exist yet, the row says so, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Three cycles a bit with the comparator sampled about 10 us after a code change. At ss and 0 C
       the reference and comparator have not settled, and a behavioural model of the search gave trip
       errors of -51 to +45 mV.
     - high
     - Four cycles a bit, comparator captured 30 us after each code change. The comparator must resolve
       1 mV within 25 us at ss and 0 C.
     - ``comparator_resolution``; ``search_cycles``, ``function`` and ``trip_fall``; the logic
       testbench (``logic_bench``), whose comparator model takes up to 25 us to settle.
   * - D2
     - CAL_DONE rose in the cycle the mux returned to the divider, so RST_N followed the last VCAL
       decision. With the supply parked at 1.56 to 1.61 V, or at 1.63 V between the trips, reset was
       released below the rising trip.
     - high
     - After the search the mux returns to the divider with the hysteresis forced on, and CAL_DONE
       rises only on a fresh decision above the rising trip (see E2 and E5, which replace the one-cycle
       code-31 pulse of the first fix).
     - ``parked_reset`` at 1.58 V and 1.63 V, every corner.
   * - D3
     - EN low or a bias_ok glitch after start-up cleared the trim, and the new search ran against a
       missing VCAL or never started with the clock stopped.
     - medium
     - TRIM and CAL_DONE clear only at power-on. EN low forces RST_N low without a clock and keeps the
       code. A search that ends at code 0 or 31 is repeated with CAL_DONE low.
     - ``en_toggle_code`` (monitor bench, EN toggled after VCAL removal and clock stop); ``step_bias_ok``;
       the logic testbench's EN and missing-VCAL cases. The planted fault ``en_clears_held_code``
       must be caught by the logic testbench.
   * - D4
     - The trip bench's same-sample check compared references at 27 C and at 0 or 70 C, which differ by
       drift, and decks that differ in any element can redraw the mismatch.
     - medium
     - Both decks of the trip bench share one transistor netlist and print a 27 C signature. The bench
       fails if the signatures differ by more than 0.1 mV.
     - The trip bench's own failure path; ``tests/test_trip.py`` covers a garbled signature and the
       shared netlist.
   * - D5
     - On the 1 ms ramp the supply still rises after passing 1.2 V, so settling against the final value
       reads wrong. Bridges with a gap between thresholds fed the logic an unknown reset.
     - medium
     - Settling is taken against the DC value at the same supply, and 0 if already inside. Bridges into
       the logic use one threshold. The idle bench powers up the kit-cell logic at transistor level.
     - ``startup_bias``, ``startup_reset``, ``idle_reset``; ``logic_reset``, whose Icarus run drives
       unknown bias_ok and EN before a clean release.
   * - D6
     - A trim that moves UT ln(ratio) adds PTAT drift, and with 4 mV steps the end codes drifted by
       up to 27 mV at 70 C.
     - medium
     - Complementary width trim with steps of 0.5 to 2.5 mV, a range of at least +-31 mV, a half-step
       element during calibration and zero TC at the mean code.
     - Reference block rows (steps, range, half step); ``trip_fall`` at 0 and 70 C with mismatch.
   * - D7
     - Ramps of 50 mV/ms added 8 to 12 mV of comparator and divider lag to each trip, and the reference's
       line change between the calibration supply and 1.62 V was unbounded.
     - medium
     - Trips are approached at 2 mV/ms. The reference's line change is held to 1 mV from 1.95 to 1.62 V.
     - The approach of the monitor, trip and untrimmed benches; reference line row.
   * - D8
     - The model row compared two independent searches, which can land one code apart.
     - medium
     - The model's trip is taken at the code that the transistor search kept.
     - ``model_trip`` (model bench at tt: the transistor search's kept code held on the model and on
       the transistors); the model's own search code is printed apart as ``model.search_code``.
   * - D9
     - pfet_01v8 units of small W/L give the tap tens of megohms, and the n-well capacitance of the
       lower units skews the capacitive divider, so the tap lags a fast supply step.
     - medium
     - Units of W/L in the hundreds and balancing capacitors to VDD on the tap and middle node.
     - Divider block rows (ratio, tap settling at ss_cold); ``reset_delay`` at ss_cold.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A load dip to 1.2 V during the first bit test starves the comparator, which reports low. The top
       bit is cleared, the search ends at code 15 instead of 26, and the trip is kept near 1.55 V until
       power-off.
     - high
     - After the search, with VCAL still selected, code k-1 must read high and code min(k+2, 31) must
       read low, 4 cycles each. Otherwise the sequence returns to the settle step.
     - ``dip_trip`` (whole monitor, 50 us at 1.2 V across the capture of the top bit, every corner);
       the logic testbench's supply-dip and VCAL-spike cases.
   * - E2
     - A 100 ms power-up at ss and 0 C starts the search as soon as the supply passes the code-0 trip,
       at 1.45 to 1.53 V, where the comparator's tail has little headroom.
     - high
     - CAL_DONE rises only if the comparator, with the kept code restored and the hysteresis forced on,
       reports the supply above the rising trip. Otherwise the search is repeated.
     - ``parked_reset``; the logic testbench's slow-ramp case; ``slow_ramp_trip``, the model's search
       and falling trip after a 100 ms power-up ramp at tt (model_ramp bench), whose parameters the
       same run takes from the extracted comparator and the block decks.
   * - E3
     - EN may fall in the middle of the search, or VCAL may still be settling after a new power-on, and
       a search that ends between codes 1 and 30 is kept.
     - high
     - While CAL_DONE is low, EN low clears the search asynchronously and EN high starts a new one. After
       CAL_DONE falls the chip must hold EN low until VCAL has settled (a rule of the port).
     - ``restart_trip`` (whole monitor, EN low and VCAL at 0 V after the top bit is kept, every
       corner); the logic testbench's EN case.
   * - E4
     - The trim range left no room for the comparator's offset, whose size the plan did not limit. A
       part whose search ends at code 31 is taken as missing VCAL and never leaves reset.
     - high
     - The comparator's offset has a row of its own, and codes 1 to 30 must cover the reference's corner
       spread with 3-sigma reference and comparator mismatch.
     - Comparator offset row (block bench, 8 samples); reference range row.
   * - E5
     - The one-cycle code-31 pulse may leave the comparator high at ss and 0 C with a high kept code,
       so hysteresis never applies and reset rises at 1.63 V below the rising trip.
     - medium
     - The pulse is removed. From the mux's return to the divider until CAL_DONE rises the hysteresis is
       forced on regardless of the comparator's output.
     - ``parked_reset`` at 1.63 V; ``hysteresis``.

After the first whole circuit
-----------------------------

The landed circuit was run on cases that no bench held, and eight faults were found. The fixes are in
the circuits, the logic and the benches below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - After calibration, with VCAL removed and the clock stopped, a 200 us dip to 1.2 V at ss_cold
       (1.1 V at tt, 1.0 V at ff_hot) cleared CAL_DONE and TRIM, because bias_ok was the logic's
       power-on reset, and RST_N stayed low for good.
     - high
     - A power-on clear cell, ``irotrip_por``, clears the held code and CAL_DONE alone. Its output falls
       at 0.62 to 0.68 V and rises at 0.71 to 0.79 V. bias_ok and EN act on the search only.
     - ``brownout_*`` rows (dips to 1.2, 1.0 and 0.9 V keep the code and release RST_N, a dip to 0.3 V
       clears both, every corner); ``por_*`` block rows; the logic testbench's brown-out cases and the
       ``logic_*_kept`` and ``logic_*_cleared`` rows.
   * - F2
     - At ss_cold half of 8 mismatch samples never finished calibrating at 100 kHz, and the nominal
       sample failed at 120 kHz, because the reference settled over about 80 us and the search kept
       wrong bits.
     - high
     - The logic pre-settles the reference at code 16 for two cycles after the code-0 supply check,
       and bit 3 gets one more cycle (see H2), so the search takes 40 cycles. The divider was cut to
       leave the reference more current, and the reference's natives were shortened behind a native
       cascode that holds their drains, which took its settling at ss_cold from 69 to 46 us. The
       reference's own settling rows stay missed (see G1).
     - ``search_cycles_clock`` and ``function_clock`` at 80 and 120 kHz, every corner;
       ``search_cycles_mismatch`` and ``function_mismatch``, 8 samples at ss_cold and 120 kHz;
       ``vref_settle``, ``vref_settle_step`` and ``vref_capture``.
   * - F3
     - With 20 ns clock edges the kit-cell logic at transistor level never raised CAL_DONE.
     - high
     - The cause was numerical (failure notes): ngspice crossed the buffered clock edge in one long
       step, in which a flop saw its next data with its own clock edge. The benches' 20 ns clock edges
       now carry a PWL corner every 1 ns along the whole edge. The logic they simulate is the
       stock flow's routed netlist, with its clock tree and wire capacitance.
     - ``logic_cells_*`` at tt, ss_cold and ff_hot and the idle rows at tt and ff_hot, all with 20 ns
       clock edges; the flow rows for hold slack.
   * - F4
     - The monitor drew 1447 nA at ff_hot, 1255 nA of it in the divider.
     - high
     - The divider's units were cut to 135 nA at ff_hot, with the tap held by their own balanced gate
       capacitance.
     - ``idle_current_hot`` (idle bench at ff_hot, at most 500 nA); ``divider_current``;
       ``divider_return`` and ``divider_settle``.
   * - F5
     - The logic derived an asynchronous reset from cal_done, which that reset cleared.
     - medium
     - Asynchronous clears come from the por_n and EN pins only. Synthesis fails the build when a flop
       output reaches an asynchronous reset or set pin.
     - ``make netlist`` (scripts/synth_ctrl.tcl); ``flow_violations``, whose count includes any flop
       output that reaches a clear or set in the routed netlist; ``logic_bench``.
   * - F6
     - A width trim's step grows with temperature, so a range at 0 C and a step bound at 70 C could not
       both hold.
     - low
     - Range and steps of 0.5 to 2.5 mV are judged at 27 C, steps at 0 and 70 C against 4 mV, and the
       cover at each corner's own temperature.
     - ``vref_range_*``, ``vref_step_*``, ``vref_cover_*``; ``trip_fall``.
   * - F7
     - A 5 us glitch to 1.50 V did not assert reset at ss_cold.
     - note
     - None needed. The datasheet gives the shortest glitch that asserts reset against its depth. On
       the present circuit a glitch to 1.50 V asserts after 3 us at the bottom at ss_cold and 1 us at
       tt, so the 5 us of this finding no longer holds.
     - Datasheet glitch runs (``make datasheet``, bench ``glitch`` at tt and ss_cold, divider and
       comparator extracted), doc/datasheet_glitch.png.
   * - F8
     - RST_N chattered at the trips, four pulses within 4 us at the falling trip at tt, and the
       measurement took the first edge.
     - high
     - The comparator's second stage is regenerative and its hysteresis is switched in the mirror
       load, away from the inputs. The monitor and trip benches count every RST_N edge and give no trip
       unless it is one.
     - ``reset_edges_rise``, ``reset_edges_fall``, ``reset_edges_early``, ``reset_edges_clock``,
       ``reset_edges_*_mismatch``, ``trip_edges``; ``comparator_*_edges_*`` and ``comparator_kick_*``;
       ``tests/test_monitor.py`` and ``tests/test_trip.py`` with chattering records.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At ss_cold and 120 kHz the capture comes 25 us after a code change, and the reference's
       settling and the comparator's decision on one step of overdrive did not fit in series.
     - high
     - The comparator's tail is raised from three to eleven bias units while calibrating, with a row on
       the offset shift between the two currents. The reference's settling is bounded by its current at
       ss_cold, which the 500 nA at ff_hot fixes, and its block rows stay missed with three recorded
       attempts.
     - ``comparator_resolution``, ``comparator_offset_shift``; ``vref_settle``, ``vref_settle_step``;
       the monitor rows at 120 kHz.
   * - G2
     - A mid-scale supply check would never pass at ss and 1.70 V for a part that needs a low code.
     - high
     - The supply check stays at code 0 with hysteresis off, and the pre-settle at code 16 follows it.
     - ``search_cycles_mismatch`` and ``function_mismatch``; ``parked_reset``; the logic testbench.
   * - G3
     - A divider cut for the hot current has a time constant of tens of microseconds at ss_cold.
     - medium
     - The tap is judged where it matters: within 1 mV 10 us after the supply step, and 25 us after the
       mux returns it from VCAL.
     - ``divider_settle``, ``divider_return``; ``reset_delay``.
   * - G4
     - With steps bounded only in size, a code held far from mid scale drifted 31 mV at the supply.
     - medium
     - Every code's drift from its 27 C value, less the mid code's, is bounded at 0 and 70 C. Wide fixed
       and narrow switched bottom units keep the trim's share nearly constant over temperature.
     - ``vref_trim_drift``; ``trip_fall`` at 0 and 70 C with mismatch.

After the drawn core
--------------------

The whole sign-off with the divider and the comparator extracted found two more faults. Both change the
architecture: a preset cell beside the divider, and one more cycle in the search.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - After a 10 us power-up ramp to 1.58 or 1.63 V at ss_cold, RST_N was released at 450 us. The
       ramp left the drawn divider's tap 79 mV above VDD/3 (parked bench at 1.58 V, divider extracted),
       through its own capacitances and the comparator's input, and its sub-nanoampere current could not
       pull it back within the search.
     - high
     - A preset cell, ``irotrip_preset``, holds the divider's midpoint and tap at thirds of VDD with a
       switched poly string while cal_mode and hyst_en are both low, from power-up until the search
       takes the comparator. It draws 163 nA at tt while on (preset bench, schematic) and only its
       switches' leakage in monitor mode.
     - ``parked_reset`` at 1.58 and 1.63 V, every corner; ``preset_tap``, ``preset_mid``,
       ``preset_release`` and ``preset_current``.
   * - H2
     - The preset's devices redrew the mismatch samples, and at ss_cold and 120 kHz one new sample kept
       a wrong bit 3: the reference crossed VCAL 12 us into its 8-code step and the comparator had not
       turned 25 us after the step (monitor bench, sample 3, divider and comparator extracted). The
       verify then failed and the search repeated for good.
     - high
     - The step to bit 3, the second largest of the search, waits one cycle more in PRESET. The search
       takes 40 cycles, the most that the specification allows.
     - ``search_cycles_mismatch``, ``function_mismatch`` and ``reset_edges_*_mismatch``, 8 samples at
       ss_cold and 120 kHz; ``search_cycles_clock``; ``logic_cells_cycles``; the logic testbench.

Through the power-on zone
-------------------------

Runs of the landed circuit with the routed kit-cell logic at transistor level found that a supply dip
could leave a mix of kept and cleared state. The fix adds a check to the held state and changes the
power-on clear.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - After calibration, with VCAL removed and the clock stopped, dips with 20 us edges held 100 us
       to 0.50 to 0.65 V at tt left por_n high, and kit flops flipped while the supply came back
       (brownout_cells at tt, dip to 0.55 V: CAL_DONE low and code 2 where the search had kept 14).
       With 200 us edges por_n was released on the slow return while the flops could still flip.
     - high
     - The held code and done flag are stored with inverted copies, and CAL_DONE is reported only
       while every pair holds opposite values. Once CAL_DONE is high the search's flops no longer
       reach the reference, the mux or the hysteresis, and the TRIM pins follow CAL_DONE. The power-on
       clear runs its detector from a memory node that keeps the bottom of a dip for a few
       microseconds after the return, clears every dip to 0.8 V or lower at tt and ff_hot before the
       supply is back, decides at most 3 us after a return edge (por_zone at ss_cold, schematic), and
       releases only above 0.95 V.
     - ``brownout_cells_*`` at every corner (dips to 0.50, 0.55, 0.65, 0.75 and 0.85 V with 20 us
       edges and to 0.50 V with 200 us edges); ``por_zone_*``; the logic testbench's held-upset and
       search-upset cases.
   * - J2
     - A calibrated part back from 0 V in 10 us at ss_cold released RST_N above 0.9 V, with the
       power-on clear left as released.
     - high
     - A capacitor from VDD lifts delay_n, and a native follower takes por_n down.
     - ``startup_reset``, ramp bench with a return; ``por_return_*``.
