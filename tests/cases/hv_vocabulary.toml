# The sizing vocabulary on thick oxide (K = 0.84): INVU1 (its nfet ratio K/2 is
# below K: minimal W, longer L), INVD3, INV9.
[driver]
name    = "hv_vocabulary"
kind    = "tapered"
flavour = "g5v0d10v5"
x       = 1
taper   = 3
stages  = ["INVU", "INVD", "INV"]
