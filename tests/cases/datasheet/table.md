| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| error after two-point trim | at least -1.5, at most 1.5 | 0.80623 | °C | sf_cold | -0.38204 | 0.80623 | met on the schematic |
| stretch: error after two-point trim within 1.0 °C | at least -1, at most 1 | 0.80623 | °C | sf_cold | -0.38204 | 0.80623 | met on the schematic (stretch) |
| model against the whole circuit | at most 0.3 |  | °C |  |  |  | not measured |
| shift of the trimmed reading per mV of VREF | at most 0.75 | 0.5413 | °C/mV | tt | 0.5027 | 0.5413 | met on the schematic |
