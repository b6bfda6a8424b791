# stock ORFS flow for foyfront_logic on sky130hd

export LOGIC_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = foyfront_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(LOGIC_ROOT)/rtl/,sequencer.sv subadc_logic.sv sequencer_cosim.sv foyfront_logic.sv)
export SYNTH_HDL_FRONTEND = slang
# The tick comparisons are left to ABC, because the adder cells made them a
# ripple of half adders on a half-tick path.
export ADDER_MAP_FILE :=
export SDC_FILE = $(LOGIC_ROOT)/flow/foyfront_logic.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs, so it reads this one
export LOGIC_SDC = $(SDC_FILE)

# timing corners
# The kit has no ss Liberty at 1.71 V or 125 C. The slow corner is ss at
# 1.60 V and -40 C, which is slower than ss at 1.60 V and 100 C in these cells,
# and the fast corner is ff at 1.95 V and -40 C.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# power and area only
export TT_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__tt_025C_1v80.lib

# On the slow corner's paths the set flip-flops took 1.3 to 1.6 ns from clock
# to output, against 0.8 to 0.9 ns for the reset ones, so the registers that
# reset high are built from reset ones with inverters.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
                         sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 sky130_fd_sc_hd__dfbbp_1 \
                         sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

export CORE_UTILIZATION = 30
# The comparator inputs come from the sub-ADC's own buffers, and a second
# buffer here would eat into their half-tick path. The outputs are buffered
# with buf_8, which holds 70 fF to the SDC's 0.3 ns edges at the slow corner,
# because the resizer did not repair the edges at the ports (the flow's own
# pick, a delay cell, gave 0.77 ns, and buf_4 0.43 ns).
export BUFFER_PORTS_ARGS = -outputs -buffer_cell sky130_fd_sc_hd__buf_8

# repair after the tree against port budgets that count from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export OR_SEED = 7
export NUM_CORES = 2
