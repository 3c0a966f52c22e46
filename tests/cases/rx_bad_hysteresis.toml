# A Schmitt feedback inverter with a long L on a wide device (the sizing rule:
# a long L only where W is already minimal).
[driver]
name   = "umb_rx_st"
kind   = "receiver"
x      = 2
taper  = 1.5
stages = ["INV", "INV"]

[hysteresis]
n = [0.84, 0.30]
p = [0.42, 0.15]
