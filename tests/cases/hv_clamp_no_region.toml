# A 3.3 V grounded-gate clamp that does not name the region its device sits in:
# refused (driver.region), nothing drawn.
[driver]
name     = "umb_hv_clamp_ggn"
kind     = "padclamp"
template = "slice_hv"
flavour  = "g5v0d10v5"

[padclamp]
ggn = [38.4, 0.5]
