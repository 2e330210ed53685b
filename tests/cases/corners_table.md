| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref at the typical corner | at least 1.17, at most 1.27 | 1.2314 | V | tt | 1.2314 | 1.2314 | met on the schematic |
| Box temperature coefficient after extraction | at most 30 | 32.297 | ppm/C | fs_hot | 20.793 | 32.297 | missed on the schematic (stretch) |
| PSRR at 1 kHz | at least 50 | 36.998 | dB | ff_hot_vdd_low vdd=1.7 | 36.998 | 65.21 | missed on the schematic |
| Model against transistors, Vref over -40 to 125 C | at most 2 |  | mV |  |  |  | not measured |
| Magnitude of VREF with EN low | at most 10 | 0.010544 | mV | ff_hot_vdd_low | 0.00021105 | 0.010544 | met |
