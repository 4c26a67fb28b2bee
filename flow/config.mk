# sram_seq through the kit's stock OpenROAD flow

export DESIGN_NAME = sram_seq
export DESIGN_NICKNAME = sram_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sram_seq.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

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
# The tree's two buffer levels cost 0.30 ns at slow. flow/post_cts.tcl removes them and
# puts one sg13g2_buf_8 before the 13 rising-edge flip-flops and three clock inverters.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# tracks on the cells' grid
# The platform's tracks miss the cells' pitch of 0.48 by 0.42 um.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# no port buffers
# The ports only reach the macro's own input buffers and ctrl. Without a buffer on each
# port the flow buffers only the net that drives both PRE_N and WLEN, 0.03 ns sooner at
# slow, with 60 cells in place of 81.
export DONT_BUFFER_PORTS = 1

# no XOR cells
# The kit's only XOR and XNOR come in one weak size. At slow the XOR took 0.16 ns into
# 3 fF, with a buffer of 0.18 ns after it, and 0.40 ns into both of an enable's ports
# without the buffer. Without them, synthesis decodes each enable pair as two NAND2B
# gates into a NAND2. The flip-flop that does not change holds one of the two NAND2B
# gates off, so each change of an enable still follows one flip-flop (review finding R12).
# The platform adds its own cells to this list.
export DONT_USE_CELLS = sg13g2_xor2_1 sg13g2_xnor2_1
