# ----------------------------------------------------------------------------
# cell.toml  proof_inv_inner recipe
# ----------------------------------------------------------------------------
# rhbd_inv_x1 stands at the outer zone edges; this one takes the inner edges,
# next to the gate pads.

[cell]
function = "Y = !A"
drive    = 1

[pins]
A = 1
Y = 3

[place]
nmos   = [["XN0"]]
pmos   = [["XP0"]]
anchor = "inner"
