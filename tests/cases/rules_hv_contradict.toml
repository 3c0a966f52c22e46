# a typo in the thick-oxide section: poly.13 written 0.45 (the kit says 0.5)
# umbrellapad rule table for sky130A: 1.8 V core devices, and (section
# [flavours.g5v0d10v5]) the thick-oxide devices of the 3.3 V slices.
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
hvi    = [75, 20]       # thick-oxide marker (5 V devices)
hvntm  = [125, 20]      # MV n-tip implant (Magic derives it from the MV n-diffusion)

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

# ---------------------------------------------------------------------------
# Thick-oxide (5 V, g5v0d10v5) devices of the 3.3 V slices.  A second device
# flavour: its own devices, its own rules (the kit's MV rules, keyed by the
# kit's rule names; names the kit writes as a sum are kept as that sum) and
# the roles: where the generator uses a core rule, this flavour uses the named
# MV rule instead.  Cross-checked like the table above (tests/test_rules.py);
# the device limits also against the kit's model bins.
[flavours.g5v0d10v5]
nfet = "sky130_fd_pr__nfet_g5v0d10v5"
pfet = "sky130_fd_pr__pfet_g5v0d10v5"
nfet_wmin = 0.42        # difftap.2 (Magic: transistor width of allfetsstd, mvnfet included); smallest W bin
pfet_wmin = 0.42
nfet_lmin = 0.5         # poly.13 (MV gate length); smallest L bin of the models
pfet_lmin = 0.5
marker = "hvi"          # the kit reads thick oxide from hvi over the diffusion

[flavours.g5v0d10v5.rules]
"difftap.14"  = 0.29    # MV diffusion width
"difftap.15a" = 0.3     # MV diffusion spacing
"difftap.15b" = 0.37    # MV n-diffusion to MV p-tap spacing
"difftap.16"  = 0.7     # MV butting tap length
"difftap.17"  = 0.33    # nwell enclosure of MV p-diffusion
"difftap.19"  = 0.33    # nwell enclosure of MV n-tap
"difftap.20"  = 0.43    # HV nwell to p-tap (the kit checks difftap.20 + difftap.17 = 0.76)
"difftap.23+difftap.22" = 0.36   # LV diffusion to MV diffusion
"poly.13"     = 0.45    # MV gate length
"nwell.8"     = 2.0     # HV nwell to LV nwell spacing
"hvi.1"       = 0.6     # hvi width
"hvi.2a"      = 0.7     # hvi spacing
"hvi.5"       = 0.7     # hvi to hvi or LV nwell spacing
"hvi.5+nsd/psd.5" = 0.825        # MV diffusion to LV nwell
"hvntm.1"     = 0.7     # hvntm width
"hvntm.2"     = 0.7     # hvntm spacing
"LU.2"        = 15.0    # latch-up: n-diffusion to p-tap (licon centre) at most
"LU.3"        = 15.0    # latch-up: p-diffusion to n-tap at most

[flavours.g5v0d10v5.roles]
"difftap.3"  = "difftap.15a"    # spacing between the stages' diffusions
"difftap.8"  = "difftap.17"     # n-well enclosure of the pfet row
"difftap.10" = "difftap.19"     # n-well enclosure of the n+ guard band
"difftap.11" = "difftap.20"     # p+ guard bar to the n-well edge
