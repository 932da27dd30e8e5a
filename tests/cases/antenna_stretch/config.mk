# ----------------------------------------------------------------------------
# config.mk  rhbd_demo on a stretched floorplan, for the antenna repair
# ----------------------------------------------------------------------------
# The same source and constraints as flow/designs/rhbd_demo, without its
# clock port diode, on a die about three times as wide and tall, with the
# clock pin held in a corner. The clock net then runs about 500 um from the
# pin to the root buffer, which breaks the no-diffusion ratio of the kit's
# antenna rules, so the flow's repair must place rhbd_antenna on it.

export DESIGN_NAME = rhbd_demo
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES   = $(RHBD_BUILD)/../flow/designs/rhbd_demo/rhbd_demo.v
export SDC_FILE        = $(RHBD_BUILD)/../flow/designs/rhbd_demo/constraint.sdc
export VERILOG_DEFINES = -D RHBD_NO_PORT_DIODE

export DIE_AREA             = 0 0 600.96 599.76
export CORE_AREA            = 6.72 5.88 594.24 593.88
export PRE_IO_PLACEMENT_TCL = $(DESIGN_DIR)/io.tcl

export PLACE_DENSITY = 0.60

# The repair after global routing lifts such a net to a higher layer (a
# jumper) rather than place a diode, so it is skipped here and the net is
# left to the repair after detailed routing, which places diodes only.
export SKIP_ANTENNA_REPAIR = 1
