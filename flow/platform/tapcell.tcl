# ----------------------------------------------------------------------------
# tapcell.tcl  end caps of the rhbd rows
# ----------------------------------------------------------------------------
# Every rhbd cell ties its own wells, so no tap is placed inside a row.
# rhbd_tap closes both ends of each row.

cut_rows
place_endcaps -left_edge rhbd_tap -right_edge rhbd_tap
