| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| held step per charge | at least 4 | 4.1592 | mV/fC | ss_cold | 4.1592 | 4.8203 | met on the schematic |
| gain_typical | at least 4.5 | 4.8203 | mV/fC | tt | 4.8203 | 4.8203 | met on the schematic |
| gas gain over solid-state gain | no limit | 1.5342 |  | tt | 1.3515 | 1.6021 | measured on the schematic (stretch) |
| model | at most 0.5 |  |  |  |  |  | not measured |
