# A 3.3 V spacer 2.5 um wide: not a whole number of 1 um sites, refused (slice.width).
[slice]
name     = "umb_hv_spacer_1"
kind     = "spacer"
width    = 2.5
template = "slice_hv"
