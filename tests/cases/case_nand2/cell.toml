# ----------------------------------------------------------------------------
# cell.toml  case_nand2 recipe
# ----------------------------------------------------------------------------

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
