# ----------------------------------------------------------------------------
# cell.toml  case_inv_long recipe
# ----------------------------------------------------------------------------

[cell]
function = "Y = !A"
drive    = 1

[pins]
A = 1
Y = 3

[place]
nmos = [["XN0"]]
pmos = [["XP0"]]
