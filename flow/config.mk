# ---------------------------------------------------------------------------
# config.mk                    ORFS settings for the trim logic
# ---------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# ------------------------------------------------------------- design

export DESIGN_NAME            = leycal_ctrl
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(ROOT_DIR)/rtl/leycal_ctrl.sv
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# ------------------------------------------------------------- synthesis

# The SDC holds its period in a variable, which the platform's parser
# cannot read, so ABC is given the period here.
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 250000

# ------------------------------------------------------------- corners

export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.2
export TNS_END_PERCENT        = 100

# ------------------------------------------------------------- floorplan

# The power ring needs a core of at least 100 um with 20 um around it.
export DIE_AREA               = 0 0 150 150
export CORE_AREA              = 20 20 130 130
export MAKE_TRACKS            = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl
export PLACE_DENSITY          = 0.60

# ------------------------------------------------------------- clock tree

# Liberty limits every net to a fanout of 8, the clock included.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# ------------------------------------------------------------- fill

# Decap cells break M1.b in the kit's deck.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
