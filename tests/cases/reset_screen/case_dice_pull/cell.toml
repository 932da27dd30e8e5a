# ----------------------------------------------------------------------------
# cell.toml  case_dice_pull recipe
# ----------------------------------------------------------------------------
# The DICE storage cell with a reset pull device on n1, whose drain is placed
# right beside the NMOS drain of n3, the other node of its pair.

[cell]
function = "n1 = n3"
drive    = 1

[pins]
n1  = 1
rst = 4
n3  = 8

[place]
nmos = [["XN1"], ["XN2"], ["XN3"], ["!XN_rst"], ["XN4"]]
pmos = [["XP1"], ["XP2"], ["XP3"], ["XP4"]]

[route]
layers = ["Metal1", "Metal2"]

[sensitive]
pairs   = [["n1", "n3"], ["n2", "n4"]]
latches = [["n1", "n2", "n3", "n4"]]
