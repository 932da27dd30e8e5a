# ----------------------------------------------------------------------------
# cell.toml  case_buf2 recipe
# ----------------------------------------------------------------------------

[cell]
function = "X = A"
drive    = 2

[pins]
A = 1
X = 5

[place]
nmos = [["XN0"], ["XN1", "XN2"]]
pmos = [["XP0"], ["XP1", "XP2"]]
gaps = { pad = 0.52 }
