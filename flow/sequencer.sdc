# HAYROT sequencer constraints

# Clock, 64 MHz
create_clock -name clk -period 15.625 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads of the clock generator
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [get_ports {q1 q2 q3 q4 q5}]
set_load 0.010 [get_ports qa]
set_load 0.030 [get_ports {clamp clampb}]

# Phase outputs
# The clock drivers gate CLK with these lines, so they must settle within
# 3 ns of the edge.
set_output_delay -max [expr {15.625 - 3.0}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Asynchronous clears
# PD and the power-on reset have no clock. They keep a 3 ns bound to the
# release synchroniser's clear and no hold check.
set_max_delay 3.0 -ignore_clock_latency -from [get_ports {pd por}]
set_false_path -hold -from [get_ports {pd por}]
