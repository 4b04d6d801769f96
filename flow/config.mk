# Trim search on sky130hd
export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = sky130hd

export HUACOL_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(HUACOL_ROOT)/rtl/trim_search.sv
export SDC_FILE = $(HUACOL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# Both views lie outside the macro's own corners (ss at 1.71 V and -20 C, ff at 1.89 V and 85 C).
# At ss a lower supply and a colder die are slower, and at 1.95 V the cold ff view is the fastest.
HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.3

# Floorplan
# The die is larger than the cells need, so that the met4 and met5 straps of the stock grid land on it.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

export OR_SEED = 1
