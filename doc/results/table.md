| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Divide-by-four from -6 dBm, 100 ohm source | at least 3.99, at most 4.01 | 4.0004 |  | tt fin=23800000000.0 pin_dbm=-6 | 3.9998 | 4.0004 | met |
| Divide-by-four from -6 dBm, 20 mismatch runs | at least 3.99, at most 4.01 | 4.0005 |  | tt fin=25000000000.0 pin_dbm=-6 sample 5 | 3.9997 | 4.0005 | met |
| Divider output swing per side into 50 ohm | at least 250 | 300.98 | mV | slow_hot fin=23800000000.0 pin_dbm=-6 | 300.98 | 441.04 | met |
| Lowest VCO frequency over Vtune 0 to 1.2 V | at most 23.8 | 23.336 | GHz | fast_cold | 21.648 | 23.336 | met on the schematic |
| Highest VCO frequency over Vtune 0 to 1.2 V | at least 26.2 | 26.707 | GHz | slow_hot | 26.707 | 29.091 | met on the schematic |
| Least VCO output power into 100 ohm differential across the band | at least 2 | 2.6025 | dBm | slow_hot | 2.6025 | 7.1296 | met on the schematic |
| VCO outputs from antiphase, 20 mismatch runs | at most 3 | 1.235 | deg | tt sample 5 | 0.00040438 | 1.235 | met on the schematic |
| VCO time to 90% of final amplitude after a 100 ps supply ramp | at most 3 | 2.1161 | ns | slow_hot | 1.8698 | 2.1161 | met on the schematic |
| Whole chain divides the VCO by four, typical corner | at least 3.99, at most 4.01 | 4.0003 |  | tt vtune=1.2 | 4 | 4.0003 | met on the schematic |
| Whole chain divides the VCO by four | at least 3.99, at most 4.01 | 3.9997 |  | slow_hot vtune=0 | 3.9997 | 4.0003 | met on the schematic |
| Supply power of the whole chain | at most 200 | 138.39 | mW | tt vtune=1.2 | 136.54 | 138.39 | met on the schematic |
| Largest npn13G2 collector-emitter voltage, whole chain | at most 1.6 | 1.5361 | V | fast_cold vtune=1.2 | 1.2973 | 1.5361 | met on the schematic |
| Largest voltage across a varactor, whole chain | at most 1.32 | 1.2836 | V | fast_cold vtune=1.2 | 0.79891 | 1.2836 | met on the schematic |
| Largest npn13G2 collector-emitter voltage, VCO band bench | at most 1.6 | 1.514 | V | fast_cold | 1.2034 | 1.514 | met on the schematic |
| Largest voltage across a varactor, VCO band bench | at most 1.32 | 1.2038 | V | fast_cold | 1.2024 | 1.2038 | met on the schematic |
| Model frequency against the transistor VCO at three tune points | at most 1.5 | 1.1311 | % | fast_cold | 0.4517 | 1.1311 | met on the schematic |
| Phase noise at 1 MHz from 25 GHz, Leeson estimate from .noise | at most -95 | -83.145 | dBc/Hz | tt | -85.026 | -83.145 | missed on the schematic (stretch) |
| Largest voltage across any sg13_lv device, whole chain from the supply ramp | at most 1.32 | 1.2836 | V | fast_cold vtune=1.2 | 0.81056 | 1.2836 | met on the schematic |
| Largest voltage across any sg13_lv device, divider from the supply ramp | at most 1.32 | 0.96202 | V | fast_hot fin=25000000000.0 pin_dbm=-6 | 0.79339 | 0.96202 | met |
| Largest npn13G2 collector-emitter voltage, divider from the supply ramp | at most 1.6 | 1.4791 | V | slow_cold fin=23800000000.0 pin_dbm=-6 | 1.2377 | 1.4791 | met |
| Least drain-source voltage of any NMOS tail in the divider, settled | at least 0.25 | 0.33991 | V | slow_cold fin=23800000000.0 pin_dbm=-6 | 0.33991 | 0.7459 | met |
| Least collector-emitter voltage of the output pair, settled | at least 0.6 | 0.68279 | V | fast_hot fin=26200000000.0 pin_dbm=-6 | 0.68279 | 1.0873 | met |
| Largest base-collector voltage of the output pair, settled | at most 0.3 | 0.19348 | V | fast_hot fin=26200000000.0 pin_dbm=-6 | -0.12649 | 0.19348 | met |
| Largest npn13G2 collector-emitter voltage, divider from the supply ramp, strongest tap | at most 1.6 | 1.4944 | V | slow_cold fin=23800000000.0 pin_dbm=0 | 1.2882 | 1.4944 | met |
| Largest offset of a latch's output common mode from its input's | at most 50 | 1.0154 | mV | slow_hot fin=23800000000.0 pin_dbm=-6 | 0.16568 | 1.0154 | met |
| Largest offset of a latch's output common mode from its input's, 20 mismatch runs | at most 50 | 5.9549 | mV | tt fin=23800000000.0 pin_dbm=-6 sample 2 | 0.27766 | 5.9549 | met |
| Settled peak-to-peak ripple of the tune voltage at the varactors, whole chain | at most 40 | 23.218 | mV | fast_cold vtune=0 | 4.97 | 23.218 | met on the schematic |
| Settled peak-to-peak ripple of the tune voltage at the varactors, VCO band bench | at most 40 | 23.065 | mV | fast_cold | 11.928 | 23.065 | met on the schematic |
| Model frequency at vtune 0, fitted from the transistor VCO | at most 23.8 | 23.336 | GHz | fast_cold | 21.648 | 23.336 | met on the schematic |
| Model frequency at vtune 1.2 V, fitted from the transistor VCO | at least 26.2 | 26.706 | GHz | slow_hot | 26.706 | 29.09 | met on the schematic |
| Divider input threshold at 25 GHz that the model holds, extracted divider | at most -6 | -21 | dBm | slow_hot | -38 | -21 | met on the schematic |
