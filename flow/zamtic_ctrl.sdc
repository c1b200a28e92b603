# times in ns, as the sky130_fd_sc_hd libraries

# clk, 250 kHz; the synchroniser and the counter take its fall, the amplify edge
create_clock -name clk -period 4000 [get_ports clk]

# input_reset, the phase generator's rst: it rises after the amplify edge and falls 0.25 to
# 0.42 us after clk rises, where the trim register loads
create_clock -name input_reset -period 4000 -waveform {2000 4000} [get_ports input_reset]
set_clock_latency -source -early 250 [get_clocks input_reset]
set_clock_latency -source -late 420 [get_clocks input_reset]

# trim pins: set in the amplify phase, while clk is low
set_input_delay -clock clk -clock_fall -min 0 [get_ports {trim[*]}]
set_input_delay -clock clk -clock_fall -max 2000 [get_ports {trim[*]}]

# en is asynchronous; its fall clears the flip-flops
set_input_delay -clock clk 0 [get_ports en]
set_false_path -from [get_ports en]

# the code reaches the trim array before the amplify edge, and holds until clk rises
set_output_delay -clock clk -clock_fall -max 0 [get_ports {code[*]}]
set_output_delay -clock clk -min 0 -add_delay [get_ports {code[*]}]
set_output_delay -clock clk 0 [get_ports ready]

# the largest code bit drives about 40 fF of switch gates in the trim array
set_load 0.04 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
