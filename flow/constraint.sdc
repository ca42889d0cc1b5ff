# ctrl timing constraints

current_design ctrl

# The logic has no clock of its own. Its inputs come from registers of the MCU's peripheral
# bus, so every path is timed against a virtual clock of that bus at 25 MHz (40 ns).
set clk_period 40.0
create_clock -name vclk -period $clk_period

# budget the bus register and the level shifters
# Input delay covers the register's clock-to-output and the route across the chip, output
# delay the level shifter ahead of the analog blocks. The minimum input delay is the
# register's fastest clock-to-output, and the shifters need no hold time.
set_input_delay -max [expr {0.3 * $clk_period}] -clock vclk [all_inputs]
set_input_delay -min 1.0 -clock vclk [all_inputs]
set_output_delay -max [expr {0.3 * $clk_period}] -clock vclk [all_outputs]
set_output_delay -min 0.0 -clock vclk [all_outputs]

# set edges and loads
# A shifter input is one thin-oxide inverter and a 4 um by 0.45 um thick-oxide pull-down,
# about 10 fF with its wire.
set_input_transition 0.3 [all_inputs]
set_load 0.010 [all_outputs]

# derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
