# ----------------------------------------------------------------------
# equalizer_control.sdc    Clock, derate and port budgets of the logic
# ----------------------------------------------------------------------

current_design equalizer_control

set clk_period 20.0
set budget [expr {$clk_period / 2}]

# ----------------------------------------------------------------------
# Clock and on-chip variation
# ----------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
# Jitter shortens setup only, because hold compares one edge with itself.
set_clock_uncertainty -setup 0.1  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

# Half the period is assumed to lie outside the logic at every port. The
# comparator is assumed to answer between 2 ns and 10 ns after the edge
# that strobes it, through its level shifter and latch. The customer's tap
# codes, calibration commands, pd and rst_n are assumed to come from logic
# on the same 50 MHz clock that may change them right at its edge. Each
# output's level shifter and DAC switch take the other half of the period.
set comparator [get_ports cmp]
set customer   [get_ports {tap_code* cal_start cal_tap* cal_state* pd rst_n}]

# Drivers, and the level shifters' pins with their wiring (20 fF)
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay  -clock clk -max $budget $comparator
set_input_delay  -clock clk -min 2.0     $comparator
set_input_delay  -clock clk -max $budget $customer
set_input_delay  -clock clk -min 0.0     $customer
set_output_delay -clock clk -max $budget [all_outputs]
set_output_delay -clock clk -min 0.0     [all_outputs]

# pd and rst_n clear every register at once. Until the two-stage
# synchroniser passes their release, every register but its first stage
# holds its reset value, so removal and gating-hold checks are left out.
# Setup and recovery stay.
set_false_path -hold -from [get_ports {pd rst_n}]

# pd holds the clock gate's own clock high through an OR. Its inferred
# gating check is left out, because a rise of pd clears every register
# whatever the clock does, and a fall never makes a rising edge.
set_false_path -from [get_ports pd] -to [get_pins clock_hold/B]
