# ----------------------------------------------------------------------------
# pdn.tcl  power grid of rhbd blocks
# ----------------------------------------------------------------------------
# The Metal1 rails of the rows are joined by Metal4 straps, which run to the
# die edge and carry the block's supply pins. A small block has no room for
# the kit's TopMetal ring, so none is drawn.

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# voltage domain
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# rails and straps
# Each strap is 1.44 um wide and centred on a Metal4 track, and a VDD and a
# VSS strap alternate every 7.2 um.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.72} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.44} -pitch {14.4} -spacing {5.76} \
  -offset {3.60} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
