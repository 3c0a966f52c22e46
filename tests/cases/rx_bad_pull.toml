# A receiver whose pull option names no direction the slice knows.
[driver]
name   = "umb_rx_pu"
kind   = "receiver"
x      = 1
taper  = 3
stages = ["INV", "INV"]

[pull]
direction = "sideways"
wl = [0.42, 1.0]
