# ----------------------------------------------------------------------------
# strap_vias.tcl  clears rail-to-strap vias that crowd cell metal
# ----------------------------------------------------------------------------
# pdngen places its Metal1-to-Metal4 via stacks before the cells and takes
# no account of the metal inside core cells. rhbd_dffdice_x1 has Metal2
# within 0.14 um of its VDD edge, so a stack over it shorts to that metal or
# breaks M2.b. Every stack whose Metal2 or Metal3 pad comes within spacing
# of a cell's metal on the same layer is removed once placement is final.
# The rail keeps its stacks at the other straps, and a rail left with none
# stops the flow.

set block      [ord::get_db_block]
set pad_layers {Metal2 Metal3}
set supplies   {VDD VSS}

foreach net_name $supplies {
  if {[$block findNet $net_name] eq "NULL"} {
    error "strap_vias: the block has no net $net_name"
  }
}

# Rows hold cells in R0, MX, MY and R180 only.
proc placed_rect { inst box } {
  set master [$inst getMaster]
  set width  [$master getWidth]
  set height [$master getHeight]
  lassign [$inst getLocation] x y
  set x0 [$box xMin]
  set y0 [$box yMin]
  set x1 [$box xMax]
  set y1 [$box yMax]
  switch [$inst getOrient] {
    R0      { }
    MX      { lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1 }
    MY      { lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1 }
    R180    {
      lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1
      lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1
    }
    default { error "strap_vias: [$inst getName] is placed in [$inst getOrient]" }
  }
  return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

proc via_of { sbox } {
  set via [$sbox getBlockVia]
  if {$via eq "NULL"} {
    set via [$sbox getTechVia]
  }
  return $via
}

proc overlaps { a b } {
  lassign $a ax0 ay0 ax1 ay1
  lassign $b bx0 by0 bx1 by1
  return [expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}]
}

# ----------------------------------------------------------------------------
# Cell metal on the pad layers
# ----------------------------------------------------------------------------

# Each entry holds a cell's outline and its shapes on one pad layer.
set cell_shapes [dict create]
foreach layer $pad_layers {
  dict set cell_shapes $layer {}
}

foreach inst [$block getInsts] {
  if {![$inst isPlaced]} {
    continue
  }
  set master [$inst getMaster]
  set boxes  [$master getObstructions]
  foreach mterm [$master getMTerms] {
    foreach mpin [$mterm getMPins] {
      lappend boxes {*}[$mpin getGeometry]
    }
  }
  set shapes [dict create]
  foreach box $boxes {
    set layer [$box getTechLayer]
    if {$layer eq "NULL" || [lsearch -exact $pad_layers [$layer getName]] < 0} {
      continue
    }
    dict lappend shapes [$layer getName] [placed_rect $inst $box]
  }
  set outline [$inst getBBox]
  set outline [list [$outline xMin] [$outline yMin] [$outline xMax] [$outline yMax]]
  dict for {name rects} $shapes {
    dict lappend cell_shapes $name [list $outline $rects]
  }
}

# ----------------------------------------------------------------------------
# Crowded stacks
# ----------------------------------------------------------------------------

set crowded [dict create]
foreach net_name $supplies {
  set net [$block findNet $net_name]
  foreach swire [$net getSWires] {
    foreach sbox [$swire getWires] {
      if {![$sbox isVia]} {
        continue
      }
      lassign [$sbox getViaXY] x y
      foreach box [[via_of $sbox] getBoxes] {
        set layer [$box getTechLayer]
        set name  [$layer getName]
        if {[lsearch -exact $pad_layers $name] < 0} {
          continue
        }
        set space [$layer getSpacing]
        set keep_out [list [expr {$x + [$box xMin] - $space}] [expr {$y + [$box yMin] - $space}] \
                           [expr {$x + [$box xMax] + $space}] [expr {$y + [$box yMax] + $space}]]
        foreach cell [dict get $cell_shapes $name] {
          lassign $cell outline rects
          if {![overlaps $keep_out $outline]} {
            continue
          }
          foreach rect $rects {
            if {[overlaps $keep_out $rect]} {
              dict set crowded "$net_name $x $y" 1
            }
          }
        }
      }
    }
  }
}

# ----------------------------------------------------------------------------
# Removal
# ----------------------------------------------------------------------------

set removed 0
foreach net_name $supplies {
  set net [$block findNet $net_name]
  foreach swire [$net getSWires] {
    foreach sbox [$swire getWires] {
      if {![$sbox isVia]} {
        continue
      }
      lassign [$sbox getViaXY] x y
      if {[dict exists $crowded "$net_name $x $y"]} {
        odb::dbSBox_destroy $sbox
        incr removed
      }
    }
  }
}
puts "strap_vias: [dict size $crowded] stacks and $removed vias removed"

# ----------------------------------------------------------------------------
# Every rail still reaches a strap
# ----------------------------------------------------------------------------

foreach net_name $supplies {
  set net   [$block findNet $net_name]
  set rails {}
  set cuts  {}
  foreach swire [$net getSWires] {
    foreach sbox [$swire getWires] {
      if {[$sbox isVia]} {
        if {[[[via_of $sbox] getBottomLayer] getName] eq "Metal1"} {
          lappend cuts [$sbox getViaXY]
        }
      } elseif {[[$sbox getTechLayer] getName] eq "Metal1"} {
        lappend rails [list [$sbox xMin] [$sbox yMin] [$sbox xMax] [$sbox yMax]]
      }
    }
  }
  if {[llength $rails] == 0} {
    error "strap_vias: $net_name has no Metal1 rail"
  }
  foreach rail $rails {
    lassign $rail x0 y0 x1 y1
    set joined 0
    foreach cut $cuts {
      lassign $cut x y
      if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
        set joined 1
        break
      }
    }
    if {!$joined} {
      error "strap_vias: $net_name rail at y [ord::dbu_to_microns $y0] reaches no strap"
    }
  }
}
