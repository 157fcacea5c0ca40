#----------------------------------------------------------------------------------------------
# config.mk: the test-mode logic in the stock OpenROAD flow, sky130hd
#----------------------------------------------------------------------------------------------
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; benches/flow/flow.tcl sets WIGDEC_ROOT
# (the project's root) and WORK_HOME (a folder of the run), so nothing is written in FLOW_HOME.
export DESIGN_NAME = tmode
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(WIGDEC_ROOT)/rtl/,prbs7_gen.sv prbs7_check.sv err_count.sv tmode.sv)
export SDC_FILE      = $(WIGDEC_ROOT)/benches/flow/tmode.sdc

# The error counter's incrementer: Yosys's ripple of half adders (the platform's adder map)
# took 4.6 ns at the slow corner; ABC's own logic is shallower.
export ADDER_MAP_FILE :=

# About 240 cells (3000 um2 after Yosys): a small core, loosely filled, so that routing is quick.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# The flow repairs setup at the slow corner and hold at the fast one (signoff help closing).
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1
