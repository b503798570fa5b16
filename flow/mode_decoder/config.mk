export DESIGN_NAME = mode_decoder
export DESIGN_NICKNAME = mode_decoder
export PLATFORM = sky130hd

# the project's own mapping (rtl/mode_decoder.ys) keeps the low-leakage and2b_1 and or2b_1
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/mode_decoder/mode_decoder_mapped.v
export SDC_FILE = $(PROJECT_ROOT)/flow/mode_decoder/constraint.sdc

# corners; at 1.4 V the cells are slower at -40 C than at 100 C
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan, the smallest core that holds the grid's met4 straps
export DIE_AREA = 0 0 42.32 43.52
export CORE_AREA = 5.52 5.44 36.8 38.08

# no met5 at all, which the die keeps for its own routing over the macro
export PDN_TCL = $(PROJECT_ROOT)/flow/mode_decoder/pdn.tcl
export MAX_ROUTING_LAYER = met4

# buffers on the ports would add leakage in IDDQ and drive that the static pins never need
export DONT_BUFFER_PORTS = 1

# decap cells leak in IDDQ, so the fill is plain fill cells only
export FILL_CELLS = sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8

export SKIP_REPORT_METRICS = 1
