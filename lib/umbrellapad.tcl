# lib/umbrellapad.tcl -- the umbrellapad pad-ring recipe for OpenROAD.
#
# Read the technology LEF, then lib/umbrellapad_sites.lef (or the merged library
# LEF build/lib/umbrellapad.lef, which holds the sites), then the cell LEFs;
# link the design, initialize_floorplan, source this file, then:
#
#   umb_io_sites                  the I/O rows (sites UMB_IO, corners UMB_IO_CORNER),
#                                 every cell turned so its core side faces the core
#   umb_io_place ROW INSTS        place the I/O instances of one row (IO_SOUTH,
#                                 IO_EAST, IO_NORTH, IO_WEST) evenly along it, in order
#                                 (counter-clockwise: S left to right, E bottom to top,
#                                 N right to left, W top to bottom); or place_pad yourself
#   umb_io_ring                   corners, fillers, connect_by_abutment; stops with an
#                                 error unless the straps make one VDD and one VSS ring
#   umb_io_join_rings VDD VSS     the ring nets become the design's supply nets
#   umb_io_terminals              die pins on the bond pads: every I/O cell's PAD and the
#                                 supply pads' VDD / VSS (top metal, no other option)
#   umb_io_strap_bands            {VDD {d0 d1} VSS {d0 d1}}: where the met3 straps lie,
#                                 as distances (um) from the die edge, read from the
#                                 corner cell (for joining a core power grid to them)
#
# Then check the DEF:  python -m umbrellapad.ringcheck top.def
# Nothing here holds a number of the library: sizes, straps and rotations come
# from the LEFs (sites, the corner's pins) or are the rotations the cells are
# drawn for (core side at y = 0: rows turned R180).

namespace eval umb {
  variable corner umb_io_corner
  variable fillers {umb_io_fill_20 umb_io_fill_10 umb_io_fill_5 umb_io_fill_2 umb_io_fill_1}
  variable rows {IO_SOUTH IO_EAST IO_NORTH IO_WEST}
}

# The cells are drawn with their core side at y = 0; the south row holds them
# turned R180 (core side up, towards the core), and OpenROAD turns the other
# rows from it.  The default (R0) puts every cell's core side on the die edge.
proc umb_io_sites {{offset 0}} {
  make_io_sites -horizontal_site UMB_IO -vertical_site UMB_IO -corner_site UMB_IO_CORNER \
    -offset $offset -rotation_horizontal R180 -rotation_vertical R180
}

proc umb::row {name} {
  foreach r [[ord::get_db_block] getRows] {
    if {[$r getName] eq $name} { return $r }
  }
  utl::error PAD 9001 "umbrellapad: no I/O row $name (run umb_io_sites first)"
}

proc umb_io_place {row insts} {
  set block [ord::get_db_block]
  set r [umb::row $row]
  set bb [$r getBBox]
  set site [[$r getSite] getWidth]
  set horizontal [expr {$row eq "IO_SOUTH" || $row eq "IO_NORTH"}]
  if {$horizontal} {
    set lo [$bb xMin]; set hi [$bb xMax]
  } else {
    set lo [$bb yMin]; set hi [$bb yMax]
  }
  set widths {}
  set total 0
  foreach name $insts {
    set i [$block findInst $name]
    if {$i eq "NULL"} { utl::error PAD 9002 "umbrellapad: no instance $name" }
    set w [[$i getMaster] getWidth]
    lappend widths $w
    incr total $w
  }
  set n [llength $insts]
  if {$total > $hi - $lo} {
    utl::error PAD 9003 "umbrellapad: $row is [expr {($hi - $lo) / 1000.0}] um long, its pads need [expr {$total / 1000.0}] um"
  }
  # equal gaps, on the site grid
  set gap [expr {(($hi - $lo - $total) / ($n + 1)) / $site * $site}]
  set pos [expr {$lo + $gap}]
  # rows run counter-clockwise around the core: north and west count from the far end
  set order [expr {$row eq "IO_NORTH" || $row eq "IO_WEST" ? [lreverse $insts] : $insts}]
  set worder [expr {$row eq "IO_NORTH" || $row eq "IO_WEST" ? [lreverse $widths] : $widths}]
  set dbu [[$block getTech] getDbUnitsPerMicron]
  foreach name $order w $worder {
    place_pad -row $row -location [expr {double($pos) / $dbu}] $name
    set pos [expr {$pos + $w + $gap}]
  }
}

proc umb_io_ring {} {
  place_corners $::umb::corner
  foreach row $::umb::rows {
    place_io_fill -row $row {*}$::umb::fillers
  }
  connect_by_abutment
  set nets [umb::ring_nets]
  set types {}
  foreach n $nets { lappend types [$n getSigType] }
  if {[lsort $types] ne {GROUND POWER}} {
    utl::error PAD 9004 "umbrellapad: the straps make [llength $nets] ring nets ($types), not one VDD and one VSS ring"
  }
  set n_ring 0
  foreach i [[ord::get_db_block] getInsts] {
    if {[string match umb_* [[$i getMaster] getName]]} { incr n_ring }
  }
  foreach n $nets {
    if {[llength [$n getITerms]] != $n_ring} {
      utl::error PAD 9005 "umbrellapad: ring net [$n getName] holds [llength [$n getITerms]] of $n_ring cells"
    }
  }
  return $nets
}

proc umb::ring_nets {} {
  set out {}
  foreach n [[ord::get_db_block] getNets] {
    if {[string match *_RING [$n getName]]} { lappend out $n }
  }
  return $out
}

# connect_by_abutment names the ring nets itself: move their pins to the design's
# supply nets (created if missing) and drop the ring nets
proc umb_io_join_rings {vdd vss} {
  set block [ord::get_db_block]
  foreach n [umb::ring_nets] {
    set type [$n getSigType]
    set name [expr {$type eq "POWER" ? $vdd : $vss}]
    set to [$block findNet $name]
    if {$to eq "NULL"} {
      set to [odb::dbNet_create $block $name]
      $to setSpecial
      $to setSigType $type
    }
    foreach it [$n getITerms] { $it disconnect; $it connect $to }
    odb::dbNet_destroy $n
  }
}

proc umb_io_terminals {} {
  foreach i [[ord::get_db_block] getInsts] {
    set m [[$i getMaster] getName]
    if {![string match umb_io_* $m]} { continue }
    set pins {}
    if {$m eq "umb_io_vdd"} {
      set pins VDD
    } elseif {$m eq "umb_io_vss"} {
      set pins VSS
    } elseif {[[$i getMaster] findMTerm PAD] ne "NULL"} {
      set pins PAD
    }
    foreach p $pins {
      # a supply net has no die pin of its own: make one (named as the net)
      set it [$i findITerm $p]
      set net [$it getNet]
      if {$net ne "NULL" && [llength [$net getBTerms]] == 0} {
        set bt [odb::dbBTerm_create $net [$net getName]]
        $bt setIoType INOUT
        $bt setSigType [$net getSigType]
      }
      if {$p eq "PAD"} {
        place_io_terminals [$i getName]/$p
      } else {
        # a supply pad's pin is a power pin of its Liberty cell, which
        # place_io_terminals passes over: its die pin is drawn on the pad's own
        # top-metal shape (the bond pad plate), as place_io_terminals does for PAD
        umb_supply_terminal $i $it
      }
    }
  }
}

proc umb_supply_terminal {inst iterm} {
  set net [$iterm getNet]
  set bt [lindex [$net getBTerms] 0]
  set top ""
  set box ""
  foreach g [$iterm getGeometries] {
    lassign $g layer rect
    if {$top eq "" || [$layer getRoutingLevel] > [$top getRoutingLevel]} {
      set top $layer
      set box $rect
    } elseif {[$layer getRoutingLevel] == [$top getRoutingLevel]} {
      if {[$rect area] > [$box area]} { set box $rect }
    }
  }
  if {$top eq ""} { error "umb_supply_terminal: [$inst getName]/[[$iterm getMTerm] getName] has no shape" }
  set bp [odb::dbBPin_create $bt]
  odb::dbBox_create $bp $top [$box xMin] [$box yMin] [$box xMax] [$box yMax]
  $bp setPlacementStatus FIRM
  set dbu [[[ord::get_db_block] getTech] getDbUnitsPerMicron]
  puts [format "UMB supply terminal %s on %s at (%.3f, %.3f) - (%.3f, %.3f) um" [$net getName] [$top getName] \
          [expr {[$box xMin] / double($dbu)}] [expr {[$box yMin] / double($dbu)}] \
          [expr {[$box xMax] / double($dbu)}] [expr {[$box yMax] / double($dbu)}]]
}

proc umb_io_strap_bands {} {
  set m [[ord::get_db] findMaster $::umb::corner]
  set dbu [[[ord::get_db_block] getTech] getDbUnitsPerMicron]
  set out {}
  foreach net {VDD VSS} {
    set lo {}; set hi {}
    foreach mp [[$m findMTerm $net] getMPins] {
      foreach b [$mp getGeometry] {
        if {[[$b getTechLayer] getName] ne "met3"} { continue }
        set w [expr {min([$b xMax] - [$b xMin], [$b yMax] - [$b yMin])}]
        set d0 [expr {min([$b xMin], [$b yMin])}]
        lappend lo $d0
        lappend hi [expr {$d0 + $w}]
      }
    }
    lappend out $net [list [expr {[tcl::mathfunc::min {*}$lo] / double($dbu)}] \
                           [expr {[tcl::mathfunc::max {*}$hi] / double($dbu)}]]
  }
  return $out
}
