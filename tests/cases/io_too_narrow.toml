# bad input: two slices (40 um) where an I/O cell is three (60 um)
[io]
name  = "umb_io_drv_sym_x1"
kind  = "signal"
parts = ["umb_drv_sym_x1", "umb_clamp_dio"]
pad   = "PAD"

[nets]
PAD = ["0.PAD", "1.PAD"]
A   = ["0.A"]
