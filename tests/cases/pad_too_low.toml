# bad input: an I/O cell too low for its bond pad
# umbrellapad pad template: the fixed geometry of the placeable I/O cells
# (composed from slices and the bond pad), the supply pads, the pad-height
# fillers and the pad corner.  Units: micrometres.  Origin at the lower-left
# corner; the core side is y = 0 (where the slices sit, unchanged), the die edge
# is y = height.  Every number the pad cells draw comes from here or from
# rules/sky130A.toml.
[io]
width  = 60.0           # every I/O cell: three 20 um slices side by side
height = 70.0           # too low for the bond pad
site_width = 1.0        # LEF SITE width of the I/O rows (fillers come in 1 um steps)

[bondpad]
x      = 2.0            # lower-left corner of the bond pad cell in the I/O cell
y      = 15.5           # (0.5 um above the slices: met2.3b from their top-edge pins)
width  = 56.0           # met2..met5 plates (60 - 2 x 2: 4 um of met5 between neighbours >= met5.2)
opening = 50.0          # square passivation opening (the kit's pad layer, 76/20)
enclosure = 3.0         # met5 beyond the opening on every side
# the via stack below the opening, bands from the bottom of the bond pad cell:
# met2 [0, m2_top] with the via2 array, met3 [0, m3_top] with the via3 array
# above the via2 band, met4 [via3 band, m4_top] with one via4 row, met5 from the
# via4 band up; no via lies under the opening
m2_top = 1.6
m3_top = 3.2
m4_top = 5.0

[link]                  # receiver I/O: the series stage's PADI (core-side column) to
                        # the receiver's PAD (pad-side column), on met3 between the straps
y_low  = 3.5            # height of the via2 on the PADI column and of the met3 run
y_high = 8.0            # height of the via2 on the receiver's PAD column
width  = 0.4            # met3 width
