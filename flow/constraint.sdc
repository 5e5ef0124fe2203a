# Cruvia logic: bench clock, neighbour budgets and the 5 % derate
current_design cruvia_logic

set clk_period 100.0
create_clock -name CLK -period $clk_period [get_ports clk]
set_clock_transition 1.0 [get_clocks CLK]
set_input_transition 1.0 [get_ports clk]

# CODE comes from a register of the user's logic on the same CLK, across the chip. We give
# that register and its route 30 ns late, 0.5 ns early (clock-to-output at the fast corner).
set code_ports [get_ports {code[*]}]
set_input_delay -max 30.0 -clock CLK $code_ports
set_input_delay -min 0.5 -clock CLK $code_ports
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $code_ports

# The selects drive switch gates, not registers. We keep 30 ns of the cycle for the
# switches and buses, so the decode has 40 ns. Loads are a few switch gates and a route.
set select_ports [get_ports {sa[*] sb[*] u[*]}]
set_output_delay -max 30.0 -clock CLK $select_ports
set_output_delay -min 0.0 -clock CLK $select_ports
set_load 0.02 $select_ports

# Enables and READY go to buffer cells and the always-on READY gate, in the same budget
set control_ports [get_ports {bias_en boost out_en ready}]
set_output_delay -max 30.0 -clock CLK $control_ports
set_output_delay -min 0.0 -clock CLK $control_ports
set_load 0.02 $control_ports

# rstn is released by pwrctl with no relation to CLK, and the two-stage synchroniser
# takes it in, so no path from it is timed. The delay only keeps the port constrained.
set_input_delay 0.0 -clock CLK [get_ports rstn]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rstn]
set_false_path -from [get_ports rstn]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
