# A grounded-gate clamp too wide for the slice: its fingers do not fit between the guard rings.
[driver]
name = "umb_clamp_ggn"
kind = "padclamp"

[padclamp]
ggn = [160.0, 0.15]
