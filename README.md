# Fleqo

Fleqo is a 24 GHz local-oscillator source for a radar sensor chip in IHP SG13G2. A
differential Colpitts VCO tunes across the 24 GHz band and drives the transmit chain
through a common-base cascode. A small share of the VCO's current goes to a static
divide-by-four, whose 6 GHz output leaves through a 50 ohm driver for the board's PLL
synthesizer. The main figure is the divider's input sensitivity, held under mismatch.

```
 vtune ──► vco_core ══► vco_buffer ══► tx_p/tx_n          100 ohm differential, transmit chain
          (Colpitts,     (split CB     ║
           tail R)        cascode)     ╚══ tap_p/tap_n ─► div4 ───────────────────────────────► out_p/out_n
                                                          div_input ► div2 ─cmim─► div2 ► out_driver   50 ohm a side
```

Every block is a hand-written ngspice subcircuit in `circuits/` on the kit's npn13G2,
sg13_lv MOS, rppd, rsil and cap_cmim devices. The coils are lumped models with a Q of
15 at 25 GHz. The divider's latches put out the same common mode that they take in,
so master and slave connect directly with no level shifter.

## Results

All figures below come from one run, `make results` (`signoff run signoff/fleqo.toml`)
on commit eacca85, whose full table and every value are in `doc/results/`. Every
figure is from the schematic, with junction areas and estimated wire loads. Nothing is
drawn or extracted yet, and the model does not exist yet. The tt column holds the worst
tt value of the row's runs. The worst-corner column holds the worst value over all five
corners (tt, slow_cold, slow_hot, fast_cold, fast_hot) and where it fell.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| sens: divide-by-four from -6 dBm at 23.8, 25.0 and 26.2 GHz | 3.99 to 4.01 | 4.0002 | 4.0002 (slow_hot, 25 GHz) | schematic |
| sens_mismatch: the same, 20 mismatch runs | 3.99 to 4.01 | 3.9999 to 4.0002 | tt only | schematic |
| output: divider swing per side into 50 ohm | at least 250 mV | 354.7 mV | 287.7 mV (slow_hot) | schematic |
| band_low: lowest VCO frequency | at most 23.8 GHz | 22.49 GHz | 23.33 GHz (fast_cold) | schematic |
| band_high: highest VCO frequency | at least 26.2 GHz | 28.06 GHz | 26.68 GHz (slow_hot) | schematic |
| drive: least TX power into 100 ohm differential | at least +2 dBm | +5.18 dBm | +2.56 dBm (slow_hot) | schematic |
| balance: TX outputs from antiphase, 20 mismatch runs | at most 3 deg | 0.83 deg | tt only | schematic |
| startup: t90 after a 100 ps supply ramp | at most 3 ns | slow corners only | 2.12 ns (slow_hot) | schematic |
| chain_typical: whole chain divides by four | 3.99 to 4.01 | 4.0013 | tt only | schematic |
| chain: whole chain divides by four | 3.99 to 4.01 | 4.0013 | 4.0039 (fast_hot, vtune 1.2 V) | schematic |
| power: supply power of the whole chain | at most 200 mW | 138.8 mW | tt only | schematic |
| vce_chain: largest npn13G2 Vce, whole chain | at most 1.6 V | 1.40 V | 1.52 V (fast_cold) | schematic |
| varactor_chain: largest varactor voltage, whole chain | at most 1.32 V | 1.12 V | 1.20 V (fast_cold) | schematic |
| vce_band: largest npn13G2 Vce, VCO band bench | at most 1.6 V | 1.31 V | 1.51 V (fast_cold) | schematic |
| varactor_band: largest varactor voltage, VCO band bench | at most 1.32 V | 1.20 V | 1.20 V (fast_cold) | schematic |
| model_frequency: model against transistors | at most 1.5% | not measured | not measured | model not built |
| phase_noise (stretch): Leeson estimate at 1 MHz | at most -95 dBc/Hz | not measured | not measured | estimate not built |

The project's own rows, from the design reviews, hold the lv MOS voltages (at most
1.32 V), every npn13G2 in the divider (at most 1.6 V, also from a 0 dBm input), the
divider's NMOS tail headroom (at least 0.25 V) and the output pair's Vce and Vbc. All
of them are met at every corner in the same run. `doc/design_review.rst` lists them
with the findings that they cover.

Other tt figures of the same run: the VCO tunes from 22.49 to 28.06 GHz, the tap
delivers at least -2.3 dBm to the divider, each core tail carries 8.9 mA while
oscillating, and each latch's output common mode sits within 0.5 mV of its input
common mode. By hand (`signoff sim` at tt, 25 GHz, 0.5 dB steps) the divider still
divides at -19.5 dBm and not at -20 dBm.

Only a line that ends SIGNOFF PASS is signed off. The run above ends SIGNOFF OPEN,
because the rows and parts on `signoff/pending` are not built yet: the model, the
sensitivity search and curves, the div4 layout with its extraction, the phase-noise
estimate, the planted faults and the datasheet.

## Blocks

| Block | File | Ports besides vcc, gnd | Current at tt |
|---|---|---|---|
| coil | `circuits/coil.sp` | a b (coil_ct: a b ct) | none |
| vco_core | `circuits/vco_core.sp` | vtune col_p col_n | 2 x 7.3 mA DC, 8.9 mA oscillating, 1 mA bias |
| vco_buffer | `circuits/vco_buffer.sp` | col_p col_n tx_p tx_n tap_p tap_n | shares the core's current, 2 x 1.5 mA bleed, 0.5 mA bias |
| div_input | `circuits/div_input.sp` | in_p in_n ck_p ck_n | 2 x 2.5 mA, 0.5 mA tap |
| latch | `circuits/latch.sp` | d_p d_n ck_p ck_n q_p q_n bias | 2.5 mA (first stage), 1.5 mA (second) |
| div2 | `circuits/div2.sp` | ck_p ck_n q_p q_n bias | two latches |
| out_driver | `circuits/out_driver.sp` | in_p in_n out_p out_n | 13 mA, 2 x 1.5 mA followers, 1 mA reference |
| div4 | `circuits/div4.sp` | in_p in_n out_p out_n | 33.3 mA in all |
| fleqo | `circuits/fleqo.sp` | vtune tx_p tx_n out_p out_n | 55.5 mA in all |

The div4 and fleqo currents are measured: 33.3 mA in a single `signoff sim` run of
div_sens at tt, 25 GHz, and 138.8 mW / 2.5 V from the power row of the run above. The
other currents are the design values that set the devices' sizes.

signoff lists vco_core, vco_buffer and div4 as cells. The chain testbench includes
`circuits/fleqo.sp`.

## Testbenches

The testbenches are plain ngspice decks in `benches/`. Each writes its waveforms to a
raw file, and a post script in `fleqo/benches/` reduces them with the measurement
package `fleqo/` (frequency counter, phase error, swing and fundamental power, t90,
and the largest device voltages from t = 0). The three VCO testbenches share the
circuit and its loads in `benches/vco_loads.sp`.

| Bench | What it holds | What it prints |
|---|---|---|
| div_sens | div4 from a 100 ohm sine source at fin and pin_dbm, 50 ohm loads, supply ramp | ratio, swing_mv, cm_offset_mv, vce_max_v, vmos_max_v, tail_vds_min_v, drv_vce_min_v, drv_vbc_max_v |
| vco_band | vco_core, vco_buffer, div_input on the tap, 100 ohm TX load, vtune 0 to 1.2 V in five steps | f_min_ghz, f_max_ghz, p_min_dbm, p_tap_min_dbm, i_tail_ma, vce_max_v, vvar_max_v |
| vco_balance | as vco_band at vtune 0.6 V | phase_err_deg |
| vco_startup | as vco_band at vtune 0 V, from a 100 ps supply ramp | t90_ns |
| chain | fleqo from a 100 ps supply ramp at vtune | ratio, f_vco_ghz, power_mw, swing_mv, tx_swing_mv, vce_max_v, vvar_max_v, vmos_max_v |

A perfectly balanced oscillator never starts in ngspice, so every bench with the VCO
injects a seeded trrandom current into one base, and every bench with the divider one
into the first master latch's output. Each is sized from a .noise run at that node, as
the deck says. Every deck caps its step count with `stop after`, and a post script that
finds the run cut short prints no figure.

## Running it

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Python 3.11 with
pip, and `signoff`, the project's sign-off tool, which judges every row against the
specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed
off. On a fresh machine either command below installs the Python packages first:

```
make chain    # the whole chain at tt, both ends of vtune: ratio, power and swings
make test     # the measurement package's tests and the start-up kick case
```

`make div_sens CORNER=slow_cold` (likewise vco_band, vco_balance, vco_startup) runs one
bench at one corner with nominal devices. `make signoff` runs every row at every
corner, and `make results` does the same and copies its table into `doc/results/`.
CI (`.ci/run`) installs what it uses, runs `make test` and then `signoff run` on every
configuration in `signoff/`, and prints the pending list and each bench run's time.

## Open items

`signoff/pending` lists every row and part that is not met or not built. One test case
is a listed miss: `tests/test_kick.py` expects a divider without its start-up kick to
stay balanced (design review R8), but in ngspice 45 solver round-off starts it, so the
case is marked as an expected failure.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `doc/results/`: the table and values of the run quoted above, copied by `make results`.
