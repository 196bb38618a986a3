| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, least value from 3.1 to 10.6 GHz | at least 8 | 9.48 | dB | slow_hot | 9.48 | 11.69 | met |
| Noise figure, greatest value from 3.1 to 10.6 GHz | at most 5 | 4.14 | dB | slow_hot | 2.98 | 4.14 | met |
| Noise figure, stretch goal | at most 4 | 4.14 | dB | slow_hot | 2.98 | 4.14 | stretch missed |
| Supply power at code 8 | at most 22 | 20.11 | mW | tt | 20.11 | 20.11 | met |
| Largest \|VCE\| of any npn13G2 at 1.89 V | at most 1.5 | 1.40 | V | slow_hot vdd=1.89 | 1.36 | 1.40 | met |
| Core current after power-up against the code sweep's | -1 to 1 | -0.26 | % | tt | -0.26 | -0.11 | met |
| Core current error after trim | at most 5 | 2.10 | % | tt sample 2 | 0.41 | 2.10 | met |
