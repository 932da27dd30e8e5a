# ----------------------------------------------------------------------------
# make_tracks.tcl  routing tracks on the rhbd row template
# ----------------------------------------------------------------------------
# Offsets are taken from the core's lower left corner, so every vertical
# track runs through the centres of the Metal1 pin bars (0.24 + 0.48 k)
# and every horizontal track lies on the template's 0.42 um grid.

set block [ord::get_db_block]
set core  [$block getCoreArea]
set die   [$block getDieArea]

proc track_offset { core_edge die_edge offset pitch } {
  set start [expr {[ord::dbu_to_microns $core_edge] - [ord::dbu_to_microns $die_edge] + $offset}]
  return [expr {fmod($start, $pitch)}]
}

set x_offset [track_offset [$core xMin] [$die xMin] 0.24 0.48]
set y_offset [track_offset [$core yMin] [$die yMin] 0.00 0.42]

# signal layers
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $x_offset -x_pitch 0.48 -y_offset $y_offset -y_pitch 0.42
}

# top metals, unused by the block, as the kit sets them
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
