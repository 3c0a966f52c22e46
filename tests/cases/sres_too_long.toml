# A series resistor longer than the slice is wide.
[driver]
name = "umb_sres"
kind = "sres"

[sres]
res   = [1.0, 19.0]
clamp = [6.4, 0.15]
