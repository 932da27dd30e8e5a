// ----------------------------------------------------------------------------
// cells_latch.v  latch map of the rhbd platform
// ----------------------------------------------------------------------------
// rhbd has no latch, so no latch is mapped here. A latch left in a design
// stays unmapped and stops synthesis at the mapped-cell check.
