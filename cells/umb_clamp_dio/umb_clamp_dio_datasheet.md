# umb_clamp_dio

Dual-diode pad clamp: diode_pw2nd (n+ island in the substrate, VSS to PAD) and diode_pd2nw (p+ island in the n-well, PAD to VDD) sharing their contact columns.
No ESD rating is claimed.

Size: 20 x 15 um, CLASS PAD INOUT; pins PAD, VDD, VSS (PAD on the pad side, VDD / VSS met3 straps).

Devices (um):

- diode_pw2nd_05v5: 3.2 x 14 island, area 44.8 um^2, perimeter 34.4 um
- diode_pd2nw_05v5: 6.5 x 14 island, area 91 um^2, perimeter 41 um

Post-extraction (kit full ngspice library), 1.80 V, 25 C; PAD through 50 ohm; fast step 0 -> 3.3 V then -> -1.5 V in 1 ns; currents into PAD:

| corner | leak 0 V (nA) | leak 1.8 V (nA) | I at -1 V (mA) | I at 2.8 V (mA) | fast: PAD max / min (V) |
|---|---|---|---|---|---|
| tt | -0.002 | 0.001 | -1.207 | 5.704 | 2.857 / -1.353 |
| ss | -0.002 | 0.001 | -1.207 | 5.704 | 2.857 / -1.353 |
| ff | -0.002 | 0.001 | -1.207 | 5.704 | 2.857 / -1.353 |
| sf | -0.002 | 0.001 | -1.207 | 5.704 | 2.857 / -1.353 |
| fs | -0.002 | 0.001 | -1.207 | 5.704 | 2.857 / -1.353 |
