# Malformed: a misspelt field (wn instead of wn_um) must not be skipped silently.
# specvalues must exit 2 naming the file and min_inverter.wn.
[proof]
loads_min_inverters = [10, 100, 1000]
input_transition_ps = 100
corners_process = ["tt", "ss", "ff", "sf", "fs"]
[min_inverter]
nfet = "sky130_fd_pr__nfet_01v8"
pfet = "sky130_fd_pr__pfet_01v8"
wn = 0.42
wn_um = 0.42
wp_um = 0.84
l_um = 0.15
[driver]
stages = 4
taper = 3
x_allowed = [1, 2, 3, 4, 8]
