# OpenROAD-flow-scripts configuration of the scan chain block on ihp-sg13g2
REPOSITORY := $(abspath $(dir $(DESIGN_CONFIG))/../..)
BLOCK := $(REPOSITORY)/block/scan_chain
SG13SEQ_CELLS := sg13seq_dfsbp_1 sg13seq_edfrbp_1 sg13seq_sdfsbp_1

export DESIGN_NAME = scan_chain
export DESIGN_NICKNAME = scan_chain
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK)/scan_chain.v
export SDC_FILE = $(BLOCK)/constraint.sdc

# our views beside the kit's
export ADDITIONAL_LEFS = $(SG13SEQ_CELLS:%=$(REPOSITORY)/lef/%.lef)
export ADDITIONAL_GDS = $(SG13SEQ_CELLS:%=$(REPOSITORY)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS = $(REPOSITORY)/lib/sg13seq_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(REPOSITORY)/lib/sg13seq_slow_1p08V_125C.lib

# The platform reads SLOW_LIB_FILES only for a corner that CORNERS names.
export CORNERS = typ slow

# A core of about 110 um leaves room for the platform's power ring and for fillers between our cells.
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.65

# Decap cells break Metal1 spacing in the kit's DRC, so only fillers fill the rows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 1
