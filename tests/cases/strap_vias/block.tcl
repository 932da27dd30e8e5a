# ----------------------------------------------------------------------------
# block.tcl  builds the strap via test blocks with odb
# ----------------------------------------------------------------------------

set die_width   20000
set die_height  10000
set rail_width  300
set strap_width 200
set stack_vias  {Via1_XX Via2_XX Via3_XX}

# nets   names of the supply nets to create
# rails  {net y} Metal1 rails across the die
# stacks {net x y} Metal4 strap at x and a Metal1-to-Metal4 stack at x y
# cells  {name orient x y} placed svcell instances
# kind   tech for the kit's Via1_XX to Via3_XX, generated for block vias of
#        the same size, or flow for the three-cut vias pdngen writes where
#        a 0.72 um rail crosses a 1.44 um strap
proc build_block { nets rails stacks cells {kind tech} } {
  global die_width die_height rail_width strap_width stack_vias

  set db    [ord::get_db]
  set tech  [$db getTech]
  set chip  [odb::dbChip_create $db $tech]
  set block [odb::dbBlock_create $chip top]
  $block setDieArea [odb::new_Rect 0 0 $die_width $die_height]

  # Supply nets
  foreach name $nets {
    set net [odb::dbNet_create $block $name]
    $net setSpecial
    $net setSigType [expr {$name eq "VSS" ? "GROUND" : "POWER"}]
    set wires($name) [odb::dbSWire_create $net ROUTED]
  }

  # Stack vias
  set vias {}
  foreach via_name $stack_vias {
    set tech_via [$tech findVia $via_name]
    if {$kind eq "tech"} {
      lappend vias $tech_via
      continue
    }
    set params [odb::dbViaParams]
    $params setBottomLayer [$tech_via getBottomLayer]
    $params setTopLayer    [$tech_via getTopLayer]
    foreach box [$tech_via getBoxes] {
      set layer [$box getTechLayer]
      if {[$layer getType] eq "CUT"} {
        $params setCutLayer $layer
      }
    }
    # Enclosures of the routed block's via1_2_1440_720_1_3_480_480 stack
    if {$kind eq "flow"} {
      set enclosures {Via1_XX {50 265 5 50} Via2_XX {5 50 50 5} Via3_XX {50 5 145 50}}
      lassign [dict get $enclosures $via_name] x_bottom y_bottom x_top y_top
      lassign {3 290} columns spacing
    } else {
      lassign {50 10 50 5} x_bottom y_bottom x_top y_top
      lassign {1 220} columns spacing
    }
    $params setXCutSize         190
    $params setYCutSize         190
    $params setXCutSpacing      $spacing
    $params setYCutSpacing      $spacing
    $params setNumCutCols       $columns
    $params setNumCutRows       1
    $params setXBottomEnclosure $x_bottom
    $params setYBottomEnclosure $y_bottom
    $params setXTopEnclosure    $x_top
    $params setYTopEnclosure    $y_top
    set via [odb::dbVia_create $block "gen_$via_name"]
    $via setViaParams $params
    lappend vias $via
  }

  # Rails
  set metal1 [$tech findLayer Metal1]
  foreach rail $rails {
    lassign $rail name y
    set half [expr {$rail_width / 2}]
    odb::dbSBox_create $wires($name) $metal1 0 [expr {$y - $half}] $die_width [expr {$y + $half}] FOLLOWPIN
  }

  # Straps and stacks
  set metal4 [$tech findLayer Metal4]
  set straps [dict create]
  foreach stack $stacks {
    lassign $stack name x y
    if {![dict exists $straps "$name $x"]} {
      dict set straps "$name $x" 1
      set half [expr {$strap_width / 2}]
      odb::dbSBox_create $wires($name) $metal4 [expr {$x - $half}] 0 [expr {$x + $half}] $die_height STRIPE
    }
    foreach via $vias {
      odb::dbSBox_create $wires($name) $via $x $y STRIPE
    }
  }

  # Cells
  set master [$db findMaster svcell]
  foreach cell $cells {
    lassign $cell name orient x y
    set inst [odb::dbInst_create $block $master $name]
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus PLACED
  }
}

# Pad layer spacings, Metal2 pads of the block vias, cell boxes and one line
# per via left in the block, named by its bottom layer.
proc report_block {} {
  set block [ord::get_db_block]
  set tech  [[ord::get_db] getTech]
  foreach name {Metal2 Metal3} {
    puts "spacing $name [[$tech findLayer $name] getSpacing]"
  }
  foreach via [$block getVias] {
    foreach box [$via getBoxes] {
      set layer [$box getTechLayer]
      if {[$layer getName] eq "Metal2"} {
        puts "pad [$via getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
      }
    }
  }
  foreach inst [$block getInsts] {
    set box [$inst getBBox]
    puts "cell [$inst getName] [$inst getOrient] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
  }
  foreach net [$block getNets] {
    foreach swire [$net getSWires] {
      foreach sbox [$swire getWires] {
        if {[$sbox isVia]} {
          set via [$sbox getBlockVia]
          if {$via eq "NULL"} {
            set via [$sbox getTechVia]
          }
          lassign [$sbox getViaXY] x y
          puts "via [$net getName] $x $y [[$via getBottomLayer] getName] [$via getName]"
        }
      }
    }
  }
}
