# ----------------------------------------------------------------------------
# config.mk  flow settings of the rhbd_demo block
# ----------------------------------------------------------------------------

export DESIGN_NAME = rhbd_demo
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/rhbd_demo.v
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core's edges lie on whole sites and rows, where the floorplan would
# snap them anyway. The margin holds the I/O pins and the strap ends.

export DIE_AREA  = 0 0 195.84 194.04
export CORE_AREA = 6.72 5.88 189.12 188.16

export PLACE_DENSITY = 0.60
