| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Divide-by-four from -6 dBm, 100 ohm source | at least 3.99, at most 4.01 | 4.0003 |  | fast_hot fin=23800000000.0 pin_dbm=-6 | 3.9997 | 4.0003 | met |
| Divide-by-four from -6 dBm, 20 mismatch runs | at least 3.99, at most 4.01 | 4.0005 |  | tt fin=25000000000.0 pin_dbm=-6 sample 5 | 3.9996 | 4.0005 | met |
| Divider output swing per side into 50 ohm | at least 250 | 283.86 | mV | slow_hot fin=26200000000.0 pin_dbm=-6 | 283.86 | 407.66 | met |
| Lowest VCO frequency over Vtune 0 to 1.2 V | at most 23.8 | 23.127 | GHz | fast_cold | 21.738 | 23.127 | met on the schematic |
| Highest VCO frequency over Vtune 0 to 1.2 V | at least 26.2 | 26.814 | GHz | slow_hot | 26.814 | 29.61 | met on the schematic |
| Least VCO output power into 100 ohm differential across the band | at least 2 | 3.8388 | dBm | slow_hot | 3.8388 | 7.5241 | met on the schematic |
| VCO outputs from antiphase, 20 mismatch runs | at most 3 | 0.49117 | deg | tt sample 17 | 0.033959 | 0.49117 | met on the schematic |
| VCO time to 90% of final amplitude after a 100 ps supply ramp | at most 3 | 2.6586 | ns | slow_hot | 2.3778 | 2.6586 | met on the schematic |
| Whole chain divides the VCO by four, typical corner | at least 3.99, at most 4.01 | 4.0001 |  | tt vtune=0 | 4.0001 | 4.0001 | met on the schematic |
| Whole chain divides the VCO by four | at least 3.99, at most 4.01 | 3.9992 |  | slow_hot vtune=0 | 3.9992 | 4.0001 | met on the schematic |
| Supply power of the whole chain | at most 200 | 173.76 | mW | tt vtune=1.2 | 171.04 | 173.76 | met on the schematic |
| Largest npn13G2 collector-emitter voltage, whole chain | at most 1.6 | 1.5673 | V | slow_cold vtune=0 | 1.3938 | 1.5673 | met on the schematic |
| Largest voltage across a varactor, whole chain | at most 1.32 | 1.2987 | V | fast_cold vtune=1.2 | 0.95654 | 1.2987 | met on the schematic |
| Largest npn13G2 collector-emitter voltage, VCO band bench | at most 1.6 | 1.5342 | V | fast_hot | 1.2588 | 1.5342 | met on the schematic |
| Largest voltage across a varactor, VCO band bench | at most 1.32 | 1.2879 | V | fast_cold | 1.201 | 1.2879 | met on the schematic |
| Model frequency against the transistor VCO at three tune points | at most 1.5 | 0.3185 | % | fast_hot | 0.11971 | 0.3185 | met on the schematic |
| Phase noise at 1 MHz from 25 GHz, Leeson estimate from .noise | at most -95 | -95.371 | dBc/Hz | slow_hot | -98.009 | -95.371 | met on the schematic (stretch) |
| Largest voltage across any sg13_lv device, whole chain from the supply ramp | at most 1.32 | 1.2987 | V | fast_cold vtune=1.2 | 0.95654 | 1.2987 | met on the schematic |
| Largest voltage across any sg13_lv device, divider from the supply ramp | at most 1.32 | 0.95913 | V | fast_hot fin=25000000000.0 pin_dbm=-6 | 0.79367 | 0.95913 | met |
| Largest npn13G2 collector-emitter voltage, divider from the supply ramp | at most 1.6 | 1.5788 | V | slow_cold fin=23800000000.0 pin_dbm=-6 | 1.3681 | 1.5788 | met |
| Least drain-source voltage of any NMOS tail in the divider, settled | at least 0.25 | 0.33992 | V | slow_cold fin=23800000000.0 pin_dbm=-6 | 0.33992 | 0.74589 | met |
| Least collector-emitter voltage of the output pair, settled | at least 0.6 | 0.61255 | V | fast_hot fin=26200000000.0 pin_dbm=-6 | 0.61255 | 1.0736 | met |
| Largest base-collector voltage of the output pair, settled | at most 0.3 | 0.26519 | V | fast_hot fin=26200000000.0 pin_dbm=-6 | -0.11976 | 0.26519 | met |
| Largest npn13G2 collector-emitter voltage, divider from the supply ramp, strongest tap | at most 1.6 | 1.5947 | V | slow_cold fin=23800000000.0 pin_dbm=0 | 1.3805 | 1.5947 | met |
| Largest offset of a latch's output common mode from its input's | at most 50 | 1.0162 | mV | slow_hot fin=26200000000.0 pin_dbm=-6 | 0.1657 | 1.0162 | met |
| Largest offset of a latch's output common mode from its input's, 20 mismatch runs | at most 50 | 5.9555 | mV | tt fin=23800000000.0 pin_dbm=-6 sample 2 | 0.27825 | 5.9555 | met |
| Settled peak-to-peak ripple of the tune voltage at the varactors, whole chain | at most 40 | 6.487 | mV | fast_cold vtune=0 | 2.113 | 6.487 | met on the schematic |
| Settled peak-to-peak ripple of the tune voltage at the varactors, VCO band bench | at most 40 | 6.8431 | mV | fast_cold | 3.4004 | 6.8431 | met on the schematic |
| Model frequency at vtune 0, fitted from the transistor VCO | at most 23.8 | 23.127 | GHz | fast_cold | 21.738 | 23.127 | met on the schematic |
| Model frequency at vtune 1.2 V, fitted from the transistor VCO | at least 26.2 | 26.814 | GHz | slow_hot | 26.814 | 29.61 | met on the schematic |
| Divider input threshold at 25 GHz that the model holds, extracted divider | at most -6 | -21 | dBm | slow_hot | -38 | -21 | met on the schematic |
| Divider input threshold at 23.8 GHz that the model holds, extracted divider | at most -6 | -24 | dBm | slow_hot | -47.5 | -24 | met on the schematic |
| Divider input threshold at 26.2 GHz that the model holds, extracted divider | at most -6 | -19.5 | dBm | slow_hot | -47.5 | -19.5 | met on the schematic |
| Lowest VCO frequency, 2% under the band's low edge | at most 23.33 | 23.127 | GHz | fast_cold | 21.738 | 23.127 | met on the schematic |
| Highest VCO frequency, 2% over the band's high edge | at least 26.72 | 26.814 | GHz | slow_hot | 26.814 | 29.61 | met on the schematic |
| Least VCO output power into 100 ohm differential, with margin | at least 3 | 3.8388 | dBm | slow_hot | 3.8388 | 7.5241 | met on the schematic |
| Tap as the available power of a 100 ohm source giving the same voltage at the divider pins | at least -5 | -3.897 | dBm | slow_hot | -3.897 | 0.21572 | met on the schematic |
| Local KVCO where the tuning curve crosses 25 GHz | at most 9 | 8.6484 | GHz/V | fast_hot | 7.7206 | 8.6484 | met on the schematic |
| Largest over smallest local KVCO from 23.8 to 26.2 GHz | at most 3 | 1.6717 |  | slow_hot | 1.1445 | 1.6717 | met on the schematic |
| Least collector-emitter voltage of the core pair, settled, at every tune point | at least 0.4 | 0.58634 | V | slow_cold | 0.58634 | 0.69334 | met on the schematic |
| Largest base-collector voltage of the core pair, settled, at every tune point | at most 0.56 | 0.41569 | V | slow_cold | 0.21351 | 0.41569 | met on the schematic |
| Largest frequency pushing at the tune points inside 23.8 to 26.2 GHz, vcc 2% either side | at most 0.4 | 0.18285 | GHz/V | slow_hot | 0.017545 | 0.18285 | met on the schematic |
| Largest voltage across a varactor, tune pin at 1.31 V | at most 1.32 | 1.3121 | V | fast_cold | 1.311 | 1.3121 | met on the schematic |
| Largest voltage across any sg13_lv device, tune pin at 1.31 V | at most 1.32 | 1.3121 | V | fast_cold | 1.311 | 1.3121 | met on the schematic |
| Largest npn13G2 collector-emitter voltage, tune pin at 1.31 V | at most 1.6 | 1.5347 | V | fast_hot | 1.2589 | 1.5347 | met on the schematic |
| Largest collector-emitter voltage of the TX cascode into VSWR 1.5 at four phases, from t = 0 | at most 1.6 | 1.5225 | V | fast_cold | 1.3259 | 1.5225 | met on the schematic |
| Largest npn13G2 collector-emitter voltage, 100 ps supply ramp with the bias held back | at most 1.6 | 1.5298 | V | fast_hot | 1.5298 | 1.5298 | met on the schematic |
