# Controller constraints

current_design incadc_ctrl

# Clock the controller from PHI2 inverted, 16 MHz
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate every cell and net by 5% for sign-off
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive inputs and load outputs like the analog core
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# v changes once PHI1 has risen (2 ns gap) and the comparator has regenerated (2.2 ns at ss_cold)
set_input_delay -clock clk -max 5.0 [get_ports v]

# v cannot change before the shortest buffered phase gap (1.0 ns at the crossings)
set_input_delay -clock clk -min 1.0 [get_ports v]

# ready and the macro pins get the budget of v, ready going through a two-register synchroniser
set_input_delay -clock clk -max 5.0 [get_ports {ready fast rst_n}]
set_input_delay -clock clk -min 1.0 [get_ports {ready fast rst_n}]

# Switch controls settle within the 2 ns gap, before PHI1 starts the next phase
set_output_delay -clock clk -max 60.5 [get_ports {rst_int cal frc}]
set_output_delay -clock clk -min 0.0 [get_ports {rst_int cal frc}]

# code and valid leave the macro with half the period, the rest being the reader's wire and setup
set_output_delay -clock clk -max 31.25 [get_ports {valid code[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {valid code[*]}]
