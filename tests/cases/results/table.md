| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ten 2 fC events at 100 kHz, each counted exactly once | at least 10, at most 10 | 10 |  | tt | 10 | 10 | met on the schematic |
| Comparator pulse width for 2 fC | at least 0.4, at most 1.5 | 0.61338 | us | tt | 0.61338 | 0.74375 | met on the schematic |
| Idle supply current, AVDD and DVDD, schematic at typical | at most 200 | 166.02 | uA | tt | 166.02 | 166.02 | met on the schematic |
| Count threshold, mean plus 3 sigma, below the smallest event of 0.3 fC | at most 0.3 | 0.26457 | fC | slow_hot, 3sigma of 30 samples | 0.21773 | 0.26457 | met on the schematic |
| Input-referred count threshold, mismatch sigma, no trim | at most 0.05 | 0.0045576 | fC | tt, sigma of 30 samples | 0.0045576 | 0.0045576 | met on the schematic |
| Model count loss, Poisson arrivals averaging 100 kHz | at most 8 | 7.65 | % | slow_hot | 6.34 | 7.65 | met on the schematic (stretch) |
| Self-checking sequencer bench around the channel model, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Comparator pulse width for 2 fC, every one of 10 mismatch samples | at least 0.4, at most 1.5 | 0.59646 | us | tt sample 3 | 0.59646 | 0.62834 | met on the schematic |
