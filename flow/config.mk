# Hawtrak trim register flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
HAWTRAK_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hawtrak_trim
export DESIGN_NICKNAME = hawtrak_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(HAWTRAK_ROOT)/rtl/hawtrak_trim.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Floorplan
# The die is fixed rather than sized by utilisation, so the met4 and met5 straps of the stock grid fit.
# The core corners sit on the site and row grid.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.06 5.44 44.62 43.52
export PLACE_DENSITY = 0.5

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
