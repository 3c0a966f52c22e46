# Malformed: the input transition left out.  specvalues must exit 2 naming the file
# and proof.input_transition_ps.
[proof]
loads_min_inverters = [10, 100, 1000]
corners_process = ["tt", "ss", "ff", "sf", "fs"]
[min_inverter]
nfet = "sky130_fd_pr__nfet_01v8"
pfet = "sky130_fd_pr__pfet_01v8"
wn_um = 0.42
wp_um = 0.84
l_um = 0.15
[driver]
stages = 4
taper = 3
x_allowed = [1, 2, 3, 4, 8]
