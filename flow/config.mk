# The logic of Slorq (top pll_ctrl) through the stock OpenROAD flow on sky130hd.
# Run by flow/run_flow.sh, which passes DESIGN_CONFIG (this file) and
# WORK_HOME (under build/): nothing is written into the flow or the sources.

# This file's folder (flow/) and the project's root, absolute, so that the
# flow may run from any folder.
FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = slorq_logic
export PLATFORM        = sky130hd

# The RTL: the Makefile's LOGIC_RTL, the one list of the logic's files (the
# real-number models under rtl/model/ are not part of it).
LOGIC_RTL := $(shell sed -n 's/^LOGIC_RTL *:= *//p' $(PROJECT_ROOT)/Makefile)
ifeq ($(strip $(LOGIC_RTL)),)
  $(error no LOGIC_RTL list in $(PROJECT_ROOT)/Makefile)
endif
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/,$(LOGIC_RTL))
# The RTL is SystemVerilog (a package, enums, always_ff): the flow's own
# synthesis reads it through its slang front end, so the flow reads the
# sources themselves and no converted copy is kept beside them.
export SYNTH_HDL_FRONTEND = slang

export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Two corners, so that the flow repairs setup at the slow one and hold at
# the fast one (with one corner it repairs only the typical one). The
# specification's slow corner is ss, 1.71 V, 85 C and its fast one ff,
# 1.89 V, -40 C; the kit's nearest Liberty outside them is taken, a lower
# supply and hotter for slow (ss, 1.60 V, 100 C), a higher supply for fast
# (ff, 1.95 V, -40 C). Synthesis maps with the platform's typical Liberty.
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair targets beyond zero slack (ns), so that what the router's
# parasitics add after the last repair does not take the slack below zero.
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# A small block in a loose core: at 35 % and a density of 0.55 the router
# took seven iterations to clear its met1 shorts (475 at the first); at
# 20 % and 0.40 it clears them in five (docs/failures/flow-runtime.md).
# With the spread-spectrum mode's logic (about 5,600 cells) and the
# router's own pin access (below) the flow took 19.5 and 19.7 minutes of
# one core in two runs (5_1_grt 226 and 221 s, 5_2_route 864 and 888 s)
# and the final utilisation, after the flow's buffers and tap cells, was
# 24.3 %.
export CORE_UTILIZATION = 20
# PLACE_DENSITY 0.38: taken when the netlist at 0.40 (with the register
# map's regenerated reset values) stopped in detailed routing on an antenna
# diode, which 0.38 avoided on that netlist
# (docs/failures/flow-antenna-diode-pin-access.md). That stop came from the
# reused pin access (below), not from the density; 0.38 is kept (0.40 was
# not run again on the present logic).
export PLACE_DENSITY    = 0.38
export TNS_END_PERCENT  = 100

# The detailed router computes its own pin access (the stock behaviour).
# The stock flow computes pin access before global routing too, and the
# router could reuse that (-no_pin_access, about 4 minutes of one core
# saved on the logic before the spread-spectrum mode,
# docs/failures/flow-runtime.md), but the antenna repairs insert diodes
# after it, global routing's before detailed routing and the router's own
# between its runs: a reused access has no points on a diode's pin, and
# detailed routing stopped on it (DRT-0218 "guide is not connected to
# design"; an assertion in GuideProcessor::coverPins, signal 6:
# docs/failures/flow-antenna-diode-pin-access.md,
# docs/failures/ssc-flow-antenna-diode-fb.md). Every antenna repair of
# the stock flow runs. The cost: pin access runs before global routing
# and at the start of each detailed_route, about 3 minutes of one core each
# on the present logic (three times where the post-routing repair inserts a
# diode). The arguments are the stock ones (DETAILED_ROUTE_ARGS replaces
# the whole list).
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
