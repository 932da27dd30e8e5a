# ----------------------------------------------------------------------------
# cell.toml  case_dice_metal2 recipe
# ----------------------------------------------------------------------------
# The storage cell of the DICE flip-flop, every transistor on its own
# island, routed in Metal1 and Metal2.

[cell]
function = "n1 = n3"
drive    = 1

[pins]
n1 = 1
n3 = 8

[place]
nmos = [["XN1"], ["XN2"], ["XN3"], ["XN4"]]
pmos = [["XP1"], ["XP2"], ["XP3"], ["XP4"]]

[route]
layers = ["Metal1", "Metal2"]
