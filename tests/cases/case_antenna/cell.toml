# ----------------------------------------------------------------------------
# cell.toml  case_antenna recipe
# ----------------------------------------------------------------------------

[cell]
function  = ""
class     = "antenna"
kit_match = "sg13g2_antennanp"
sites     = 4
dont_use  = true

[pins]
A = 1
