# bad input: a part that is not a slice of the library
[io]
name  = "umb_io_drv_sym_x1"
kind  = "signal"
parts = ["umb_clamp_ggn", "umb_drv_sym_x3", "umb_clamp_dio"]
pad   = "PAD"

[nets]
PAD = ["0.PAD", "1.PAD", "2.PAD"]
A   = ["1.A"]
