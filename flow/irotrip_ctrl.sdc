current_design irotrip_ctrl

set period 8333.0
set asynchronous [get_ports {por_n en bias_ok good}]

# CLOCK
# 120 kHz, the fastest clock the monitor accepts
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT ELECTRICAL
# Every port meets a kit buffer of the monitor's top level, and the chip's clock has 20 ns edges.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X -input_transition_rise 20 -input_transition_fall 20 \
  [all_inputs]
set_load 0.005 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
# por_n, en, bias_ok and the comparator's decision change at any time against the clock. They keep a
# bound well inside one cycle for the synchronisers and the clear release, and no hold check.
set_input_delay 0 -clock clk $asynchronous
set_max_delay -ignore_clock_latency -from $asynchronous 100.0
set_false_path -hold -from $asynchronous

# OUTPUTS
# The trim code and mode lines drive the analog blocks, which the search samples cycles later.
set_output_delay -max [expr 0.2 * $period] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
