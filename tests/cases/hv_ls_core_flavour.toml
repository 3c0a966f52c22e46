# a level shifter in front of a core-device chain (no flavour named): refused
[driver]
name     = "umb_hv_drv_sym_x1"
kind     = "tapered"
template = "slice_hv"
x        = 1
taper    = 3
stages   = ["INV", "INV", "INV", "INV"]
[levelshift]
inv = 1
n   = [2.52, 0.5]
p   = [0.42, 1.0]
