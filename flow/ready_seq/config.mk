# Ready flag on sky130hd
export DESIGN_NAME = ready_seq
export DESIGN_NICKNAME = ready_seq
export PLATFORM = sky130hd

READY_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
READY_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(abspath $(READY_FLOW_DIR)/../../rtl/ready_seq.sv)
export SDC_FILE = $(READY_FLOW_DIR)/constraint.sdc

# Repair at both ends of the supply and temperature range. The kit has no
# 1.62 V or 125 C library: ss_100C_1v60 is the nearest slow one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(READY_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(READY_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Keep out the kit cells whose layouts break licon.8a in Magic's DRC of the
# kit: the delay cells, which the resizer took as port buffers and for hold
# (hold is then mended with buffers), and a2111oi_0, which synthesis chose.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
    sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
    sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
    sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2 \
    sky130_fd_sc_hd__dlygate4sd1_1 sky130_fd_sc_hd__dlygate4sd2_1 sky130_fd_sc_hd__dlygate4sd3_1 \
    sky130_fd_sc_hd__dlymetal6s2s_1 sky130_fd_sc_hd__dlymetal6s4s_1 sky130_fd_sc_hd__dlymetal6s6s_1 \
    sky130_fd_sc_hd__a2111oi_0

# Size the die to hold one met4 and one met5 pair of the power grid
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.4
