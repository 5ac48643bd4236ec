| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain | at least 60 | 66 | dB | ss_m20 | 66 | 72 | met on the schematic |
| ugf | at least 5000 | 9000 | Hz | ss_m20 | 9000 | 12000 | met on the schematic |
| idd | at most 8e-07 | 4.5e-07 | A | ss_m20 | 3.5e-07 | 4.5e-07 | met on the schematic |
| gain_rails | at least 40 | 48 | dB | ss_m20 vicm=0.0 | 48 | 55 | met on the schematic |
| gain_mc | at least 60 | 61 | dB | tt_27 sample 1 | 61 | 65 | met on the schematic |
| offset | at most 0.01 | 0.012 | V | tt_27, 3sigma of 3 samples | -0.006 | 0.012 | missed on the schematic (stretch) |
| ibulk | no limit | 1e-12 | A | tt_27 | 1e-12 | 2.5e-11 | measured on the schematic (stretch) |
