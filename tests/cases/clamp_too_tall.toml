# A diode clamp whose n+ island is taller than the template's nfet row.
[driver]
name = "umb_clamp_dio"
kind = "padclamp"

[padclamp]
dn = [5.0, 14.0]
dp = [6.5, 14.0]
