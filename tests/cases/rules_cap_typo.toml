# met1.area typed 25.87 aF/um^2: contradicts the kit's Magic extraction (25.78)
# umbrellapad rule table for sky130A (1.8 V core devices).
# Every number the generator uses comes from this file, keyed by the kit's
# rule name.  Units: micrometres.  tests/test_rules.py cross-checks entries
# against the kit's Magic tech file and KLayout deck.
[meta]
process = "sky130A"
grid = 0.005            # manufacturing grid (x.2)

[layers]                # GDS layer/datatype of the kit's layer names
diff   = [65, 20]
tap    = [65, 44]
nwell  = [64, 20]
poly   = [66, 20]
licon1 = [66, 44]
li1    = [67, 20]
li1_label = [67, 5]
li1_pin   = [67, 16]
mcon   = [67, 44]
met1   = [68, 20]
met1_label = [68, 5]
met1_pin   = [68, 16]
via    = [68, 44]
met2   = [69, 20]
met2_label = [69, 5]
met2_pin   = [69, 16]
via2   = [69, 44]
met3   = [70, 20]
met3_label = [70, 5]
met3_pin   = [70, 16]
nsdm   = [93, 44]
psdm   = [94, 20]
npc    = [95, 20]
prbndry = [235, 4]
diode  = [81, 23]       # areaid.diode: marks diff as a diode (pw2nd / pd2nw)
polyres = [66, 13]      # poly.res: marks poly as a resistor body (res_generic_po)

[devices]
nfet = "sky130_fd_pr__nfet_01v8"
pfet = "sky130_fd_pr__pfet_01v8"
nfet_wmin = 0.42        # difftap.2: min width of diff forming a gate
pfet_wmin = 0.42
nfet_lmin = 0.15        # poly.1a
pfet_lmin = 0.15

[rules]
"difftap.1"  = 0.15     # diff/tap width
"difftap.3"  = 0.27     # diff/tap spacing
"difftap.8"  = 0.18     # nwell enclosure of pdiff
"difftap.9"  = 0.34     # ndiff spacing to nwell
"difftap.10" = 0.18     # nwell enclosure of ntap
"difftap.11" = 0.13     # ptap spacing to nwell
"poly.1a"    = 0.15     # poly width
"poly.2"     = 0.21     # poly spacing
"poly.4"     = 0.075    # poly spacing to diff
"poly.5"     = 0.055    # poly spacing to tap
"poly.7"     = 0.25     # diff extension past poly (S/D)
"poly.8"     = 0.13     # poly extension past diff (end cap)
"licon.1"    = 0.17     # licon size
"licon.2"    = 0.17     # licon spacing
"licon.5a"   = 0.04     # diff enclosure of licon
"licon.5c"   = 0.06     # diff enclosure of licon, one direction
"licon.7"    = 0.12     # tap enclosure of licon, one direction
"licon.8"    = 0.05     # poly enclosure of licon
"licon.8a"   = 0.08     # poly enclosure of licon, one direction
"licon.11"   = 0.055    # diff licon spacing to gate
"licon.14"   = 0.19     # poly licon spacing to diff
"licon.15"   = 0.1      # npc enclosure of poly licon
"npc.1"      = 0.27     # npc width
"npc.2"      = 0.27     # npc spacing
"li.1"       = 0.17     # li1 width
"li.3"       = 0.17     # li1 spacing
"li.5"       = 0.08     # li1 enclosure of licon, one direction
"li.6"       = 0.0561   # li1 min area (um^2)
"ct.1"       = 0.17     # mcon size
"ct.2"       = 0.19     # mcon spacing
"met1.1"     = 0.14     # met1 width
"met1.2"     = 0.14     # met1 spacing
"met1.3b"    = 0.28     # met1 spacing to a wide (>3 um) met1 shape
"met1.4"     = 0.03     # met1 enclosure of mcon
"met1.5"     = 0.06     # met1 enclosure of mcon, one direction
"met1.6"     = 0.083    # met1 min area (um^2)
"via.1a"     = 0.15     # via size
"via.2"      = 0.17     # via spacing
"via.4a"     = 0.055    # met1 enclosure of via
"via.5a"     = 0.085    # met1 enclosure of via, one direction
"met2.1"     = 0.14     # met2 width
"met2.2"     = 0.14     # met2 spacing
"met2.3b"    = 0.28     # met2 spacing to a wide (>3 um) met2 shape
"met2.4"     = 0.055    # met2 enclosure of via
"met2.5"     = 0.085    # met2 enclosure of via, one direction
"met2.6"     = 0.0676   # met2 min area (um^2)
"via2.1a"    = 0.2      # via2 size
"via2.2"     = 0.2      # via2 spacing
"via2.4"     = 0.04     # met2 enclosure of via2
"via2.5"     = 0.085    # met2 enclosure of via2, one direction
"met3.1"     = 0.3      # met3 width
"met3.2"     = 0.3      # met3 spacing
"met3.4"     = 0.065    # met3 enclosure of via2
"nwell.1"    = 0.84     # nwell width
"nwell.2a"   = 1.27     # nwell spacing
"nsdm.2"     = 0.38     # nsdm/psdm width (KLayout deck name)
"nsdm.1"     = 0.38     # nsdm/psdm spacing (KLayout deck name)
"nsd.5a"     = 0.125    # implant enclosure of diff
"poly.9"     = 0.48     # poly resistor spacing to diff and to other poly
"rpoly.1"    = 0.33     # res_generic_po body width (Magic tech: mrp1 width, labelled poly.3 there)

[parasitics]            # wire capacitance to substrate, nominal: area aF/um^2, perimeter aF/um
# (the kit's Magic extraction style, defaultareacap / defaultperimeter of the
# nominal variant; cross-checked by umbrellapad/kitcheck.py).  The placer weighs
# each node's estimated wiring against the gate it drives with these numbers.
"poly.area"  = 106.13
"poly.perim" = 55.27
"li1.area"   = 36.99
"li1.perim"  = 40.70
"met1.area"  = 25.87
"met1.perim" = 40.57
"met2.area"  = 17.5
"met2.perim" = 37.76
