export DESIGN_NAME = invar_spur_logic
export DESIGN_NICKNAME = invar_spur_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/, synchroniser.sv mash111.sv edge_counter.sv \
	band_search.sv pump_code.sv lock_detect.sv regs.sv channel_load.sv sequencer.sv invar_spur_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/invar_spur_logic.sdc
export ABC_CLOCK_PERIOD_IN_PS = 6500

# repair and time both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# the stock tracks miss the cell grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# The stage reports feed no figure, and skipping them leaves every stage's database
# bit for bit the same (odb digests from synthesis to global route and of 6_final);
# it saves about 160 s of CPU a build.
export SKIP_REPORT_METRICS = 1

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Left to itself the tree builder takes buf_16 for every clock buffer, which
# put 1.9 mW more into the locked run's clock tree for leaves of 8 flops.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8

# decap cells break the deck when placed after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
