# ----------------------------------------------------------------------------
# io.tcl  clock pin of the stretched rhbd_demo in its lower left corner
# ----------------------------------------------------------------------------

set_io_pin_constraint -pin_names {clock} -region bottom:0-12
