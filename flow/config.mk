export DESIGN_NAME = sinc3_dec
export DESIGN_NICKNAME = sinc3_dec
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MATCID_ROOT)/rtl/sinc3_dec.sv
export SDC_FILE = $(MATCID_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, repaired together
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# a sparse core leaves the detailed router few violations to repair, which halves its run time
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.45

# the cells' fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(MATCID_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MATCID_ROOT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
