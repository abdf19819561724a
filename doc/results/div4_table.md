| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Extracted divide-by-four from -6 dBm at 25 GHz, 100 ohm source | at least 3.99, at most 4.01 | 4.0003 |  | fast_hot fin=25000000000.0 pin_dbm=-6 | 4 | 4.0003 | met |
