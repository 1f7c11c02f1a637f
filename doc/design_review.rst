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
     - The model is not built yet.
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
     - ``parked_reset``; the logic testbench's slow-ramp case. The falling-trip row after a 100 ms
       ramp is not built yet, because 10,000 clock cycles through d_cosim take far longer than CI
       allows, and it stands in ``signoff/pending``.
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
