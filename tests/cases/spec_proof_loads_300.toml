# Damaged copy of request_values.toml: the proof's largest load is 300 minimum
# inverters instead of the request's 1000 (issue 24's input, on the spec's side).
# specvalues must exit 1 naming proof.loads_min_inverters, 300 and 1000.
[proof]
loads_min_inverters = [10, 100, 300]
input_transition_ps = 100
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
