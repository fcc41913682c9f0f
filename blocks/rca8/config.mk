# rca8 on ORFS's ihp-sg13g2 platform: `make block BLOCK=rca8` (it sets UFA_LIBRARY_MK).
export DESIGN_NAME     = rca8
export DESIGN_NICKNAME = rca8
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(dir $(DESIGN_CONFIG))rca8.v
export SDC_FILE      = $(dir $(DESIGN_CONFIG))constraint.sdc

# the platform's power grid needs a core of about 60 um or more (PDN-0185 below)
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5

# the ufa_sg13g2 views, the adder maps, DONT_USE and the repair corners, written by
# `make block` from lib/, this build's cell results and ../shared/spec/blocks.yaml
include $(UFA_LIBRARY_MK)
