# Timing of the trim controller at 100 MHz
current_design trim_controller

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate: every cell and wire delay, data and clock alike, is taken 5% longer
# on late paths and 5% shorter on early ones, at both corners and in every
# step of the flow that reads this file.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# The comparator answers within half a period of the strobe edge
set_input_delay -max 5.0 -clock clk [get_ports cmp]
set_input_delay -min 1.0 -clock clk [get_ports cmp]

# test, start and the trim pins are static or synchronised inside
set_false_path -from [get_ports {test start trim_a[*] trim_b[*]}]

# Detector controls and readout, with wiring to the detector and the banks
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {cmp test start trim_a[*] trim_b[*]}]
