# Calibration logic timing

current_design offset_calibration

# Define the 20 MHz clock
create_clock -name clk -period 50 [get_ports clk]

# Set port drive and load
# Each output sees about 10 fF of DAC or trim gate and wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {cmp rst_n track load preset[*]}]
set_load 0.01 [all_outputs]

# Port delays count from the clk pin, because the DAC and the comparator take
# clk there, ahead of the tree.

# Time cmp from the falling edge
# The comparator decides at the falling edge and q is valid 5 ns later. Its SR
# latch holds q until the next decision, so q never moves before that edge.
set_input_delay -clock clk -clock_fall -max 5 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# Time the DAC code, the trim and cmp_en to the falling edge
# The DAC and the comparator's trim settle during the high half and must be
# steady when the comparator decides, so the logic keeps 5 ns of the 25 ns and
# leaves 20 ns to the DAC.
set_output_delay -clock clk -clock_fall -max 20 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0 [all_outputs]

# Bound the asynchronous reset
# rst_n has no timing relation to clk and its release passes the two-flop
# synchroniser, so its delay is only bounded, to a tenth of the period, and
# removal is not checked.
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Leave the host settings untimed
# The host holds track, load and preset steady from before the reset release, and the
# logic reads them only after the release has passed the synchroniser.
set_false_path -from [get_ports {track load preset[*]}]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
