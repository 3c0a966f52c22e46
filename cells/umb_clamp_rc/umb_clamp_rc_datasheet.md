# umb_clamp_rc

RC-triggered VDD-VSS rail clamp: a C-R timer (pfet capacitor from VDD, long-L nfet resistor to VSS) and two inverters gate a 36 um nfet across the rails.  No ESD rating is claimed.

Size: 20 x 15 um, CLASS PAD POWER; pins VDD, VSS (met3 straps).

| stage | kind | nfet W/L | pfet W/L | fingers |
|---|---|---|---|---|
| 1 | RES | 0.42/3 | 0/0.15 | 1 |
| 2 | CAP | 0/0.15 | 8/2 | 2 |
| 3 | INV | 0.42/0.15 | 0.84/0.15 | 1 |
| 4 | INV | 1.68/0.15 | 3.36/0.15 | 1 |
| 5 | CLAMP | 36/0.15 | 0/0.15 | 12 |

Post-extraction, slow ramp 0 -> VDD in 100 us, fast ramp in 1 ns:

| corner | slow: peak I (uA) | fast: peak I (mA) | fast: gate max (V) | leakage at VDD (nA) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.013 | 16.15 | 1.791 | 0.456 |
| tt_100C_1v80 | 0.028 | 14.67 | 1.790 | 24.450 |
| ss_100C_1v60 | 0.006 | 10.30 | 1.595 | 2.606 |
| ss_n40C_1v60 | 0.010 | 12.47 | 1.600 | 0.000 |
| ff_n40C_1v95 | 0.013 | 22.27 | 1.936 | 0.130 |
| ff_100C_1v95 | 0.237 | 18.80 | 1.934 | 232.966 |
| sf_025C_1v80 | 0.546 | 16.98 | 1.789 | 0.131 |
| fs_025C_1v80 | 0.008 | 15.31 | 1.792 | 1.956 |
