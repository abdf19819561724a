| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Divide-by-four from -6 dBm, 100 ohm source | at least 3.99, at most 4.01 | 4.0002 |  | slow_hot fin=25000000000.0 pin_dbm=-6 | 4 | 4.0002 | met on the schematic |
| Divide-by-four from -6 dBm, 20 mismatch runs | at least 3.99, at most 4.01 | 4.0002 |  | tt fin=25000000000.0 pin_dbm=-6 sample 16 | 3.9999 | 4.0002 | met on the schematic |
| Divider output swing per side into 50 ohm | at least 250 | 287.7 | mV | slow_hot fin=23800000000.0 pin_dbm=-6 | 287.7 | 428.41 | met on the schematic |
| Lowest VCO frequency over Vtune 0 to 1.2 V | at most 23.8 | 23.326 | GHz | fast_cold | 21.627 | 23.326 | met on the schematic |
| Highest VCO frequency over Vtune 0 to 1.2 V | at least 26.2 | 26.684 | GHz | slow_hot | 26.684 | 29.049 | met on the schematic |
| Least VCO output power into 100 ohm differential across the band | at least 2 | 2.5585 | dBm | slow_hot | 2.5585 | 7.1633 | met on the schematic |
| VCO outputs from antiphase, 20 mismatch runs | at most 3 | 0.83162 | deg | tt sample 9 | 0.019797 | 0.83162 | met on the schematic |
| VCO time to 90% of final amplitude after a 100 ps supply ramp | at most 3 | 2.1156 | ns | slow_hot | 1.8686 | 2.1156 | met on the schematic |
| Whole chain divides the VCO by four, typical corner | at least 3.99, at most 4.01 | 4.0013 |  | tt vtune=1.2 | 4.0001 | 4.0013 | met on the schematic |
| Whole chain divides the VCO by four | at least 3.99, at most 4.01 | 4.0039 |  | fast_hot vtune=1.2 | 4 | 4.0039 | met on the schematic |
| Supply power of the whole chain | at most 200 | 138.83 | mW | tt vtune=1.2 | 136.57 | 138.83 | met on the schematic |
| Largest npn13G2 collector-emitter voltage, whole chain | at most 1.6 | 1.52 | V | fast_cold vtune=1.2 | 1.3035 | 1.52 | met on the schematic |
| Largest voltage across a varactor, whole chain | at most 1.32 | 1.1954 | V | fast_cold vtune=1.2 | 0.80037 | 1.1954 | met on the schematic |
| Largest npn13G2 collector-emitter voltage, VCO band bench | at most 1.6 | 1.5095 | V | fast_cold | 1.1977 | 1.5095 | met on the schematic |
| Largest voltage across a varactor, VCO band bench | at most 1.32 | 1.203 | V | fast_cold | 1.2022 | 1.203 | met on the schematic |
| Model frequency against the transistor VCO at three tune points | at most 1.5 |  | % |  |  |  | not measured |
| Phase noise at 1 MHz from 25 GHz, Leeson estimate from .noise | at most -95 |  | dBc/Hz |  |  |  | not measured (stretch) |
| Largest voltage across any sg13_lv device, whole chain from the supply ramp | at most 1.32 | 1.1954 | V | fast_cold vtune=1.2 | 0.81792 | 1.1954 | met on the schematic |
| Largest voltage across any sg13_lv device, divider from the supply ramp | at most 1.32 | 0.96807 | V | fast_hot fin=23800000000.0 pin_dbm=-6 | 0.79731 | 0.96807 | met on the schematic |
| Largest npn13G2 collector-emitter voltage, divider from the supply ramp | at most 1.6 | 1.4865 | V | slow_cold fin=23800000000.0 pin_dbm=-6 | 1.2329 | 1.4865 | met on the schematic |
| Least drain-source voltage of any NMOS tail in the divider, settled | at least 0.25 | 0.34134 | V | slow_cold fin=26200000000.0 pin_dbm=-6 | 0.34134 | 0.7504 | met on the schematic |
| Least collector-emitter voltage of the output pair, settled | at least 0.6 | 0.70871 | V | fast_hot fin=25000000000.0 pin_dbm=-6 | 0.70871 | 1.1138 | met on the schematic |
| Largest base-collector voltage of the output pair, settled | at most 0.3 | 0.16502 | V | fast_hot fin=25000000000.0 pin_dbm=-6 | -0.16097 | 0.16502 | met on the schematic |
| Largest npn13G2 collector-emitter voltage, divider from the supply ramp, strongest tap | at most 1.6 | 1.4908 | V | slow_cold fin=26200000000.0 pin_dbm=0 | 1.2776 | 1.4908 | met on the schematic |
