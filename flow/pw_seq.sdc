# pw_seq timing constraints

set period 10.0
create_clock -name clk -period $period [get_ports CLK]

# Derate every cell and wire delay by 5%, early and late
set derate 0.05
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# Drive the pins as the benches do
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# Synchronous inputs
# Data arrive 0.3 ns before the edge and leave 0.15 ns after it, so the setup and hold
# checks at the flops and latches hold the pins to their 0.3 ns setup and 0.15 ns hold.
set inputs [get_ports {CS WE SLEEP ADDR[*] DIN[*]}]
set_input_delay -clock clk -max [expr {$period - 0.3}] $inputs
set_input_delay -clock clk -min 0.15 $inputs

# Reset
# RST_N is asynchronous, and the wake sequence that follows it waits a cycle before READY rises.
set_false_path -from [get_ports RST_N]

# Outputs to the macro
# The macro takes them 2.0 ns after the rising edge, which leaves 3.0 ns of the 5 ns access to
# its read from WLGO to DOUT (1.3 ns in the budget at ss). A virtual clock at that
# instant also times the falling-edge outputs (ISO, and D_Q from the reopened latches) against
# the next access rather than the edge before it.
create_clock -name macro -period $period -waveform [list 2.0 [expr {2.0 + $period / 2}]]
set to_macro [get_ports {A_Q[*] D_Q[*] WLGO RD PRE_N WE_P ISO}]
set_output_delay -clock macro 0.0 $to_macro

# READY goes to the chip's logic, which takes it within half a cycle.
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports READY]
set_output_delay -clock clk -min 0.0 [get_ports READY]

# HDR_N follows SLEEP's level ahead of the edge, and the wake bench times it.
set_false_path -to [get_ports HDR_N]

# Loads of the macro's gates and wires on each output
set_load 0.020 [get_ports {A_Q[*]}]
set_load 0.010 [get_ports {D_Q[*]}]
set_load 0.060 [get_ports {PRE_N WE_P ISO}]
set_load 0.015 [get_ports {WLGO RD READY}]
set_load 0.900 [get_ports HDR_N]

# The delayed clock's branch of d_close only holds the DIN latches closed after the clock
# falls, and u_w_edge closes them at the edge. Leave that branch out of timing, or the latches'
# hold is taken from a close that never happens.
set_disable_timing -from A -to Y [get_cells u_w_hold]
