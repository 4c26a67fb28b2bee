# sram_seq through the kit's stock OpenROAD flow

export DESIGN_NAME = sram_seq
export DESIGN_NICKNAME = sram_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sram_seq.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# access latch with its reset on a reset pin (flow/canonicalize.tcl)
export SYNTH_CANONICALIZE_TCL = $(PROJECT_ROOT)/flow/canonicalize.tcl

# time both Liberty corners in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# small die
# The stock grid needs a core about 80 um wide for its TopMetal straps, and the core
# margin holds the platform's supply ring.
export DIE_AREA = 0 0 130 130
export CORE_AREA = 24.96 24.57 105.12 105.42
export PLACE_DENSITY = 0.5

# clock tree under Liberty's fanout limit of 8, then replaced by one buffer
# flow/post_cts.tcl removes the trees on the clock and on the latches' enable and puts
# one root buffer before the clock's sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
# The tree step's own repair would time the tree that post_cts.tcl removes and leave hold
# buffers for its insertion delay, so only post_cts.tcl repairs.
export SKIP_CTS_REPAIR_TIMING = 1

# the root buffer and the latches' enable gate that post_cts.tcl puts in
# A buf_4 charges the sinks' 20 fF and presents 3.5 fF to the clock pin, a buf_8 8 fF.
export SEQ_ROOT_BUFFER ?= sg13g2_buf_4
export SEQ_ENABLE_GATE ?= sg13g2_nor2_2

# tracks on the cells' grid
# The platform's tracks miss the cells' pitch of 0.48 by 0.42 um.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# no port buffers
# The ports face the macro's own input buffers and ctrl's gates, whose loads the macro's
# netlist carries, so the flow adds no buffer at a port.
export DONT_BUFFER_PORTS = 1
