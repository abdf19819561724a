| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Divide-by-four from -6 dBm, 100 ohm source | at least 3.99, at most 4.01 | 4.0003 |  | fast_hot fin=23800000000.0 pin_dbm=-6 | 3.9999 | 4.0003 | met |
| Divide-by-four from -6 dBm, 20 mismatch runs | at least 3.99, at most 4.01 | 4.0006 |  | tt fin=26200000000.0 pin_dbm=-6 sample 8 | 3.9997 | 4.0006 | met |
| Divider output swing per side into 50 ohm | at least 250 | 271.8 | mV | slow_hot fin=26200000000.0 pin_dbm=-6 | 271.8 | 413.13 | met |
| Lowest VCO frequency over Vtune 0 to 1.2 V | at most 23.8 | 23.114 | GHz | fast_cold | 21.716 | 23.114 | met on the schematic |
| Highest VCO frequency over Vtune 0 to 1.2 V | at least 26.2 | 26.773 | GHz | slow_hot | 26.773 | 29.592 | met on the schematic |
| Least VCO output power into 100 ohm differential across the band | at least 2 | 3.8155 | dBm | slow_hot | 3.8155 | 7.5599 | met on the schematic |
| VCO outputs from antiphase, 20 mismatch runs | at most 3 | 0.17927 | deg | tt sample 13 | 0.0097218 | 0.17927 | met on the schematic |
| VCO time to 90% of final amplitude after a 100 ps supply ramp | at most 3 | 2.1545 | ns | slow_hot | 1.905 | 2.1545 | met on the schematic |
| Whole chain divides the VCO by four, typical corner | at least 3.99, at most 4.01 | 4.0001 |  | tt vtune=1.2 | 4.0001 | 4.0001 | met on the schematic |
| Whole chain divides the VCO by four | at least 3.99, at most 4.01 | 4.0001 |  | slow_cold vtune=0 | 4 | 4.0001 | met on the schematic |
| Supply power of the whole chain | at most 200 | 148.47 | mW | tt vtune=1.2 | 145.78 | 148.47 | met on the schematic |
| Largest npn13G2 collector-emitter voltage, whole chain | at most 1.6 | 1.5576 | V | fast_hot vtune=1.2 | 1.3702 | 1.5576 | met on the schematic |
| Largest voltage across a varactor, whole chain | at most 1.32 | 1.2913 | V | fast_cold vtune=1.2 | 0.95462 | 1.2913 | met on the schematic |
| Largest npn13G2 collector-emitter voltage, VCO band bench | at most 1.6 | 1.5582 | V | fast_hot | 1.2619 | 1.5582 | met on the schematic |
| Largest voltage across a varactor, VCO band bench | at most 1.32 | 1.2841 | V | fast_cold | 1.2003 | 1.2841 | met on the schematic |
| Model frequency against the transistor VCO at three tune points | at most 1.5 | 0.3109 | % | slow_cold | 0.12 | 0.3109 | met on the schematic |
| Phase noise at 1 MHz from 25 GHz, Leeson estimate from .noise | at most -95 | -95.357 | dBc/Hz | slow_hot | -97.998 | -95.357 | met on the schematic (stretch) |
| Largest voltage across any sg13_lv device, whole chain from the supply ramp | at most 1.32 | 1.2913 | V | fast_cold vtune=1.2 | 0.95462 | 1.2913 | met on the schematic |
| Largest voltage across any sg13_lv device, divider from the supply ramp | at most 1.32 | 0.99235 | V | fast_hot fin=26200000000.0 pin_dbm=-6 | 0.79479 | 0.99235 | met |
| Largest npn13G2 collector-emitter voltage, divider from the supply ramp | at most 1.6 | 1.549 | V | slow_cold fin=23800000000.0 pin_dbm=-6 | 1.3188 | 1.549 | met |
| Least drain-source voltage of any NMOS tail in the divider, settled | at least 0.25 | 0.36857 | V | slow_cold fin=23800000000.0 pin_dbm=-6 | 0.36857 | 0.77766 | met |
| Least collector-emitter voltage of the output pair, settled | at least 0.6 | 0.6924 | V | fast_hot fin=26200000000.0 pin_dbm=-6 | 0.6924 | 1.0955 | met |
| Largest base-collector voltage of the output pair, settled | at most 0.3 | 0.18234 | V | fast_hot fin=26200000000.0 pin_dbm=-6 | -0.13655 | 0.18234 | met |
| Largest npn13G2 collector-emitter voltage, divider from the supply ramp, strongest tap | at most 1.6 | 1.5524 | V | slow_cold fin=23800000000.0 pin_dbm=0 | 1.334 | 1.5524 | met |
| Largest offset of a latch's output common mode from its input's | at most 50 | 1.5304 | mV | slow_hot fin=23800000000.0 pin_dbm=-6 | 0.24909 | 1.5304 | met |
| Largest offset of a latch's output common mode from its input's, 20 mismatch runs | at most 50 | 5.1648 | mV | tt fin=23800000000.0 pin_dbm=-6 sample 9 | 0.62512 | 5.1648 | met |
| Settled peak-to-peak ripple of the tune voltage at the varactors, whole chain | at most 40 | 1.6632 | mV | fast_cold vtune=0 | 0.55332 | 1.6632 | met on the schematic |
| Settled peak-to-peak ripple of the tune voltage at the varactors, VCO band bench | at most 40 | 1.7918 | mV | fast_cold | 0.9004 | 1.7918 | met on the schematic |
| Model frequency at vtune 0, fitted from the transistor VCO | at most 23.8 | 23.114 | GHz | fast_cold | 21.715 | 23.114 | met on the schematic |
| Model frequency at vtune 1.2 V, fitted from the transistor VCO | at least 26.2 | 26.772 | GHz | slow_hot | 26.772 | 29.591 | met on the schematic |
| Divider input threshold at 25 GHz that the model holds, extracted divider | at most -6 | -23 | dBm | slow_hot | -48.25 | -23 | met on the schematic |
| Divider input threshold at 23.8 GHz that the model holds, extracted divider | at most -6 | -26 | dBm | slow_hot | -42.25 | -26 | met on the schematic |
| Divider input threshold at 26.2 GHz that the model holds, extracted divider | at most -6 | -20 | dBm | slow_hot | -37 | -20 | met on the schematic |
| Lowest VCO frequency, 2% under the band's low edge | at most 23.33 | 23.114 | GHz | fast_cold | 21.716 | 23.114 | met on the schematic |
| Highest VCO frequency, 2% over the band's high edge | at least 26.72 | 26.773 | GHz | slow_hot | 26.773 | 29.592 | met on the schematic |
| Least VCO output power into 100 ohm differential, with margin | at least 3 | 3.8155 | dBm | slow_hot | 3.8155 | 7.5599 | met on the schematic |
| Tap as the available power of a 100 ohm source giving the same voltage at the divider pins | at least -5 | -3.9455 | dBm | slow_cold | -3.9455 | 0.22288 | met on the schematic |
| Local KVCO where the tuning curve crosses 25 GHz | at most 9 | 8.6041 | GHz/V | fast_hot | 7.6833 | 8.6041 | met on the schematic |
| Largest over smallest local KVCO from 23.8 to 26.2 GHz | at most 3 | 1.7325 |  | slow_hot | 1.1355 | 1.7325 | met on the schematic |
| Least collector-emitter voltage of the core pair, settled, at every tune point | at least 0.4 | 0.60626 | V | slow_cold | 0.60626 | 0.69124 | met on the schematic |
| Largest base-collector voltage of the core pair, settled, at every tune point | at most 0.56 | 0.39329 | V | slow_cold | 0.21623 | 0.39329 | met on the schematic |
| Largest frequency pushing at the tune points inside 23.8 to 26.2 GHz, vcc 2% either side | at most 0.4 | 0.11769 | GHz/V | slow_hot | 0.047515 | 0.11769 | met on the schematic |
| Largest voltage across a varactor, tune pin at 1.31 V | at most 1.32 | 1.3106 | V | fast_cold | 1.3103 | 1.3106 | met on the schematic |
| Largest voltage across any sg13_lv device, tune pin at 1.31 V | at most 1.32 | 1.3106 | V | fast_cold | 1.3103 | 1.3106 | met on the schematic |
| Largest npn13G2 collector-emitter voltage, tune pin at 1.31 V | at most 1.6 | 1.5588 | V | fast_hot | 1.262 | 1.5588 | met on the schematic |
| Largest collector-emitter voltage of the TX cascode into VSWR 1.5 at four phases, from t = 0 | at most 1.6 | 1.5403 | V | fast_cold | 1.3136 | 1.5403 | met on the schematic |
| Largest npn13G2 collector-emitter voltage, 100 ps supply ramp with the bias held back | at most 1.6 | 1.5159 | V | fast_hot | 1.5159 | 1.5159 | met on the schematic |
| Supply power on vcc: the VCO, its bias and buffer, and the divider | at most 150 | 148.47 | mW | tt vtune=1.2 | 145.78 | 148.47 | met on the schematic |
| Largest npn13G2 collector-emitter voltage in the divider from a 0 dBm tap, 20 mismatch runs | at most 1.6 | 1.5673 | V | slow_cold fin=23800000000.0 pin_dbm=0 sample 11 | 1.5378 | 1.5673 | met |
| Least collector-emitter voltage of the output pair, settled, 20 mismatch runs | at least 0.6 | 0.65329 | V | fast_hot fin=26200000000.0 pin_dbm=-6 sample 12 | 0.65329 | 0.70718 | met |
| Largest base-collector voltage of the output pair, settled, 20 mismatch runs | at most 0.3 | 0.21327 | V | fast_hot fin=26200000000.0 pin_dbm=-6 sample 12 | 0.17172 | 0.21327 | met |
| Largest npn13G2 collector-emitter voltage, whole chain, vcc swept at DC from 0 to 2.625 V | at most 1.6 | 1.4003 | V | slow_cold vtune=0 | 1.2731 | 1.4003 | met on the schematic |
| Largest voltage across a varactor, whole chain, vcc swept at DC from 0 to 2.625 V | at most 1.32 | 1.2 | V | tt vtune=1.2 | 0.82981 | 1.2 | met on the schematic |
| Largest voltage across any sg13_lv device, whole chain, vcc swept at DC from 0 to 2.625 V | at most 1.32 | 1.2 | V | tt vtune=1.2 | 0.84975 | 1.2 | met on the schematic |
| Largest time to 90% of the final amplitude after a 100 ps supply ramp, vtune 0 V, 40 seeded realisations of the start-up kick | at most 3 | 2.7636 | ns | slow_hot kick_seed=23 | 2.051 | 2.7636 | met on the schematic |
| Largest time to 90% of the final amplitude after a 100 ps supply ramp, vtune 0 V, 20 seeded realisations of the start-up kick | at most 3 | 2.3056 | ns | slow_cold kick_seed=2 | 1.8676 | 2.3056 | met on the schematic |
