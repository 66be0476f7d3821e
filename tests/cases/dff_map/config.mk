# Synthesis of one test design with the library's flip-flop map; DESIGN and REPOSITORY come from the command line
export DESIGN_NAME = $(DESIGN)
export DESIGN_NICKNAME = $(DESIGN)
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(REPOSITORY)/tests/cases/dff_map/$(DESIGN).v
export SDC_FILE = $(REPOSITORY)/tests/cases/dff_map/constraint.sdc

export ADDITIONAL_LEFS = $(wildcard $(REPOSITORY)/lef/sg13seq_*.lef)
export ADDITIONAL_TYP_LIBS = $(REPOSITORY)/lib/sg13seq_typ_1p20V_25C.lib
export DFF_MAP_FILE = $(REPOSITORY)/lib/sg13seq_dff_map.v

# every flop of the kit, so that nothing but the map file can place a register
export DONT_USE_CELLS += sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_dfrbpq_2 \
    sg13g2_sdfbbp_1 sg13g2_sdfrbp_1 sg13g2_sdfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfrbpq_2
