# Malformed: not TOML (an unclosed list).  specvalues must exit 2 naming the file.
[proof]
loads_min_inverters = [10, 100, 1000
input_transition_ps = 100
