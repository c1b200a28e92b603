# the stock flow on the control logic; flow/run.sh sets ZAMTIC_ROOT and the corner libraries
export DESIGN_NAME = zamtic_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(ZAMTIC_ROOT)/rtl/zamtic_ctrl.sv
export SDC_FILE = $(ZAMTIC_ROOT)/flow/zamtic_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = $(ZAMTIC_SLOW_LIB)
export FAST_LIB_FILES = $(ZAMTIC_FAST_LIB)
export HOLD_SLACK_MARGIN = 0.1

# no set flip-flops, as in the netlist that make ctrl writes for the channel's transistor runs,
# where a set flip-flop behind a clock inverter glitched at the load edge
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* sky130_fd_sc_hd__dfbbp_* sky130_fd_sc_hd__dfbbn_*

# a few dozen cells; the core spans two met4 and met5 strap pitches of the stock grid
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.3
