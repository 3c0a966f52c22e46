# an enable latch (levelshift.en_p) on a driver without an enable: refused
[driver]
name     = "umb_hv_drv_sym_x1"
kind     = "tapered"
template = "slice_hv"
flavour  = "g5v0d10v5"
x        = 1
taper    = 3
stages   = ["INV", "INV", "INV", "INV"]
[levelshift]
inv  = 1
n    = [2.52, 0.5]
p    = [0.42, 1.0]
en_p = [0.84, 0.5]
