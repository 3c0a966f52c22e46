* umb_io_rx_pu -- input I/O: dual-diode clamp on PAD, series resistor PAD -> PADI
* with its secondary clamp, receiver umb_rx_pu from PADI to Y.
* Hand-written LVS reference, composed of the parts' hand CDLs.
.SUBCKT umb_io_rx_pu PAD Y VDD VSS
XDIO PAD VDD VSS umb_clamp_dio
XRES PAD PADI VDD VSS umb_sres
XRX PADI Y VDD VSS umb_rx_pu
.ENDS
