# Sequencer on sky130hd

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = rtl/sequencer.sv
export SDC_FILE = flow/constraint.sdc

# Outputs under build/, by relative path
export WORK_HOME = build/flow
export FLOW_VARIANT = base

# Kit corners nearest the ends of the vdd range: ss at 1.60 V and 100 C,
# ff at 1.95 V and -40 C
SEQUENCER_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# A 120 um die leaves room for the stock grid's met5 straps (27.2 um pitch),
# which a 40 um die did not (PDN-0185).
export DIE_AREA = 0 0 120 120
export CORE_AREA = 10 10 110 110
export PLACE_DENSITY = 0.3

# Write each corner's worst slack after the final report
export POST_FINAL_REPORT_TCL = flow/corners.tcl
