export DESIGN_NAME = pg_test_ctrl
export DESIGN_NICKNAME = pg_test_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PG_ROOT)/rtl/pg_test_ctrl.sv
export SDC_FILE = $(PG_ROOT)/flow/pg_test_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired by the flow; the platform ships only the typical liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the met4 and met5 straps of the stock grid are 27 um apart, so the core must hold one of each
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.5
