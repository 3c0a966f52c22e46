# ring/ring.tcl -- the umbrellapad demonstration ring in OpenROAD.
#
# Run by umbrellapad/ring.py (`make ring`), in build/ring/, as
#   openroad -no_init -exit <this file>
# with $::env(UMB_RING_PARAMS) naming a Tcl file of `set` lines that ring.py
# writes (paths and the thread count only):
#   platform      ORFS sky130hd platform folder (tech LEF, std-cell LEF/lib, tracks)
#   umb_lef       the library LEF (build/lib/umbrellapad.lef: sites and every cell)
#   umb_tcl       the library's ring recipe (lib/umbrellapad.tcl)
#   umb_lib       our Liberty (lib/umbrellapad__tt_1v80_25C.lib)
#   netlist       the Yosys netlist (build/ring/ring_synth.v)
#   variant       "ring": the whole block; "padring": the pad ring only, by the
#                 recipe (padring.def); "misrotated": the pad ring only, built
#                 with make_io_sites' default rotations (what the recipe prevents),
#                 written to misrotated.def for the ring check to reject
#   threads       worker threads
#   family        lv: the 1.8 V ring (umb_io_* around a 1.8 V core, supplies VDD / VSS);
#                 hv: the mixed ring (3.3 V I/O umb_io_hv_* on VDDIO / VSSIO with VCCD /
#                 VSSD supply pads around the same 1.8 V core on VCCD / VSSD)
#
# Floorplan: 456 x 456 um die (five 60 um I/O cells fit a row between the 78 um
# corners), a ring of umbrellapad I/O cells, supply pads, fillers and corners
# with their bond pads at the die edge, and an 84 um core of sky130_fd_sc_hd in
# the middle.  The pad ring is the library's recipe (umb_* procs); the only
# numbers here are the die, the core and the core's power grid.
# Outputs (in the working folder): ring.def, ring.odb, ring_pwr.v (the routed
# netlist with supplies), drt.rpt (detailed-route violations), and UMB lines on
# stdout that ring.py reads.

source $::env(UMB_RING_PARAMS)
set_thread_count $threads

if {$family eq "hv"} {
  # 3.3 V pad cells 60 x 96.5 um: five fit a row between the 96.5 um corners of a
  # 543 um die (rows of 350 um, a whole number of the 5 um sites): 18 pads, 20 places
  set die 543
  set core_lo 230
  set core_hi 314
  # the core's supplies: the ring nets of VCCD / VSSD; the I/O supplies keep their names
  set core_pwr VCCD
  set core_gnd VSSD
  set join {VCCD VCCD VSSD VSSD VDDIO VDDIO VSSIO VSSIO}
  set plan {
    IO_SOUTH {u_clk u_rst u_vccd u_p0 u_p1}
    IO_EAST  {u_p2 u_vddio u_p3 u_p4 u_p5}
    IO_NORTH {u_p6 u_p7 u_vssio u_p8}
    IO_WEST  {u_p9 u_vssd u_en u_clr}
  }
} else {
  set die 456
  set core_lo 186
  set core_hi 270
  set core_pwr VDD
  set core_gnd VSS
  set join {VDD VSS}
  set plan {
    IO_SOUTH {u_clk u_rst u_vdd u_p0 u_p1}
    IO_EAST  {u_p2 u_p3 u_p4 u_p5}
    IO_NORTH {u_p6 u_p7 u_p8 u_vss}
    IO_WEST  {u_p9 u_en u_clr}
  }
}

# ------------------------------------------------------------------ libraries
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_lef $umb_lef
read_liberty $platform/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty $umb_lib
read_verilog $netlist
link_design ring_top

initialize_floorplan -die_area "0 0 $die $die" -core_area "$core_lo $core_lo $core_hi $core_hi" -site unithd
source $platform/make_tracks.tcl
source $umb_tcl
umb_io_family $family

# ------------------------------------------------------------------ pad ring
if {$variant eq "padring"} {
  # the pad ring alone, by the recipe (no core placement or routing)
  umb_io_sites
  foreach {row insts} $plan { umb_io_place $row $insts }
  foreach n [umb_io_ring] {
    puts "UMB ring_net [$n getName] [$n getSigType] [llength [$n getITerms]]"
  }
  if {[llength $join] == 2} { umb_io_join_rings {*}$join } else { umb_io_join_rings $join }
  umb_io_terminals
  write_def padring.def
  exit
}
if {$variant eq "misrotated"} {
  # make_io_sites at its default rotation: every cell's core side on the die edge
  make_io_sites -horizontal_site $::umb::site -vertical_site $::umb::site -corner_site $::umb::corner_site -offset 0
  foreach {row insts} $plan { umb_io_place $row $insts }
  place_corners $::umb::corner
  foreach row {IO_SOUTH IO_EAST IO_NORTH IO_WEST} {
    place_io_fill -row $row {*}[umb::fillers]
  }
  connect_by_abutment
  foreach n [umb::ring_nets] {
    puts "UMB ring_net [$n getName] [$n getSigType] [llength [$n getITerms]]"
  }
  umb_io_terminals
  write_def misrotated.def
  exit
}

umb_io_sites
foreach {row insts} $plan { umb_io_place $row $insts }
set ring_nets [umb_io_ring]
set block [ord::get_db_block]
set ring_insts 0
foreach i [$block getInsts] {
  if {[string match umb_* [[$i getMaster] getName]]} { incr ring_insts }
}
foreach n $ring_nets {
  puts "UMB ring_net [$n getName] [$n getSigType] [llength [$n getITerms]]"
}
puts "UMB ring_insts $ring_insts"

# the ring nets are the design's supplies; std cells join the core's by name
if {[llength $join] == 2} { umb_io_join_rings {*}$join } else { umb_io_join_rings $join }
add_global_connection -net $core_pwr -pin_pattern "^($core_pwr|VPWR|VPB)\$" -power
add_global_connection -net $core_gnd -pin_pattern "^($core_gnd|VGND|VNB)\$" -ground
global_connect

# die pins on the bond pads (met5, the top layer)
umb_io_terminals
remove_io_rows

# ------------------------------------------------------------------ core power
tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1
global_connect
set_voltage_domain -name CORE -power $core_pwr -ground $core_gnd
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 13.6 -offset 5
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# pdngen keeps the met4 stripes in the core area: extend every stripe over the
# straps of its net in the south and north rows (umb_io_strap_bands: where the
# library's straps lie) and drop a via3 array (M3M4_PR cuts, 0.4 um pitch) where
# stripe and strap overlap.
proc umb_um {v} { return [expr {round($v * 1000)}] }
proc umb_extend {net lo hi bands} {
  set block [ord::get_db_block]
  set tech [$block getTech]
  set m4 [$tech findLayer met4]
  set via [$tech findVia M3M4_PR]
  set sw [lindex [[$block findNet $net] getSWires] 0]
  set xs {}
  foreach b [$sw getWires] {
    if {![$b isVia] && [[$b getTechLayer] getName] eq "met4"} { lappend xs [list [$b xMin] [$b xMax]] }
  }
  set ncut 0
  foreach x $xs {
    lassign $x x0 x1
    odb::dbSBox_create $sw $m4 $x0 $lo $x1 $hi STRIPE
    foreach band $bands {
      lassign $band y0 y1
      for {set cy [expr {$y0 + 200}]} {$cy + 200 <= $y1} {incr cy 400} {
        for {set cx [expr {$x0 + 200}]} {$cx + 200 <= $x1} {incr cx 400} {
          odb::dbSBox_create $sw $via $cx $cy STRIPE
          incr ncut
        }
      }
    }
  }
  puts "UMB pdn_extend $net [llength $xs] $ncut"
}
set D [umb_um $die]
foreach {net bands} [umb_io_strap_bands] {
  if {$net ni [list $core_pwr $core_gnd]} { continue }
  set vb {}
  set lo $D
  foreach band $bands {
    lassign $band a b
    set a [umb_um $a]
    set b [umb_um $b]
    set lo [expr {min($lo, $a)}]
    lappend vb [list $a $b] [list [expr {$D - $b}] [expr {$D - $a}]]
  }
  umb_extend $net $lo [expr {$D - $lo}] $vb
}

# ------------------------------------------------------------------ place, route
global_placement -density 0.35
detailed_placement
check_placement -verbose
filler_placement sky130_fd_sc_hd__fill_*

set_routing_layers -signal met1-met4
global_route
detailed_route -output_drc drt.rpt -verbose 0

write_def ring.def
write_verilog -include_pwr_gnd ring_pwr.v
write_verilog ring.v
write_db ring.odb

set n_std 0
foreach i [$block getInsts] {
  if {[string match sky130_fd_sc_hd__* [[$i getMaster] getName]]} { incr n_std }
}
puts "UMB std_insts $n_std"
set d [$block getDieArea]
puts "UMB die [$d xMin] [$d yMin] [$d xMax] [$d yMax]"
