# bad input: a core-side pin (A) on the bond pad net
[io]
name  = "umb_io_drv_sym_x1"
kind  = "signal"
parts = ["umb_clamp_ggn", "umb_drv_sym_x1", "umb_clamp_dio"]
pad   = "PAD"

[nets]
PAD = ["0.PAD", "1.PAD", "2.PAD", "1.A"]
