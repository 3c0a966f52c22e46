# umb_clamp_ggn

Grounded-gate nfet pad clamp: a wide nfet from PAD to VSS, gate, source and body on VSS.  Off between the rails; its drain-body junction (and channel) conducts when PAD goes below VSS.  Above VDD it does not conduct in the kit's models (no snapback is modelled).
No ESD rating is claimed.

Size: 20 x 15 um, CLASS PAD INOUT; pins PAD, VDD, VSS (PAD on the pad side, VDD / VSS met3 straps).

Devices (um):

- grounded-gate nfet W/L 38.4/0.15

Post-extraction (kit full ngspice library), 1.80 V, 25 C; PAD through 50 ohm; fast step 0 -> 3.3 V then -> -1.5 V in 1 ns; currents into PAD:

| corner | leak 0 V (nA) | leak 1.8 V (nA) | I at -1 V (mA) | I at 2.8 V (mA) | fast: PAD max / min (V) |
|---|---|---|---|---|---|
| tt | 0.000 | 0.049 | -5.653 | 0.000 | 3.300 / -1.114 |
| ss | 0.000 | 0.029 | -4.872 | 0.000 | 3.300 / -1.137 |
| ff | 0.000 | 0.150 | -6.322 | 0.000 | 3.300 / -1.094 |
| sf | 0.000 | 0.203 | -6.477 | 0.000 | 3.300 / -1.090 |
| fs | -0.000 | 0.025 | -4.807 | 0.000 | 3.300 / -1.140 |
