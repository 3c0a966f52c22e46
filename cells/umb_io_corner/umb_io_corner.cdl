* umb_io_corner -- pad corner (no devices); hand-written LVS reference.
.SUBCKT umb_io_corner VDD VSS
.ENDS
