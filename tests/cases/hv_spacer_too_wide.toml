# A 3.3 V spacer 40 um wide: wider than the 30 um slice, refused (slice.width).
[slice]
name     = "umb_hv_spacer_1"
kind     = "spacer"
width    = 40.0
template = "slice_hv"
