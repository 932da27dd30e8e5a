# ----------------------------------------------------------------------------
# cell.toml  case_nand2_metal2 recipe
# ----------------------------------------------------------------------------
# The pins of case_nand2, across the gate order, routed in Metal1 and Metal2.

[cell]
function = "Y = !(A & B)"
drive    = 1

[pins]
A = 1
B = 3
Y = 4

[place]
nmos = [["XN1", "XN0"]]
pmos = [["XP1", "XP0"]]

[route]
layers = ["Metal1", "Metal2"]
