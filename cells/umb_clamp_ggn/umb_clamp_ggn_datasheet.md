# umb_clamp_ggn

Grounded-gate nfet pad clamp: a wide nfet from PAD to VSS, gate, source and body on VSS.  Off between the rails; its drain-body junction (and channel) conducts when PAD goes below VSS.  Above VDD it does not conduct in the kit's models (no snapback is modelled).
No ESD rating is claimed.

Size: 20 x 15 um, CLASS PAD INOUT; pins PAD, VDD, VSS (PAD on the pad side, VDD / VSS met3 straps).

Devices (um):

- grounded-gate nfet W/L 38.4/0.15

Post-extraction at every Liberty corner; PAD through 50 ohm; fast step 0 -> VDD + 1.5 V then -> -1.5 V in 1 ns; currents into PAD; PAD capacitance at VDD/2:

| corner | leak 0 V (nA) | leak VDD (nA) | I at -1 V (mA) | I at VDD + 1 V (mA) | fast: PAD max / min (V) | C(PAD) (fF) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | -0.000 | 0.024 | -5.452 | 0.000 | 3.300 / -1.120 | 28.5 |
| tt_100C_1v80 | 0.000 | 1.428 | -5.751 | 0.000 | 3.300 / -1.117 | 28.6 |
| ss_100C_1v60 | 0.000 | 0.423 | -5.487 | 0.000 | 3.100 / -1.125 | 30.2 |
| ss_n40C_1v60 | -0.000 | 0.000 | -5.597 | 0.000 | 3.100 / -1.117 | 29.9 |
| ff_n40C_1v95 | -0.000 | 0.001 | -5.986 | 0.000 | 3.450 / -1.103 | 27.0 |
| ff_100C_1v95 | 0.000 | 4.786 | -5.931 | 0.000 | 3.450 / -1.111 | 27.2 |
| sf_025C_1v80 | 0.000 | 0.070 | -6.208 | 0.000 | 3.300 / -1.102 | 26.4 |
| fs_025C_1v80 | 0.000 | 0.008 | -4.724 | 0.000 | 3.300 / -1.138 | 30.6 |
