# umb_sres

Secondary series-resistor stage: a kit poly resistor (res_generic_po) from PAD to PADI and a secondary grounded-gate nfet clamp on PADI.  Place it between a primary clamp and a receiver.
No ESD rating is claimed.

Size: 20 x 15 um, CLASS PAD INOUT; pins PAD, PADI, VDD, VSS (PAD on the pad side, PADI on the core side, VDD / VSS met3 straps).

Devices (um):

- grounded-gate nfet W/L 6.4/0.15
- res_generic_po: body 1 wide, 12 long (12 squares, drawn 578 ohm at 48.2 ohm/sq)

Post-extraction (kit full ngspice library), 1.80 V, 25 C; PAD through 50 ohm; fast step 0 -> 3.3 V then -> -1.5 V in 1 ns; currents into PAD; ll / hh: the kit's low / high resistor corners:

| corner | leak 0 V (nA) | leak 1.8 V (nA) | I at -1 V (mA) | I at 2.8 V (mA) | fast: PAD max / min (V) | R (ohm) | fast: PADI min (V) |
|---|---|---|---|---|---|---|---|
| tt | -0.000 | 0.008 | -0.289 | 0.000 | 3.300 / -1.465 | 810 | -0.895 |
| ss | 0.000 | 0.005 | -0.262 | 0.000 | 3.300 / -1.465 | 810 | -0.908 |
| ff | 0.000 | 0.025 | -0.313 | 0.000 | 3.300 / -1.464 | 810 | -0.885 |
| sf | 0.000 | 0.034 | -0.321 | 0.000 | 3.300 / -1.464 | 810 | -0.882 |
| fs | 0.000 | 0.004 | -0.260 | 0.000 | 3.300 / -1.465 | 810 | -0.908 |
| ll | 0.000 | 0.008 | -0.305 | 0.000 | 3.300 / -1.462 | 741 | -0.904 |
| hh | -0.000 | 0.008 | -0.272 | 0.000 | 3.300 / -1.467 | 899 | -0.885 |
