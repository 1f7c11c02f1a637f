// Behavioural model of the irotrip analog core for ngspice, built with OpenVAF.

`include "constants.vams"
`include "disciplines.vams"

// Share of the way from low to high for a logic input, with the threshold at half the supply.
`define LEVEL(node) (0.5 * (1 + tanh((V(node, vss) - 0.5 * vsupply) / logic_width)))

// Weight of table point n in a linear interpolation at the continuous code.
`define HAT(n) max(0.0, 1 - abs(code - n))

module irotrip_model(vdd, vss, vcal, en, cal_done, trim0, trim1, trim2, trim3, trim4,
                     cal_mode, hyst_en, hyst_force, por_n, bias_ok, good, rst_n, tap, vref, inp, inm);

  inout vdd, vss, vcal, en, cal_done, trim0, trim1, trim2, trim3, trim4;
  inout cal_mode, hyst_en, hyst_force, por_n, bias_ok, good, rst_n, tap, vref, inp, inm;
  electrical vdd, vss, vcal, en, cal_done, trim0, trim1, trim2, trim3, trim4;
  electrical cal_mode, hyst_en, hyst_force, por_n, bias_ok, good, rst_n, tap, vref, inp, inm;
  electrical state;  // first stage of the comparator, -1 (supply low) to +1 (supply good)

  // DIVIDER
  parameter real tap_error = 0 from [-0.1:0.1];  // tap less VDD/3

  // REFERENCE
  parameter real vref_supply = 1.8 from (0:inf);  // supply of the code table
  parameter real line = 0 from [-1:1];  // reference change per volt of supply
  parameter real half_step = 0 from [0:0.01];  // drop while cal_mode is high
  parameter real vref_0 = 0.509;
  parameter real vref_1 = 0.511;
  parameter real vref_2 = 0.513;
  parameter real vref_3 = 0.515;
  parameter real vref_4 = 0.517;
  parameter real vref_5 = 0.519;
  parameter real vref_6 = 0.521;
  parameter real vref_7 = 0.523;
  parameter real vref_8 = 0.525;
  parameter real vref_9 = 0.527;
  parameter real vref_10 = 0.529;
  parameter real vref_11 = 0.531;
  parameter real vref_12 = 0.533;
  parameter real vref_13 = 0.535;
  parameter real vref_14 = 0.537;
  parameter real vref_15 = 0.539;
  parameter real vref_16 = 0.541;
  parameter real vref_17 = 0.543;
  parameter real vref_18 = 0.545;
  parameter real vref_19 = 0.547;
  parameter real vref_20 = 0.549;
  parameter real vref_21 = 0.551;
  parameter real vref_22 = 0.553;
  parameter real vref_23 = 0.555;
  parameter real vref_24 = 0.557;
  parameter real vref_25 = 0.559;
  parameter real vref_26 = 0.561;
  parameter real vref_27 = 0.563;
  parameter real vref_28 = 0.565;
  parameter real vref_29 = 0.567;
  parameter real vref_30 = 0.569;
  parameter real vref_31 = 0.571;

  // COMPARATOR
  parameter real offset_search = 0 from [-0.05:0.05];  // trip at the input, boost on
  parameter real offset_monitor = 0 from [-0.05:0.05];  // falling trip at the input, monitor mode
  parameter real hysteresis = 0.01 from [0:0.1];  // added to the rising trip while good is low
  parameter real gain = 200 from (0:inf);  // small-signal gain into the lag, per volt
  parameter real gain_scale = 0.03 from (0:1);  // input at which the gain stage saturates
  parameter real tau_search = 5e-6 from (0:1e-3);
  parameter real tau_monitor = 15e-6 from (0:1e-3);
  parameter real rail_stiffness = 1e3 from (0:inf);
  parameter real output_width = 1e-3 from (0:1);  // state swing of the regenerative output stage

  // SUPPLY LEVELS
  parameter real por_level = 0.75 from (0:2);  // por_n rises above this supply
  parameter real bias_level = 1.1 from (0:2);  // bias_ok rises above this supply
  parameter real alive_level = 1.2 from (0:2);  // comparator reports low below this supply
  parameter real supply_width = 0.01 from (0:0.5);

  // OUTPUTS
  parameter real logic_width = 0.02 from (0:0.5);
  parameter real output_resistance = 10e3 from (0:inf);
  parameter real state_capacitance = 1e-9 from (0:inf);

  real vsupply, code, code_vref, reference, tap_level, select, boost, hyst_on;
  real offset, tau, overdrive, drive, rail, decided, supply_good, alive;

  analog begin
    vsupply = V(vdd, vss);

    // REFERENCE TABLE
    code = `LEVEL(trim0) + 2 * `LEVEL(trim1) + 4 * `LEVEL(trim2) + 8 * `LEVEL(trim3) + 16 * `LEVEL(trim4);
    code_vref = vref_0 * `HAT(0) + vref_1 * `HAT(1) + vref_2 * `HAT(2) + vref_3 * `HAT(3)
          + vref_4 * `HAT(4) + vref_5 * `HAT(5) + vref_6 * `HAT(6) + vref_7 * `HAT(7)
          + vref_8 * `HAT(8) + vref_9 * `HAT(9) + vref_10 * `HAT(10) + vref_11 * `HAT(11)
          + vref_12 * `HAT(12) + vref_13 * `HAT(13) + vref_14 * `HAT(14) + vref_15 * `HAT(15)
          + vref_16 * `HAT(16) + vref_17 * `HAT(17) + vref_18 * `HAT(18) + vref_19 * `HAT(19)
          + vref_20 * `HAT(20) + vref_21 * `HAT(21) + vref_22 * `HAT(22) + vref_23 * `HAT(23)
          + vref_24 * `HAT(24) + vref_25 * `HAT(25) + vref_26 * `HAT(26) + vref_27 * `HAT(27)
          + vref_28 * `HAT(28) + vref_29 * `HAT(29) + vref_30 * `HAT(30) + vref_31 * `HAT(31);
    select = `LEVEL(cal_mode);
    reference = code_vref + line * (vsupply - vref_supply) - half_step * select;

    // DIVIDER AND MUX
    tap_level = vsupply / 3 + tap_error;

    // COMPARATOR
    // The boost is on except in monitor mode. Hysteresis is on with hyst_force, or with hyst_en while
    // the decision is low, so the decision feeds back on its own input and is regenerative.
    boost = 1 - `LEVEL(hyst_en) * (1 - `LEVEL(hyst_force)) * (1 - select);
    decided = 0.5 * (1 + tanh(V(state) / output_width));
    hyst_on = 1 - (1 - `LEVEL(hyst_force)) * (1 - `LEVEL(hyst_en) * (1 - decided));
    offset = offset_monitor + boost * (offset_search - offset_monitor);
    tau = tau_monitor + boost * (tau_search - tau_monitor);
    overdrive = V(inp, vss) - V(inm, vss) - offset - hysteresis * hyst_on;
    drive = gain * gain_scale * tanh(overdrive / gain_scale);

    // FIRST-ORDER LAG
    // The state stops at -1 and +1 like the first stage's output at its rails, so a decision after a
    // large input of the other sign always starts from a rail.
    rail = max(V(state) - 1, 0) + min(V(state) + 1, 0);
    I(state) <+ ddt(state_capacitance * V(state));
    I(state) <+ state_capacitance * (V(state) - drive + rail_stiffness * rail) / tau;

    // SUPPLY DETECTORS
    supply_good = 0.5 * (1 + tanh((vsupply - por_level) / supply_width));
    alive = 0.5 * (1 + tanh((vsupply - alive_level) / supply_width));

    // DRIVEN NODES
    I(tap, vss) <+ (V(tap, vss) - tap_level) / output_resistance;
    I(vref, vss) <+ (V(vref, vss) - reference) / output_resistance;
    I(inm, vss) <+ (V(inm, vss) - V(vref, vss)) / output_resistance;
    I(inp, vss) <+ (V(inp, vss) - (V(tap, vss) + select * (V(vcal, vss) - V(tap, vss)))) / output_resistance;
    I(por_n, vss) <+ (V(por_n, vss) - vsupply * supply_good) / output_resistance;
    I(bias_ok, vss) <+ (V(bias_ok, vss) - vsupply * 0.5 * (1 + tanh((vsupply - bias_level) / supply_width)))
                       / output_resistance;
    I(good, vss) <+ (V(good, vss) - vsupply * alive * decided) / output_resistance;
    I(rst_n, vss) <+ (V(rst_n, vss) - vsupply * alive * decided * `LEVEL(cal_done) * `LEVEL(en))
                     / output_resistance;
  end

endmodule
