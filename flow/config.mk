export DESIGN_NAME = mt_cal
export DESIGN_NICKNAME = mt_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(MT_CAL_ROOT)/rtl/mt_cal.sv
export SDC_FILE = $(MT_CAL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's adder map gives the ring counter a ripple of half adders,
# too slow for 270 MHz at the slow corner, so ABC builds the increment.
export ADDER_MAP_FILE :=

# timing at both corners, repaired at both
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# about 230 cells, in a die large enough for the met4 and met5 straps
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.5
