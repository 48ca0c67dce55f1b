| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| line error after endpoint correction, every corner | at most 12.5 | 38.618 | mV | fast_hot | 25.435 | 38.618 | missed on the schematic |
| threshold_typical | at least 0 | 1.8499 | V | tt temp=27 vdd=3.3 | 1.8499 | 1.8499 | met on the schematic (stretch) |
| threshold_mismatch | at most 0.008 | 0.0015996 | V | tt, sigma of 20 samples | 0.0015996 | 0.0015996 | met on the schematic |
| model \| transistors, worst gamma error | at most 3 |  | mV |  |  |  | not measured |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| least T less S of the code-255 column over the ramp | at least 0.12 | 0.2777 | V | fast_hot vdd=3.0 | 0.2777 | 0.2777 | met on the schematic |
| linearity_mismatch | at most 12.5 | 6.274 | mV | tt sample 1 | 1.482 | 6.274 | met on the schematic |
