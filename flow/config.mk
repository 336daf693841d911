# meisense_ctrl on the kit's stock OpenROAD flow (ORFS, platform sky130hd); run by flow/run_flow.sh as
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<project>/flow/config.mk      in build/flow/work
# Paths count from this file's folder, so a copy of the project builds its own design.
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = meisense_ctrl
export DESIGN_NICKNAME = meisense_ctrl
export PLATFORM        = sky130hd

# Synthesis: Yosys reads the SystemVerilog through its built-in slang front end.
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/meisense_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc

# Timing corners for placement, clock tree, repair and routing. The supply is 1.62-1.98 V over -40..125 C; the kit
# has no 125 C view and none at 1.62 or 1.98 V, so the views next to the supply's ends serve:
#   slow: ss, 1.60 V, -40 C. The slower of the two ss views at 1.60 V: inv_1, nand2_1 and dfrtp_1 are 18 %, 25 % and
#         3 % slower than at 100 C (temperature inversion at low supply).
#   fast: ff, 1.95 V, -40 C. Its flip-flops' clock-to-Q, the bulk of every hold path here, is 5 % shorter than at
#         100 C (ff_100C_1v95's gates are 7 % faster, but each hold path is a flop and at most a buffer).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold with some margin beyond zero at both corners.
export HOLD_SLACK_MARGIN = 0.1

# A small block: about 180 cells, 2,100 um2 after synthesis. At 30 % the detailed router spent five of its six minutes on two met3
# spacing violations between VDD and the DEM outputs' pins at the right edge (cleared at its 27th iteration); at
# 25 % and 35 % it routes clean in about 30 s (docs/design-notes.md).
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
