| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, least value from 3.1 to 10.6 GHz | at least 8 | 7.90 | dB | slow_hot | 7.90 | 11.50 | missed |
| Noise figure, greatest value from 3.1 to 10.6 GHz | at most 5 | 4.50 | dB | slow_hot | 3.10 | 4.50 | met |
| Noise figure, stretch goal | at most 4 | 4.50 | dB | slow_hot | 3.10 | 4.50 | stretch missed |
| Supply power at code 8 | at most 22 | 20.40 | mW | tt | 20.40 | 20.40 | met |
| Largest \|VCE\| of any npn13G2 at 1.89 V | at most 1.5 | 1.52 | V | tt vdd=1.89 | 1.41 | 1.52 | missed |
| Core current after power-up against the code sweep's | -1 to 1 | 1.20 | % | tt | 1.20 | 1.20 | not measured |
| Core current error after trim | at most 5 | 2.60 | % | tt sample 2 | -0.2156 | 2.60 | met |
