* umb_io_drv_tsf_x1 -- tri-state output I/O: umb_drv_tsf_x1 (PAD = A when OE = 1, else Z)
* with a grounded-gate nfet clamp and a dual-diode clamp on its pad.
* Hand-written LVS reference, composed of the parts' hand CDLs.
.SUBCKT umb_io_drv_tsf_x1 A OE PAD VDD VSS
XGGN PAD VDD VSS umb_clamp_ggn
XDRV A OE PAD VDD VSS umb_drv_tsf_x1
XDIO PAD VDD VSS umb_clamp_dio
.ENDS
