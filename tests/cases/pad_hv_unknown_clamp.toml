# Bad input: a pad clamp that is not a 3.3 V slice of the library (umbrellapad.iocells.hv_specs).
# umbrellapad 3.3 V pad template: the placeable 3.3 V I/O cells (umb_io_hv_*),
# each a 3.3 V slice (templates/slice_hv.toml) under the library's bond pad
# (umb_bondpad, the same cell as the 1.8 V pad cells'), the 3.3 V supply pads,
# the pad-height fillers and the pad corner.  Units: micrometres.  Origin at the
# lower-left corner; the core side is y = 0 (where the 3.3 V slices sit, with
# their seven met3 straps), the die edge is y = height.
#
# Which cells exist is not listed here: there is one pad cell per 3.3 V slice of
# the library (umbrellapad.iocells.hv_specs): a driver, tri-state driver or
# receiver gives an I/O cell umb_io_hv_<x> (PAD on the bond pad, its core-side
# pins the cell's pins), a supply slice a supply pad (its net on the bond pad),
# a spacer a pad-height filler, the corner slice's template the pad corner.  The
# signal slice (with the pad clamps below) sits in the middle of the cell, the
# rest filled with the widest spacers, so every pad pin lands under the bond pad.
[io]
slice_template = "slice_hv"
width  = 60.0           # every 3.3 V I/O cell: two 30 um slice widths (the bond pad's pitch)
height = 96.5           # slices (33.5 um) + gap + bond pad (61 um) + 1.5 um of margin to the die edge
site_width = 5.0        # LEF SITE width of the 3.3 V I/O rows: the narrowest 3.3 V spacer

[bondpad]               # the bond pad cell umb_bondpad (same numbers as templates/pad.toml)
x      = 2.0
y      = 34.0           # 0.5 um above the slices: met2.3b from their top-edge pins
width  = 56.0
opening = 50.0
enclosure = 3.0
m2_top = 1.6
m3_top = 3.2
m4_top = 5.0

[compose]
# 3.3 V pad clamp slices placed beside every signal slice, left to right (their
# pad-side PAD pins join the slice's on the bond pad); none in the library yet
pad_clamps = ["umb_hv_clamp_none"]
# per supply pad: rail clamp slices placed beside its supply slice, e.g.
# VDDIO = ["umb_hv_clamp_rc"]; none in the library yet
[compose.rail_clamps]
