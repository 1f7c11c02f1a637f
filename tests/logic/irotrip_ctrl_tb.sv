// Self-checking testbench of irotrip_ctrl around a behavioural model of the analog blocks.

`timescale 1ns / 1ns

module irotrip_ctrl_tb;

  localparam real CLOCK_NS = 10000.0;
  localparam real VREF_CODE0 = 0.509;  // reference at code 0, V
  localparam real VREF_STEP = 0.002;  // V per code
  localparam real HYSTERESIS = 0.010;  // at the comparator input, V
  localparam real SLOWEST_NS = 25000.0;  // comparator settling at 1 mV
  localparam real BIAS_ON = 0.8;  // bias_ok threshold, V
  localparam real POR_FALL = 0.6;  // por_n falling level, V
  localparam real POR_RISE = 0.7;  // por_n rising level, V
  localparam real COMPARATOR_MIN = 1.4;  // below this the comparator has no headroom and reports low, V

  // ANALOG STATE
  real  vdd = 0.0;
  real  vcal = 0.54;
  real  offset = 0.0;  // comparator offset, referred to the reference
  logic bias_auto = 1'b1;
  logic por_auto = 1'b1;

  // DUT
  logic       clk = 1'b0;
  logic       clock_run = 1'b1;
  logic       por_n = 1'b0;
  logic       bias_ok = 1'b0;
  logic       en = 1'b0;
  logic       good = 1'b0;
  logic [4:0] trim;
  logic       cal_mode;
  logic       hyst_en;
  logic       hyst_force;
  logic       cal_done;

  irotrip_ctrl dut (.*);

  always #(CLOCK_NS / 2) if (clock_run) clk = ~clk;

  // Icarus returns 1 from $isunknown on a concatenation even when every bit is
  // known, so unknowns are found by reduction XOR throughout.

  // BEHAVIOURAL ANALOG BLOCKS
  function automatic real reference(input logic [4:0] code, input logic calibrating);
    reference = VREF_CODE0 + VREF_STEP * code - (calibrating ? VREF_STEP / 2 : 0.0) + offset;
  endfunction

  always @(vdd or bias_auto) if (bias_auto) bias_ok = (vdd > BIAS_ON);

  always @(vdd or por_auto) if (por_auto) por_n = (vdd > ((por_n === 1'b1) ? POR_FALL : POR_RISE));

  // The comparator output follows its input after a delay that grows as the
  // overdrive shrinks, 25 us at 1 mV. An unknown control input makes it unknown.
  real pending_ns = 0.0;
  always #200 begin
    real    plus, minus, overdrive, delay_ns;
    logic   target;
    logic   hysteresis_on;
    hysteresis_on = hyst_force | (hyst_en & ~good);
    plus = cal_mode ? vcal : vdd / 3.0;
    minus = reference(trim, cal_mode) + (hysteresis_on ? HYSTERESIS : 0.0);
    overdrive = plus - minus;
    if ((^{trim, cal_mode, hyst_en, hyst_force}) === 1'bx) begin
      good = 1'bx;
      pending_ns = 0.0;
    end else begin
      target = (vdd > COMPARATOR_MIN) && (overdrive > 0.0);
      if (target === good) pending_ns = 0.0;
      else begin
        pending_ns += 200.0;
        delay_ns = SLOWEST_NS * 0.001 / (overdrive < 0.0 ? -overdrive : overdrive);
        if (delay_ns > SLOWEST_NS) delay_ns = SLOWEST_NS;
        if (delay_ns < 1000.0) delay_ns = 1000.0;
        if (pending_ns >= delay_ns || vdd <= COMPARATOR_MIN) begin
          good = target;
          pending_ns = 0.0;
        end
      end
    end
  end

  // BOOKKEEPING
  int failures = 0;
  int unknown_outputs = 0;
  logic check_unknown = 1'b0;
  logic watch_code = 1'b0;
  logic [4:0] held_code;

  task automatic fail(input string text);
    failures++;
    $display("FAIL %s at %0t ns", text, $time);
  endtask

  always @(posedge clk or trim or cal_mode or hyst_en or hyst_force or cal_done)
    if (check_unknown && (^{trim, cal_mode, hyst_en, hyst_force, cal_done}) === 1'bx) begin
      unknown_outputs++;
      check_unknown = 1'b0;  // one count per unknown episode
      $display("FAIL unknown output at %0t ns: trim=%b cal_mode=%b hyst_en=%b hyst_force=%b cal_done=%b",
               $time, trim, cal_mode, hyst_en, hyst_force, cal_done);
    end

  // Hysteresis must be off whenever the mux is on VCAL.
  always @(posedge clk)
    if (cal_mode === 1'b1 && (hyst_en !== 1'b0 || hyst_force !== 1'b0))
      fail("hysteresis on during the search");

  // Once CAL_DONE is high the code and flag hold until power-on.
  always @(trim or cal_done)
    if (watch_code && por_n === 1'b1 && (trim !== held_code || cal_done !== 1'b1))
      fail($sformatf("held code moved to %0d (cal_done %b)", trim, cal_done));

  // HELPERS
  function automatic int expected_code();
    expected_code = 0;
    for (int code = 0; code < 32; code++)
      if (vcal > reference(code[4:0], 1'b1)) expected_code = code;
  endfunction

  task automatic power_on(input real supply);
    watch_code = 1'b0;
    en = 1'b0;
    vdd = 0.0;
    clock_run = 1'b1;
    #50000;
    vdd = supply;
    #50000;
  endtask

  // Counts clock edges from EN to CAL_DONE. Returns -1 on a time-out.
  task automatic run_search(input int limit, output int cycles);
    cycles = 0;
    en = 1'b1;
    while (cal_done !== 1'b1 && cycles < limit) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    if (cal_done !== 1'b1) cycles = -1;
  endtask

  task automatic expect_done(input string name, input int cycles, input int code, input int limit);
    if (cycles < 0) fail($sformatf("%s: no CAL_DONE", name));
    else begin
      if (cycles > limit) fail($sformatf("%s: %0d cycles", name, cycles));
      if (trim !== code[4:0]) fail($sformatf("%s: code %0d, expected %0d", name, trim, code));
      if (cal_mode !== 1'b0 || hyst_en !== 1'b1 || hyst_force !== 1'b0)
        fail($sformatf("%s: done with cal_mode %b hyst_en %b hyst_force %b", name, cal_mode, hyst_en, hyst_force));
    end
  endtask

  task automatic hold_code();
    held_code = trim;
    watch_code = 1'b1;
  endtask

  // CASES
  task automatic case_normal();
    int cycles;
    power_on(1.8);
    vcal = 0.54;
    offset = 0.003;
    run_search(60, cycles);
    expect_done("normal", cycles, expected_code(), 40);
    if (reference(trim, 1'b0) - vcal > VREF_STEP / 2 || vcal - reference(trim, 1'b0) > VREF_STEP / 2)
      fail($sformatf("normal: reference %.4f V at code %0d is not centred on VCAL", reference(trim, 1'b0), trim));
    $display("case normal: %0d cycles, code %0d", cycles, trim);
  endtask

  task automatic case_enable_after_done();
    int cycles;
    power_on(1.8);
    vcal = 0.531;
    offset = 0.0;
    run_search(60, cycles);
    expect_done("enable after done", cycles, expected_code(), 40);
    hold_code();

    // VCAL removed and clock stopped, then EN toggled twice
    vcal = 0.0;
    clock_run = 1'b0;
    #100000 en = 1'b0;
    #100000 en = 1'b1;
    #100000 clock_run = 1'b1;
    #200000 en = 1'b0;
    #50000 en = 1'b1;
    #500000;
    watch_code = 1'b0;
    $display("case enable after done: code %0d", trim);
  endtask

  task automatic case_enable_before_done();
    int cycles;
    power_on(1.8);
    vcal = 0.55;
    offset = -0.002;

    // EN low in the settle window, then in the middle of the search
    en = 1'b1;
    repeat (4) @(posedge clk);
    #2000 en = 1'b0;
    #100;
    if (cal_mode !== 1'b0 || trim !== 5'd0) fail("EN low in settle did not clear the search");
    #30000 en = 1'b1;
    repeat (14) @(posedge clk);
    #3000 en = 1'b0;
    #100;
    if (cal_mode !== 1'b0 || trim !== 5'd0 || hyst_en !== 1'b0 || hyst_force !== 1'b0)
      fail("EN low in the search did not clear it without a clock edge");
    #30000;
    run_search(60, cycles);
    expect_done("enable before done", cycles, expected_code(), 40);
    $display("case enable before done: %0d cycles after the last EN, code %0d", cycles, trim);
  endtask

  task automatic case_missing_vcal();
    int cycles;
    int restarts;
    power_on(1.8);
    offset = 0.0;

    // VCAL at 0 V ends every search at code 0
    vcal = 0.0;
    restarts = 0;
    en = 1'b1;
    repeat (5) begin
      @(negedge cal_mode or posedge cal_done);
      if (cal_done === 1'b1) break;
      restarts++;
    end
    #1;
    if (cal_done === 1'b1) fail("missing VCAL: CAL_DONE rose");
    if (trim !== 5'd0) fail($sformatf("missing VCAL: code %0d after a restart", trim));

    // VCAL above the range ends every search at code 31
    vcal = 0.65;
    repeat (4) begin
      @(negedge cal_mode or posedge cal_done);
      if (cal_done === 1'b1) break;
    end
    if (cal_done === 1'b1) fail("VCAL out of range: CAL_DONE rose");

    // A later valid VCAL still calibrates
    vcal = 0.54;
    run_search(100, cycles);
    expect_done("missing VCAL", cycles, expected_code(), 100);
    $display("case missing VCAL: %0d restarts at 0 V, then code %0d", restarts, trim);
  endtask

  int searches = 0;
  real done_supply = 0.0;
  always @(posedge cal_mode) searches++;
  always @(posedge cal_done) done_supply = vdd;

  task automatic case_supply_dip();
    int cycles;
    int first;
    power_on(1.8);
    first = searches;
    vcal = 0.551;
    offset = 0.0;

    // 50 us at 1.2 V across the capture of bit 4
    en = 1'b1;
    wait (cal_mode === 1'b1);
    #5000 vdd = 1.2;
    #50000 vdd = 1.8;
    run_search(120, cycles);
    expect_done("supply dip", cycles, expected_code(), 120);
    if (searches - first < 2) fail("supply dip: the disturbed search was accepted");
    $display("case supply dip: %0d searches, code %0d", searches - first, trim);
  endtask

  task automatic case_vcal_spike();
    int cycles;
    int first;
    power_on(1.8);
    vcal = 0.52;
    offset = 0.0;
    first = searches;

    // VCAL 80 mV high across the capture of bit 4 keeps that bit wrongly
    en = 1'b1;
    wait (cal_mode === 1'b1);
    #5000 vcal = 0.60;
    #50000 vcal = 0.52;
    run_search(120, cycles);
    expect_done("VCAL spike", cycles, expected_code(), 120);
    if (searches - first < 2) fail("VCAL spike: the disturbed search was accepted");
    $display("case VCAL spike: %0d searches, code %0d", searches - first, trim);
  endtask

  task automatic case_slow_ramp();
    int cycles;
    real rising_trip;
    watch_code = 1'b0;
    en = 1'b0;
    vdd = 0.0;
    vcal = 0.54;
    offset = 0.0;
    #20000;

    // 0.1 V/ms from 0 V with EN already high, so the first searches end
    // below the rising trip
    en = 1'b1;
    fork
      begin
        while (vdd < 1.8) begin
          #1000 vdd += 0.0001;
        end
      end
      run_search(2000, cycles);
    join
    expect_done("slow ramp", cycles, expected_code(), 2000);
    rising_trip = 3.0 * (reference(trim, 1'b0) + HYSTERESIS);
    if (cycles > 0 && done_supply < rising_trip)
      fail($sformatf("slow ramp: CAL_DONE at %.3f V, below the rising trip %.3f V", done_supply, rising_trip));
    $display("case slow ramp: code %0d, CAL_DONE with the supply at %.3f V", trim, done_supply);
  endtask

  task automatic case_parked_supply();
    int cycles;
    power_on(1.63);
    vcal = 0.54;
    offset = 0.0;

    // Between the falling trip (1.62 V) and the rising trip (1.65 V)
    run_search(150, cycles);
    if (cycles >= 0) fail($sformatf("parked at 1.63 V: CAL_DONE after %0d cycles", cycles));
    vdd = 1.70;
    run_search(60, cycles);
    expect_done("parked supply", cycles, expected_code(), 60);
    $display("case parked supply: held at 1.63 V, done %0d cycles after 1.70 V", cycles);
  endtask

  task automatic case_power_on_clears();
    int cycles;
    power_on(1.8);
    vcal = 0.54;
    offset = 0.0;
    run_search(60, cycles);
    vdd = 0.5;
    #20000;
    if (trim !== 5'd0 || cal_done !== 1'b0 || hyst_en !== 1'b0) fail("power-on did not clear code and flag");
    $display("case power-on clears: code %0d cal_done %b", trim, cal_done);
  endtask

  task automatic case_unknown_reset();
    int cycles;

    // Every input unknown, then the power-on clear alone, then a clean release
    bias_auto = 1'b0;
    por_auto = 1'b0;
    vdd = 1.8;
    vcal = 0.54;
    offset = 0.0;
    por_n = 1'bx;
    bias_ok = 1'bx;
    en = 1'bx;
    #30000 por_n = 1'b0;
    #1000;
    check_unknown = 1'b1;
    #20000;
    bias_ok = 1'b0;
    en = 1'b0;
    #10000 por_n = 1'b1;
    #20000 bias_ok = 1'b1;
    #20000 en = 1'b1;
    run_search(60, cycles);
    expect_done("unknown reset", cycles, expected_code(), 40);
    #100000;
    check_unknown = 1'b0;
    bias_auto = 1'b1;
    por_auto = 1'b1;
    $display("case unknown reset: code %0d", trim);
  endtask

  task automatic case_brownout_keeps();
    int cycles;
    power_on(1.8);
    vcal = 0.54;
    offset = 0.001;
    run_search(60, cycles);
    expect_done("brown-out", cycles, expected_code(), 40);
    hold_code();

    // VCAL removed and clock stopped, then 200 us at 0.75 V, where bias_ok and
    // the comparator drop and por_n stays high
    vcal = 0.0;
    clock_run = 1'b0;
    #100000 vdd = 0.75;
    #1000;
    if (bias_ok !== 1'b0 || por_n !== 1'b1 || good !== 1'b0) fail("brown-out: the model did not drop bias_ok alone");
    #199000 vdd = 1.8;
    #100000;

    // The same dip with the clock running
    clock_run = 1'b1;
    #100000 vdd = 0.75;
    #200000 vdd = 1.8;
    #200000;
    if (trim !== held_code || cal_done !== 1'b1 || hyst_en !== 1'b1 || cal_mode !== 1'b0 || hyst_force !== 1'b0)
      fail($sformatf("brown-out: code %0d cal_done %b hyst_en %b cal_mode %b hyst_force %b after the dips",
                     trim, cal_done, hyst_en, cal_mode, hyst_force));
    watch_code = 1'b0;
    $display("case brown-out keeps: code %0d", trim);
  endtask

  task automatic case_power_on_after_done();
    int cycles;
    power_on(1.8);
    vcal = 0.54;
    offset = -0.001;
    run_search(60, cycles);
    expect_done("power-on after done", cycles, expected_code(), 40);

    // 200 us at 0.3 V with VCAL removed and the clock stopped
    vcal = 0.0;
    clock_run = 1'b0;
    #100000 vdd = 0.3;
    #1000;
    if (por_n !== 1'b0) fail("power-on after done: the model kept por_n high at 0.3 V");
    if (trim !== 5'd0 || cal_done !== 1'b0 || hyst_en !== 1'b0 || cal_mode !== 1'b0 || hyst_force !== 1'b0)
      fail("power-on after done: por_n low did not clear code and flag without a clock edge");
    #199000 vdd = 1.8;
    #100000;
    if (trim !== 5'd0 || cal_done !== 1'b0) fail("power-on after done: code or flag came back");

    // The chip holds EN low until VCAL has settled, then a new search runs
    en = 1'b0;
    vcal = 0.552;
    clock_run = 1'b1;
    #50000;
    run_search(60, cycles);
    expect_done("new search after the power-on", cycles, expected_code(), 40);
    $display("case power-on after done: code %0d after the new search", trim);
  endtask

  task automatic case_power_on_in_search();
    int cycles;
    power_on(1.8);
    vcal = 0.546;
    offset = 0.0;
    check_unknown = 1'b1;

    // por_n low for 50 us in the third bit, EN held high
    en = 1'b1;
    wait (cal_mode === 1'b1);
    repeat (9) @(posedge clk);
    #2000 vdd = 0.3;
    #100;
    if (trim !== 5'd0 || cal_mode !== 1'b0 || hyst_en !== 1'b0 || hyst_force !== 1'b0 || cal_done !== 1'b0)
      fail("power-on in the search: por_n low did not clear it without a clock edge");
    #49900 vdd = 1.8;
    run_search(60, cycles);
    expect_done("power-on in the search", cycles, expected_code(), 40);
    check_unknown = 1'b0;
    $display("case power-on in the search: %0d cycles after the supply returned, code %0d", cycles, trim);
  endtask

  task automatic case_bias_in_search();
    int cycles;
    int first;
    power_on(1.8);
    vcal = 0.537;
    offset = 0.0;
    first = searches;

    // bias_ok low for 50 us in the second bit with the clock running
    en = 1'b1;
    wait (cal_mode === 1'b1);
    repeat (5) @(posedge clk);
    #2000 vdd = 0.75;
    repeat (3) @(posedge clk);
    #100;
    if (trim !== 5'd0 || cal_mode !== 1'b0 || hyst_en !== 1'b0 || hyst_force !== 1'b0)
      fail("bias in the search: bias_ok low did not clear the search within three edges");
    #20000 vdd = 1.8;
    run_search(60, cycles);
    expect_done("bias in the search", cycles, expected_code(), 40);
    if (searches - first < 2) fail("bias in the search: the search did not start again");
    $display("case bias in the search: %0d cycles after bias_ok returned, code %0d", cycles, trim);
  endtask

  // Values forced onto flops, static since a force cannot reference an automatic
  logic [4:0] code_upset;
  logic       flag_upset;

  // A supply that returns from about 0.5 to 0.7 V can flip kit flops with por_n
  // still high. Each held flop is flipped in turn after calibration, with VCAL
  // removed and the clock stopped at CAL_DONE: CAL_DONE must fall at once with
  // the mux on the divider and no forced hysteresis, and the chip's restart must
  // calibrate again. The TRIM pins follow CAL_DONE in the top level, so the
  // search's last trial on trim is not seen outside.
  task automatic case_upset_held();
    int cycles;
    for (int flop = 0; flop < 12; flop++) begin
      power_on(1.8);
      vcal = 0.54;
      offset = 0.0005 * flop;
      run_search(60, cycles);
      expect_done("held upset", cycles, expected_code(), 40);
      vcal = 0.0;
      clock_run = 1'b0;
      #20000;
      if ((^{dut.kept, dut.kept_check, dut.done_flag, dut.done_check}) === 1'bx) fail("held upset: unknown held state");

      if (flop < 5) begin
        code_upset = dut.kept ^ (5'b00001 << flop);
        force dut.kept = code_upset;
        #1 release dut.kept;
      end else if (flop < 10) begin
        code_upset = dut.kept_check ^ (5'b00001 << (flop - 5));
        force dut.kept_check = code_upset;
        #1 release dut.kept_check;
      end else if (flop == 10) begin
        flag_upset = ~dut.done_flag;
        force dut.done_flag = flag_upset;
        #1 release dut.done_flag;
      end else begin
        flag_upset = ~dut.done_check;
        force dut.done_check = flag_upset;
        #1 release dut.done_check;
      end
      #100;
      if (cal_done !== 1'b0 || cal_mode !== 1'b0 || hyst_force !== 1'b0)
        fail($sformatf("held upset %0d: cal_done %b cal_mode %b hyst_force %b", flop, cal_done, cal_mode, hyst_force));

      // The chip sees CAL_DONE low as a new power-on
      #100000 en = 1'b0;
      vcal = 0.54;
      clock_run = 1'b1;
      #50000;
      run_search(60, cycles);
      expect_done($sformatf("search after held upset %0d", flop), cycles, expected_code(), 40);
    end
    $display("case held upset: 12 flops, each cleared CAL_DONE and calibrated again");
  endtask

  // Flops of the search flipped after calibration must not reach the outputs.
  task automatic case_upset_search();
    int cycles;
    power_on(1.8);
    vcal = 0.54;
    offset = 0.002;
    run_search(60, cycles);
    expect_done("search upset", cycles, expected_code(), 40);
    hold_code();
    vcal = 0.0;
    clock_run = 1'b0;
    #20000;
    force dut.trial = 5'b10101;
    force dut.search_cal_mode = 1'b1;
    force dut.search_hyst_force = 1'b1;
    #1 release dut.trial;
    release dut.search_cal_mode;
    release dut.search_hyst_force;
    #100;
    if (cal_done !== 1'b1 || cal_mode !== 1'b0 || hyst_force !== 1'b0 || hyst_en !== 1'b1)
      fail($sformatf("search upset: cal_done %b cal_mode %b hyst_force %b hyst_en %b",
                     cal_done, cal_mode, hyst_force, hyst_en));

    // With the clock back the search falls idle and the outputs stay
    clock_run = 1'b1;
    repeat (4) @(posedge clk);
    #100;
    if (dut.trial !== 5'd0 || dut.search_cal_mode !== 1'b0) fail("search upset: the search did not go idle");
    watch_code = 1'b0;
    $display("case search upset: code %0d held", trim);
  endtask

  task automatic report();
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
  endtask

  initial begin
    #100_000_000;
    fail("time-out, a case never finished");
    report();
    $finish;
  end

  initial begin
    case_unknown_reset();
    case_normal();
    case_enable_after_done();
    case_enable_before_done();
    case_missing_vcal();
    case_supply_dip();
    case_vcal_spike();
    case_slow_ramp();
    case_parked_supply();
    case_power_on_clears();
    case_brownout_keeps();
    case_power_on_after_done();
    case_power_on_in_search();
    case_bias_in_search();
    case_upset_held();
    case_upset_search();
    report();
    $finish;
  end

endmodule
