# OpenROAD-flow-scripts configuration of the scan chain block on ihp-sg13g2
REPOSITORY := $(abspath $(dir $(DESIGN_CONFIG))/../..)
BLOCK := $(REPOSITORY)/block/scan_chain
SG13SEQ_LEFS := $(wildcard $(REPOSITORY)/lef/sg13seq_*.lef)

export DESIGN_NAME = scan_chain
export DESIGN_NICKNAME = scan_chain
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK)/scan_chain.v
export SDC_FILE = $(BLOCK)/constraint.sdc

# our views beside the kit's
export ADDITIONAL_LEFS = $(SG13SEQ_LEFS)
export ADDITIONAL_GDS = $(patsubst $(REPOSITORY)/lef/%.lef,$(REPOSITORY)/build/gds/%.gds,$(SG13SEQ_LEFS))
export ADDITIONAL_TYP_LIBS = $(REPOSITORY)/lib/sg13seq_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(REPOSITORY)/lib/sg13seq_slow_1p08V_125C.lib

# The platform reads SLOW_LIB_FILES only for a corner that CORNERS names.
export CORNERS = typ slow

# 20 % utilisation gives a core of about 98 um, with room for fillers between our cells and for the platform's power ring.
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.65

# Only fillers fill the rows, because decap cells have been seen to break M1.b in the kit's DRC.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 1
