| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Deviation from the ideal sine | at most 1.5 | 0.8904 | LSB | ss_cold | 0.8001 | 0.8904 | met on the schematic |
| SFDR at 10.94 MHz | at least 50 | 64.324 | dBc | ss_cold | 64.324 | 67.512 | met on the schematic |
| Offset-DAC INL | at most 0.5 | 0.2883 | LSB | tt sample 2 | 0.111 | 0.2883 | met on the schematic |
| Model SFDR to 40 MHz | at least 55 |  | dBc |  |  |  | not measured |
| Decode leakage in power-down | no limit |  | uA |  |  |  | not measured (stretch) |
| DC swing at the rppd crossings | at least 0.34, at most 0.46 | 0.44134 | V | ff_hot rsh_rppd=286 | 0.36339 | 0.44134 | met on the schematic |
| Tail dip at a transition | at most 15 | 20.395 | mV | ss_cold | 14.425 | 20.395 | missed on the schematic |
