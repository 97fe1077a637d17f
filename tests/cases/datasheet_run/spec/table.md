| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Amplifier gain | at least 60 | 64.1 | dB | ss_hot | 64.1 | 72.5 | met |
| Amplifier noise | at most 18 | 16.5 | uVrms | ss_hot temp=85 | 14 | 16.5 | met |
| Amplifier power | at most 300 |  | uW |  |  |  | not measured |
| Amplifier noise, stretch | at most 12 | 16.5 | uVrms | ss_hot temp=85 | 14 | 16.5 | missed (stretch) |
| Buffer swing | at least 0.5, at most 1.5 | 1.4 | V | ff_cold | 1.2 | 1.4 | met on the schematic |
| Counter slack | at least 0 | 0.16 | ns | tt | 0.16 | 0.16 | met |
| Buffer gain | no limit | 0.5 | dB | tt | -0.25 | 0.5 | measured (stretch) |
