# noatak_ctrl on ihp-sg13g2

export DESIGN_NAME = noatak_ctrl
export DESIGN_NICKNAME = noatak_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(NOATAK_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(NOATAK_ROOT)/flow/noatak_ctrl.sdc
export NOATAK_SDC = $(NOATAK_ROOT)/flow/noatak_ctrl.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# The flow's speed script does not read ABC's period. It is set to the ring's all the same,
# since the platform would otherwise take the SDC's first period, the reference's.
export ABC_CLOCK_PERIOD_IN_PS = 7500

# ABC takes the deepest path of a module as the bound for all its paths and folds shorter
# adders into ripple chains. Synthesis keeps the hierarchy, so the counters, which must add
# within half a ring period, are mapped apart from the calibration's arithmetic.
export SYNTH_ARGS = -noabc
export SYNTH_HIERARCHICAL = 1

# floorplan and placement
export CORE_UTILIZATION = 45
# At 0.60 the cells crowded the middle of the die, and detailed routing started from 5900
# violations, mostly Metal2 shorts and spacing, and took 101 minutes of CPU in CI at 6af72d9.
# At 0.50 a hand run on 2026-12-24 started from 5258, cleared them in four passes and took 70
# minutes, with setup slack +0.2494 ns against +0.1586 and hold slack +0.0555 ns against +0.0582.
export PLACE_DENSITY = 0.50
export MAKE_TRACKS = $(NOATAK_ROOT)/flow/make_tracks.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NOATAK_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05

# routing
export FASTROUTE_TCL = $(NOATAK_ROOT)/flow/fastroute.tcl

# Fill is of fill cells alone, because the platform's decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack of each corner, for the bench
export POST_FINAL_REPORT_TCL = $(NOATAK_ROOT)/flow/corner_slack.tcl
