# rca8's kit-only twin on ORFS's ihp-sg13g2 platform: `make block BLOCK=rca8_kit`. The same RTL,
# SDC and die as rca8 (its files, read in place), the kit's cells alone, synthesised freely
# (no adder map): the comparison of rca8 against what ORFS makes of the same adder.
export DESIGN_NAME     = rca8
export DESIGN_NICKNAME = rca8_kit
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(dir $(DESIGN_CONFIG))../rca8/rca8.v
export SDC_FILE      = $(dir $(DESIGN_CONFIG))../rca8/constraint.sdc

# rca8's die and core
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5

# none of the ufa_sg13g2 views: `make block` writes the settings without them
export UFA_KIT_ONLY = 1

# the kit's views from libs.ref, the repair corners and margins and ABC's driver and load,
# written by `make block` from ../shared/spec/blocks.yaml
include $(UFA_LIBRARY_MK)
