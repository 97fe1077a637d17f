# OpenROAD-flow-scripts configuration of the sinc3 decimator on sky130hd
DECIM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DECIM_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bm_sinc3
export DESIGN_NICKNAME = bm_sinc3
export PLATFORM = sky130hd

export VERILOG_FILES = $(DECIM_FLOW)/../rtl/bm_sinc3.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DECIM_FLOW)/bm_sinc3.sdc

# slow and fast timing, as the modulator's ss and ff corners at -40 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(DECIM_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(DECIM_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export ABC_AREA = 1
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
