# ----------------------------------------------------------------------------
# cell.toml  proof_ring recipe
# ----------------------------------------------------------------------------

[cell]
function = ""
class    = "welltap"
sites    = 42
