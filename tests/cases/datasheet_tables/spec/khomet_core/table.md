| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| endpoint-fit INL, extracted core, every corner | at most 12.5 | 5.52 | mV | slow_cold | 1.313 | 5.52 | met |
