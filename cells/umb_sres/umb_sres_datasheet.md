# umb_sres

Secondary series-resistor stage: a kit poly resistor (res_generic_po) from PAD to PADI and a secondary grounded-gate nfet clamp on PADI.  Place it between a primary clamp and a receiver.
No ESD rating is claimed.

Size: 20 x 15 um, CLASS PAD INOUT; pins PAD, PADI, VDD, VSS (PAD on the pad side, PADI on the core side, VDD / VSS met3 straps).

Devices (um):

- grounded-gate nfet W/L 6.4/0.15
- res_generic_po: body 1 wide, 12 long (12 squares, drawn 578 ohm at 48.2 ohm/sq)

Post-extraction at every Liberty corner; PAD through 50 ohm; fast step 0 -> VDD + 1.5 V then -> -1.5 V in 1 ns; currents into PAD; PAD capacitance at VDD/2:

| corner | leak 0 V (nA) | leak VDD (nA) | I at -1 V (mA) | I at VDD + 1 V (mA) | fast: PAD max / min (V) | C(PAD) (fF) | R (ohm) | fast: PADI min (V) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.000 | 0.004 | -0.287 | 0.000 | 3.300 / -1.465 | 8.8 | 811 | -0.901 |
| tt_100C_1v80 | 0.000 | 0.238 | -0.306 | 0.000 | 3.300 / -1.464 | 8.8 | 855 | -0.849 |
| ss_100C_1v60 | 0.000 | 0.071 | -0.300 | 0.000 | 3.100 / -1.464 | 9.1 | 870 | -0.846 |
| ss_n40C_1v60 | -0.000 | 0.000 | -0.298 | 0.000 | 3.100 / -1.465 | 9.0 | 791 | -0.917 |
| ff_n40C_1v95 | -0.000 | 0.000 | -0.319 | 0.000 | 3.450 / -1.464 | 8.5 | 765 | -0.916 |
| ff_100C_1v95 | 0.000 | 0.798 | -0.311 | 0.000 | 3.450 / -1.463 | 8.5 | 840 | -0.853 |
| sf_025C_1v80 | 0.000 | 0.012 | -0.324 | 0.000 | 3.300 / -1.464 | 8.4 | 811 | -0.884 |
| fs_025C_1v80 | 0.000 | 0.001 | -0.253 | 0.000 | 3.300 / -1.466 | 9.2 | 811 | -0.916 |

The kit's resistor spread at tt_025C_1v80: R = 733 ohm (low set), 811 (typical), 905 (high set).
