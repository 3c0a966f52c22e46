# The values the request states, transcribed from the request (REQUEST.md of the
# project's reference documents), each with the sentence it comes from.  Read by
# `python -m umbrellapad.specvalues` (its default spec) and tests/test_spec.py:
# the library's proof bench, proof, load inverter and driver sizing must equal them.

[proof]
# "Proof: Each driver is loaded by 10, 100 and 1000 minimum inverters, driven with
#  a 100 ps input transition."
loads_min_inverters = [10, 100, 1000]
input_transition_ps = 100          # 10-90 % (the library's transition measure)
# "At tt, ss, ff, sf and fs, the asymmetric driver's peak supply current on its
#  slow edge must be below the symmetric driver's."  Each process must be among
#  the corners the proof runs.
corners_process = ["tt", "ss", "ff", "sf", "fs"]

[min_inverter]
# A minimum inverter is INV1 of the request's vocabulary: "INVx with (W/L)p = 2Kx
# and (W/L)n = Kx" at x = 1, and "K is re-derived for SKY130 from the minimum
# nfet_01v8 and pfet_01v8 geometry".  The minimum geometry itself is the kit's:
# W = 0.42 um (difftap.2), L = 0.15 um (poly.1a), so K = 2.8, nfet 0.42/0.15,
# pfet 0.84/0.15.
nfet = "sky130_fd_pr__nfet_01v8"
pfet = "sky130_fd_pr__pfet_01v8"
wn_um = 0.42
wp_um = 0.84
l_um = 0.15

[driver]
# "A symmetric 4-stage tapered output driver with tapering factor 3, in three drives."
# "Slow-fall and slow-rise asymmetric versions of the same driver, in the same drives."
stages = 4
taper = 3
# "x is drawn from 1, 2, 3, 4 and 8."
x_allowed = [1, 2, 3, 4, 8]
