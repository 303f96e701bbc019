export DESIGN_NAME = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM = sky130hd

ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# the benches' sources, without the co-simulation wrapper
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(filter-out %/pll_logic_cosim.sv,$(sort $(wildcard $(ROOT)/rtl/*.sv)))
export SDC_FILE = $(ROOT)/flow/pll_logic.sdc
export SYNTH_ARGS = -noabc
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 20000

# corners
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# routing took up to 80 ps from the reset tree's removal checks after the repair at 50 ps
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
# keeps the edge pins on met3 clear of the last met4 strap's via stack
export CORE_MARGIN = 5
export PLACE_DENSITY = 0.55
