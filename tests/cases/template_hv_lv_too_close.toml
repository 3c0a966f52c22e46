# the 3.3 V template with the rx region's p+ band 0.5 um above the core n-well:
# MV diffusion closer than hvi.5+nsd/psd.5 (0.825 um) to an LV n-well
[slice]
width  = 30.0
height = 33.5
core_side = "bottom"
[straps]
layer = "met3"
[[strap]]
net = "VSSIO"
y = 0.2
width = 2.0
[[strap]]
net = "VCCD"
y = 6.5
width = 2.0
[[strap]]
net = "VSSIO"
y = 8.8
width = 2.0
[[strap]]
net = "VDDIO"
y = 22.0
width = 2.0
[pins]
layer = "met2"
width = 0.4
pad_width = 1.0
[guard]
ring_width = 0.8
device_gap = 0.5
[[region]]
name = "core"
flavour = "01v8"
pband = "VSSIO"
nband = "VCCD"
ptap_y = 0.7
nrow_y = 2.0
nrow_height = 1.5
channel = 1.0
prow_height = 2.5
ntap_y = 7.5
nwell_top = 8.5
channel_tracks = 1
[[region]]
name = "io"
flavour = "g5v0d10v5"
pband = "VSSIO"
nband = "VDDIO"
ptap_y = 9.0
nrow_y = 10.3
nrow_height = 3.2
channel = 2.0
prow_height = 6.5
ntap_y = 22.5
nwell_top = 23.65
channel_tracks = 1
marker_margin = 0.185
