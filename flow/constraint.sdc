# Controller at 250 MHz
current_design coprail_ctrl
source /opt/signoff/sdc.tcl

create_clock -name clk -period 4.0 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]

# StrongARM decision
# The comparator fires on the falling edge and its latch settles within 1 ns (940 ps at ss,
# 1.14 V, 100 C), so cmp is timed from the falling edge.
set_input_delay {*}$outside -clock_fall -max 1.0 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0.1 [get_ports cmp]

# reset released on a clock edge
set_input_delay {*}$outside -max 1.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

# Asynchronous commands
# Each goes to the first stage of its synchroniser alone. The bound keeps that wire short, so the
# synchroniser sees the command early in the cycle, and these paths have no hold check.
set asynchronous [get_ports {en in_range src1 src2 snk1 snk2}]
set_max_delay 1.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# Codes and commands to the analog blocks, settled within 1 ns of the edge
set_output_delay {*}$outside -max 3.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
