* umb_io_drv_sym_x1 -- output I/O: umb_drv_sym_x1 with a grounded-gate nfet clamp and a
* dual-diode clamp on its pad, under the bond pad (PAD).
* Hand-written LVS reference, composed of the parts' hand CDLs.
.SUBCKT umb_io_drv_sym_x1 A PAD VDD VSS
XGGN PAD VDD VSS umb_clamp_ggn
XDRV A PAD VDD VSS umb_drv_sym_x1
XDIO PAD VDD VSS umb_clamp_dio
.ENDS
