# umb_clamp_dio

Dual-diode pad clamp: diode_pw2nd (n+ island in the substrate, VSS to PAD) and diode_pd2nw (p+ island in the n-well, PAD to VDD) sharing their contact columns.
No ESD rating is claimed.

Size: 20 x 15 um, CLASS PAD INOUT; pins PAD, VDD, VSS (PAD on the pad side, VDD / VSS met3 straps).

Devices (um):

- diode_pw2nd_05v5: 3.2 x 14 island, area 44.8 um^2, perimeter 34.4 um
- diode_pd2nw_05v5: 6.5 x 14 island, area 91 um^2, perimeter 41 um

Post-extraction at every Liberty corner; PAD through 50 ohm; fast step 0 -> VDD + 1.5 V then -> -1.5 V in 1 ns; currents into PAD; PAD capacitance at VDD/2:

| corner | leak 0 V (nA) | leak VDD (nA) | I at -1 V (mA) | I at VDD + 1 V (mA) | fast: PAD max / min (V) | C(PAD) (fF) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | -0.000 | 0.000 | -1.198 | 5.559 | 2.858 / -1.354 | 100.6 |
| tt_100C_1v80 | -0.184 | 0.117 | -1.694 | 15.738 | 2.731 / -1.334 | 103.2 |
| ss_100C_1v60 | -0.184 | 0.117 | -1.694 | 15.738 | 2.531 / -1.334 | 116.5 |
| ss_n40C_1v60 | -0.000 | -0.000 | -0.854 | 0.763 | 2.742 / -1.367 | 109.3 |
| ff_n40C_1v95 | -0.000 | -0.000 | -0.854 | 0.763 | 3.092 / -1.367 | 86.2 |
| ff_100C_1v95 | -0.184 | 0.117 | -1.694 | 15.738 | 2.881 / -1.334 | 91.3 |
| sf_025C_1v80 | -0.000 | 0.000 | -1.198 | 5.559 | 2.858 / -1.354 | 95.6 |
| fs_025C_1v80 | -0.000 | 0.000 | -1.198 | 5.559 | 2.858 / -1.354 | 105.7 |
