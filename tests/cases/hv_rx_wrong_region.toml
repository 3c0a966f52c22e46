# the receiver's core-device output stage put in the thick-oxide rx region: refused
[driver]
name     = "umb_hv_rx"
kind     = "receiver"
template = "slice_hv"
flavour  = "g5v0d10v5"
x        = 1
taper    = 3
stages   = ["INV", "INV"]
regions  = ["rx", "rx"]
flavours = ["g5v0d10v5", "01v8"]
