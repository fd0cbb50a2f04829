# Sequencer on the kit's stock OpenROAD flow (make -C $FLOW_HOME DESIGN_CONFIG=this file)

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = lna_sequencer
export DESIGN_NICKNAME = lna_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/lna_sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/lna_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's integrated clock gate in place of a generic latch and AND gate. The flow keeps
# it although the platform lists it as dont_use, because the RTL instantiates it.
export VERILOG_DEFINES = -D LNA_SEQUENCER_KIT_CLOCK_GATE

# Liberty from libs.ref: the platform's own copies are an older revision
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)
export CORNERS        = slow fast

# The stock power grid needs a core of about 54 um on a side
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80

export GPL_ROUTABILITY_DRIVEN = 0
export GPL_TIMING_DRIVEN      = 0

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# CTS builds the gated tree only. The free-running clock reaches just the synchroniser and
# the clock gate, and every buffer on it would toggle through power-down.
export CTS_ARGS = -clk_nets clock_gate.gated_clk -sink_clustering_enable -repair_clock_nets \
	-distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE)

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
