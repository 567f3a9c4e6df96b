# sar logic constraints

current_design sar

# clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# port drivers and loads
# comp arrives through an sg13g2_buf_1, and each output drives an sg13g2_buf_2
# whose input and wire come to about 10 fF.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports comp]
set_load 0.010 [all_outputs]

# comparator decision
# The comparator is clocked by clk and decides within 2 ns at its slowest
# corner, so comp is given 2.5 ns with its buffer. The minimum takes no
# credit for the comparator's own clock-to-output delay.
set_input_delay -max 2.5 -clock clk [get_ports comp]
set_input_delay -min 0.0 -clock clk [get_ports comp]

# DAC code and done
# The DAC and the replica have five cycles to settle before the next decision,
# but the outputs are held to one cycle less 2 ns for the kit buffer and the
# wire to the DAC switches. Nothing captures them, so hold takes no margin.
set_output_delay -max 2.0 -clock clk [get_ports {code[*] done}]
set_output_delay -min 0.0 -clock clk [get_ports {code[*] done}]

# reset release
# The bench reset is released at any time. Only startup[0] leaves its reset
# value in the first cycle after release, so a late release costs one cycle,
# and the reset net is bounded to half a period instead of timed against clk.
# The input delay gives the bound a clock to count from.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
