# ----------------------------------------------------------------------------
# cell.toml  screen recipe of rhbd_dffdicer_x1
# ----------------------------------------------------------------------------

# The [sensitive] table of the reset variant, for the screen's tests on the
# schematic in cells/ before the cell's own recipe is complete.
[sensitive]
pairs   = [["mn1", "mn3"], ["mn2", "mn4"], ["sn1", "sn3"], ["sn2", "sn4"]]
latches = [["mn1", "mn2", "mn3", "mn4"], ["sn1", "sn2", "sn3", "sn4"]]
clocks  = ["clk_n", "clk_b"]
resets  = ["rst_a", "rst_b", "rb_n", "rb_d"]
