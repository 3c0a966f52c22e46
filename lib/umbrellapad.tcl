# lib/umbrellapad.tcl -- the umbrellapad pad-ring recipe for OpenROAD.
#
# Read the technology LEF, then lib/umbrellapad_sites.lef (or the merged library
# LEF build/lib/umbrellapad.lef, which holds the sites), then the cell LEFs;
# link the design, initialize_floorplan, source this file, then:
#
#   umb_io_family lv|hv           which pad family the ring is built of: lv (default) the
#                                 1.8 V pad cells (umb_io_*: sites UMB_IO / UMB_IO_CORNER,
#                                 corner umb_io_corner, fillers umb_io_fill_*), hv the 3.3 V
#                                 pad cells (umb_io_hv_*: UMB_HV_IO / UMB_HV_IO_CORNER,
#                                 umb_io_hv_corner, umb_io_hv_fill_*); call it first
#   umb_io_sites                  the I/O rows on the family's sites, every cell turned
#                                 so its core side faces the core
#   umb_io_place ROW INSTS        place the I/O instances of one row (IO_SOUTH,
#                                 IO_EAST, IO_NORTH, IO_WEST) evenly along it, in order
#                                 (counter-clockwise: S left to right, E bottom to top,
#                                 N right to left, W top to bottom); or place_pad yourself
#   umb_io_ring                   corners, fillers, connect_by_abutment; stops with an
#                                 error unless the straps make one ring net per supply pin
#                                 of the corner (lv: VDD, VSS; hv: VCCD, VDDIO, VSSD, VSSIO),
#                                 each holding every ring cell
#   umb_io_join_rings VDD VSS     the ring nets become the design's supply nets (lv); in
#                                 general umb_io_join_rings {PIN NET PIN NET ...}: the ring
#                                 of the cells' supply pin PIN becomes net NET
#   umb_io_terminals              die pins on the bond pads: every I/O cell's PAD and the
#                                 supply pads' supply pin on top metal (no other option)
#   umb_io_strap_bands            {PIN {{d0 d1} ...} ...}: where the met3 straps of each
#                                 supply pin lie, as distances (um) from the die edge, read
#                                 from the corner cell (for joining a core power grid to them)
#
# Then check the DEF:  python -m umbrellapad.ringcheck top.def
# Nothing here holds a number of the library: sizes, straps and rotations come
# from the LEFs (sites, the corner's pins) or are the rotations the cells are
# drawn for (core side at y = 0: rows turned R180).

namespace eval umb {
  variable family lv
  variable prefix umb_io_
  variable site UMB_IO
  variable corner_site UMB_IO_CORNER
  variable corner umb_io_corner
  variable rows {IO_SOUTH IO_EAST IO_NORTH IO_WEST}
}

proc umb_io_family {family} {
  switch -- $family {
    lv { set p umb_io_;    set s UMB_IO }
    hv { set p umb_io_hv_; set s UMB_HV_IO }
    default { utl::error PAD 9006 "umbrellapad: pad family $family is not lv or hv" }
  }
  set ::umb::family $family
  set ::umb::prefix $p
  set ::umb::site $s
  set ::umb::corner_site ${s}_CORNER
  set ::umb::corner ${p}corner
}

# the family's fillers (every <prefix>fill_<w> master the LEFs hold), widest first
proc umb::fillers {} {
  set out {}
  foreach lib [[ord::get_db] getLibs] {
    foreach m [$lib getMasters] {
      if {[regexp "^${::umb::prefix}fill_\\d+\$" [$m getName]]} { lappend out [list [$m getWidth] [$m getName]] }
    }
  }
  set names {}
  foreach f [lsort -integer -decreasing -index 0 $out] { lappend names [lindex $f 1] }
  if {$names eq {}} { utl::error PAD 9007 "umbrellapad: no ${::umb::prefix}fill_* master in the LEFs" }
  return $names
}

# the supply pins of the family (the corner's pins of USE POWER / GROUND)
proc umb::supply_pins {} {
  set m [[ord::get_db] findMaster $::umb::corner]
  if {$m eq "NULL"} { utl::error PAD 9008 "umbrellapad: no corner master $::umb::corner in the LEFs" }
  set out {}
  foreach mt [$m getMTerms] {
    if {[$mt getSigType] in {POWER GROUND}} { lappend out [$mt getName] }
  }
  return [lsort $out]
}

# The cells are drawn with their core side at y = 0; the south row holds them
# turned R180 (core side up, towards the core), and OpenROAD turns the other
# rows from it.  The default (R0) puts every cell's core side on the die edge.
proc umb_io_sites {{offset 0}} {
  make_io_sites -horizontal_site $::umb::site -vertical_site $::umb::site -corner_site $::umb::corner_site \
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
  set fillers [umb::fillers]
  foreach row $::umb::rows {
    place_io_fill -row $row {*}$fillers
  }
  connect_by_abutment
  set nets [umb::ring_nets]
  set pins [umb::supply_pins]
  set got {}
  foreach n $nets { lappend got [umb::ring_pin $n] }
  if {[lsort $got] ne $pins} {
    utl::error PAD 9004 "umbrellapad: the straps make [llength $nets] ring nets (of pins [lsort $got]), not one ring per supply pin ($pins)"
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

# the supply pin a ring net joins (every cell's pin on it has the same name)
proc umb::ring_pin {net} {
  set names {}
  foreach it [$net getITerms] {
    set n [[$it getMTerm] getName]
    if {[lsearch $names $n] < 0} { lappend names $n }
  }
  if {[llength $names] != 1} {
    utl::error PAD 9009 "umbrellapad: ring net [$net getName] joins pins [lsort $names] (one supply pin per ring)"
  }
  return [lindex $names 0]
}

proc umb::ring_nets {} {
  set out {}
  foreach n [[ord::get_db_block] getNets] {
    if {[string match *_RING [$n getName]]} { lappend out $n }
  }
  return $out
}

# connect_by_abutment names the ring nets itself: move their pins to the design's
# supply nets (created if missing) and drop the ring nets.  Either VDD VSS (the lv
# family: the POWER ring becomes net VDD, the GROUND ring net VSS) or one list
# {PIN NET ...}: the ring of supply pin PIN becomes net NET.
proc umb_io_join_rings {args} {
  set block [ord::get_db_block]
  if {[llength $args] == 2} {
    lassign $args vdd vss
    set map {}
    foreach n [umb::ring_nets] {
      lappend map [umb::ring_pin $n] [expr {[$n getSigType] eq "POWER" ? $vdd : $vss}]
    }
  } else {
    set map [lindex $args 0]
  }
  foreach n [umb::ring_nets] {
    set type [$n getSigType]
    set pin [umb::ring_pin $n]
    if {![dict exists $map $pin]} { utl::error PAD 9010 "umbrellapad: umb_io_join_rings names no net for the $pin ring" }
    set name [dict get $map $pin]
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

# the pin of a pad cell on its bond pad: PAD, or a supply pad's (CLASS PAD POWER)
# supply pin with a shape on the top routing layer (the bond pad plate)
proc umb::bond_pin {master} {
  if {[$master findMTerm PAD] ne "NULL"} { return PAD }
  if {[$master getType] ne "PAD_POWER"} { return "" }
  set top [[[ord::get_db_block] getTech] getRoutingLayerCount]
  foreach mt [$master getMTerms] {
    foreach mp [$mt getMPins] {
      foreach b [$mp getGeometry] {
        if {[$b getTechLayer] ne "NULL" && [[$b getTechLayer] getRoutingLevel] == $top} { return [$mt getName] }
      }
    }
  }
  return ""
}

proc umb_io_terminals {} {
  foreach i [[ord::get_db_block] getInsts] {
    set m [[$i getMaster] getName]
    if {![string match umb_io_* $m]} { continue }
    set pins [umb::bond_pin [$i getMaster]]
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
  foreach net [umb::supply_pins] {
    set bands {}
    foreach mp [[$m findMTerm $net] getMPins] {
      foreach b [$mp getGeometry] {
        if {[[$b getTechLayer] getName] ne "met3"} { continue }
        # each strap is an L of two arms; both give the same band
        set w [expr {min([$b xMax] - [$b xMin], [$b yMax] - [$b yMin])}]
        set d0 [expr {min([$b xMin], [$b yMin])}]
        set band [list [expr {$d0 / double($dbu)}] [expr {($d0 + $w) / double($dbu)}]]
        if {[lsearch -exact $bands $band] < 0} { lappend bands $band }
      }
    }
    lappend out $net [lsort -real -index 0 $bands]
  }
  return $out
}
