# times in ns, as the sky130_fd_sc_hd libraries

# clk, 250 kHz; ready takes its rise, which ends the amplify phase
create_clock -name clk -period 4000 [get_ports clk]

# input_reset, the phase generator's rst: it rises after the amplify edge and falls 0.25 to
# 0.42 us after clk rises, where the trim register and the common-mode search load
create_clock -name input_reset -period 4000 -waveform {2000 4000} [get_ports input_reset]
set_clock_latency -source -early 250 [get_clocks input_reset]
set_clock_latency -source -late 420 [get_clocks input_reset]

# trim pins: set in the amplify phase, while clk is low
set_input_delay -clock clk -clock_fall -min 0 [get_ports {trim[*]}]
set_input_delay -clock clk -clock_fall -max 2000 [get_ports {trim[*]}]

# take, the comparator's: it falls with clk as a search arms and rises eight inverters after the
# decision, 5 to 15 ns after the clk rise
create_clock -name take -period 4000 -waveform {0 2000} [get_ports take]
set_clock_latency -source -early 5 [get_clocks take]
set_clock_latency -source -late 15 [get_clocks take]

# high settles seven inverter delays before take rises and holds until the next strobe
set_input_delay -clock clk -max 2 [get_ports high]
set_input_delay -clock clk -min 1 [get_ports high]
# take's rise that captures it follows the same clk rise; by default the timer pairs it with the
# rise before and reads a hold fault
set_multicycle_path 0 -setup -from [get_ports high]

# en is asynchronous; its fall clears the flip-flops
set_input_delay -clock clk 0 [get_ports en]
set_false_path -from [get_ports en]

# the code reaches the trim array before the amplify edge, and holds until clk rises
set_output_delay -clock clk -clock_fall -max 0 [get_ports {code[*] cm_code[*] search}]
set_output_delay -clock clk -min 0 -add_delay [get_ports {code[*] cm_code[*] search}]
set_output_delay -clock clk 0 [get_ports ready]

# the largest code bit drives about 40 fF of switch gates in the trim array
set_load 0.04 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
