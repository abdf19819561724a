# Fleqo

Fleqo is a 24 GHz local-oscillator source for a radar sensor chip in IHP SG13G2. A
differential Colpitts VCO tunes across the 24 GHz band and drives the transmit chain
through a common-base cascode. A small share of the VCO's current goes to a static
divide-by-four, whose 6 GHz output leaves through a 50 ohm driver for the board's PLL
synthesizer. The main figure is the divider's input sensitivity, held under mismatch.

```
                  vco_bias ─── vbias_var, vbias_core ──► vco_core
                  (gate, base    vbias_cb ─────────────► vco_buffer
                   and CB bias)
 vtune ──► vco_core ══► vco_buffer ══► tx_p/tx_n          100 ohm differential, transmit chain
          (Colpitts,     (split CB     ║
           tail R)        cascode)     ╚══ tap_p/tap_n ─► div4 ───────────────────────────────► out_p/out_n
                                                          div_input ► div2 ─cmim─► div2 ► out_driver   50 ohm a side
```

Every block is a hand-written ngspice subcircuit in `circuits/` on the kit's npn13G2,
sg13_lv MOS, rppd, rsil and cap_cmim devices. The divider is drawn by a klayout.db
script on the kit's PCells (`layout/div4.py`). The coils are lumped models with a Q of
15 at 25 GHz. The divider's latches put out the same common mode that they take in,
so master and slave connect directly with no level shifter.

## Results

All figures below come from one run, `make results` (`signoff run` on
`signoff/fleqo.toml` and on `signoff/div4.toml`) on commit 04cf98e, whose full tables
and every value are in `doc/results/`. Both configurations end SIGNOFF PASS. The
divider rows ran on the extracted netlist of the drawn div4. The VCO rows ran on the
schematic of vco_core and vco_buffer, which are not drawn yet, and the chain rows on
the schematic VCO with the extracted div4. The tt column holds the tt value, or the
span of the row's tt runs. The worst-corner column holds the worst value over all
five corners (tt, slow_cold, slow_hot, fast_cold, fast_hot) and where it fell.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| sens: divide-by-four from -6 dBm at 23.8, 25.0 and 26.2 GHz | 3.99 to 4.01 | 4.0000 to 4.0004 | 3.9998 to 4.0004 | extracted div4 |
| sens (div4.toml): the same at 25 GHz | 3.99 to 4.01 | 4.0003 | 4.0000 to 4.0003 | extracted div4 |
| sens_mismatch: the same, 20 mismatch runs | 3.99 to 4.01 | 3.9997 to 4.0005 | tt only | extracted div4 |
| output: divider swing per side into 50 ohm | at least 250 mV | 368.7 mV | 301.0 mV (slow_hot) | extracted div4 |
| band_low: lowest VCO frequency | at most 23.8 GHz | 22.51 GHz | 23.34 GHz (fast_cold) | schematic |
| band_high: highest VCO frequency | at least 26.2 GHz | 28.08 GHz | 26.71 GHz (slow_hot) | schematic |
| drive: least TX power into 100 ohm differential | at least +2 dBm | +5.18 dBm | +2.60 dBm (slow_hot) | schematic |
| balance: TX outputs from antiphase, 20 mismatch runs | at most 3 deg | 1.24 deg | tt only | schematic |
| startup: t90 after a 100 ps supply ramp | at most 3 ns | slow corners only | 2.12 ns (slow_hot) | schematic |
| chain_typical: whole chain divides by four | 3.99 to 4.01 | 4.0000 and 4.0003 | tt only | schematic VCO, extracted div4 |
| chain: whole chain divides by four | 3.99 to 4.01 | 4.0000 and 4.0003 | 3.9997 (slow_hot, vtune 0) | schematic VCO, extracted div4 |
| power: supply power of the whole chain | at most 200 mW | 138.4 mW | tt only | schematic VCO, extracted div4 |
| vce_chain: largest npn13G2 Vce, whole chain | at most 1.6 V | 1.40 V | 1.54 V (fast_cold, vtune 1.2 V) | schematic VCO, extracted div4 |
| varactor_chain: largest varactor voltage, whole chain | at most 1.32 V | 1.22 V | 1.28 V (fast_cold, vtune 1.2 V) | schematic VCO, extracted div4 |
| vce_band: largest npn13G2 Vce, VCO band bench | at most 1.6 V | 1.32 V | 1.51 V (fast_cold) | schematic |
| varactor_band: largest varactor voltage, VCO band bench | at most 1.32 V | 1.20 V | 1.20 V (fast_cold) | schematic |
| model_frequency: model against transistors at 0.15, 0.3 and 0.6 V | at most 1.5% | 0.97% | 1.13% (fast_cold, 0.3 V) | model against schematic VCO |
| phase_noise (stretch): estimate at 1 MHz from 25 GHz | at most -95 dBc/Hz | -83.1 dBc/Hz | -83.1 dBc/Hz (tt) | estimate from .noise, schematic VCO, missed |

The project's own rows, from the design reviews, are met at every corner in the same
run. They hold the lv MOS voltages (at most 1.32 V, worst 1.28 V in the chain and
0.96 V in the divider), every npn13G2 in the divider (at most 1.6 V, worst 1.48 V,
and 1.49 V from a 0 dBm input), the divider's NMOS tail headroom (at least 0.25 V,
worst 0.34 V), the output pair's Vce (at least 0.6 V, worst 0.68 V) and Vbc (at most
0.3 V, worst 0.19 V), the latch common-mode offset (at most 50 mV, worst 1.0 mV over
the corners and 6.0 mV over the mismatch runs), the settled tune ripple at the
varactors (at most 40 mV, worst 23.2 mV), and the model's band (at most 23.8 GHz at
vtune 0, worst 23.34 GHz, and at least 26.2 GHz at 1.2 V, worst 26.71 GHz) and divider
threshold at 25 GHz (at most -6 dBm, worst -21 dBm at slow_hot). `doc/design_review.rst`
lists them with the findings that they cover, and `doc/design_notes.rst` argues their
limits.

Other tt figures of the same run: the VCO tunes from 22.51 to 28.08 GHz, the tap
delivers at least -2.4 dBm to the divider, and each core tail carries 8.9 mA while
oscillating. The tuning curve is steep between 0.2 and 0.5 V and flat above 0.8 V,
with a local KVCO of 14.7 GHz/V at 25 GHz (vco_noise). At vtune 1.2 V the chain runs at
28.09 GHz, with the tune voltage at the varactors 0.14 mV from its setting and a drift
of -6.6 MHz between the two halves of its count. At the five corners the chain runs
from 21.61 to 23.33 GHz at vtune 0 and from 26.73 to 29.09 GHz at 1.2 V.

The phase noise is an estimate from .noise (Leeson's expression plus the tune path's
FM term), because ngspice has no periodic noise analysis. It misses the stretch target
of -95 dBc/Hz by 10 to 12 dB at every corner. The Leeson term alone is -96.4 to
-104.6 dBc/Hz, and the FM noise of the varactors' gate bias (the vvar divider and the
gate resistors) sets the figure. The row is a stretch row and gates nothing. The
design notes give what would meet it.

The drawn divider is 28,417 um2 with 942 fF of extracted wiring. It is DRC clean and
matches its schematic in LVS (100 devices). Its input sensitivity, from the bisection
search on the extracted divider (`make sensitivity-curve`), is -48, -37 and -32 dBm at
23.8, 25.0 and 26.2 GHz at tt, and -24, -21 and -19 dBm at slow_hot. Its wiring moves
the divider's free-running frequency into the band, which deepens the notch of the
sensitivity curve there.

![div4 layout](doc/div4_layout.png)

Each planted fault fails its row in the same run: a slipped decimal point in one TX
split resistor fails balance, a base coil half left at the coil model's default
inductance fails model_band_high, and a missing cut on the second stage's clock path
fails LVS of div4 (design notes, Planted faults).

Only a line that ends SIGNOFF PASS is signed off.

## Quick start

You need:

- ngspice 45, KLayout with its Python module, Magic and Netgen, and Verilator 5
- the IHP SG13G2 kit under `$PDK_ROOT`
- the `signoff` command, which judges every row against the specification's limits
- Python 3.11 with the packages of `requirements.txt` (every make target installs them first)

| Command | What it does | Run time |
|---|---|---|
| `make test` | the measurement package's tests | 75 s, and about 1 min more for the kick case, which runs div_sens |
| `make gds` | the drawn divider, `build/gds/div4.gds`, from `layout/div4.py` | 2 s |
| `make chain` | the whole chain at tt, both ends of vtune, after the GDS | 4 min on one core in a fresh clone, set-up and GDS included (two chain runs of about 2 min) |
| `make div_sens CORNER=slow_cold` | one bench at one corner with nominal devices (likewise vco_band, vco_balance, vco_startup, vco_noise, vco_pushing, vco_tune_max, vco_tx_mismatch, vco_late_bias) | about 20 s a run: div_sens takes 1.2 min on two cores (`JOBS=2`), a VCO bench 20 s to 1 min |
| `make model` | the model bench at tt, then the model in Verilator from 0 to 1.2 V | 7 min at tt: five VCO runs, the C-V, 18 divider runs for S(f), the fit and the Verilator build |
| `make div-free` | the divider running free with no input, at the five corners | 1.9 min for the five corners on two cores (`JOBS=2`), 38 s a corner |
| `make sensitivity-curve` | divider threshold from 10 to 50 GHz at tt and slow_hot: `doc/sensitivity_curve.csv` and `.png` | 56 CPU minutes (130 ngspice runs) |
| `make tuning-curve` | VCO frequency, drive and KVCO over vtune at tt, slow_hot and fast_cold: `doc/tuning_curve.csv` and `.png` | 7.6 CPU minutes |
| `make results` | `signoff run` on both configurations, tables copied into `doc/results/` | 23 min on 8 cores for a whole CI run of the first design (architecture, Corners and run time), more with the revision's rows |

`JOBS=N` limits a target to N cores (all of them by default), and `CORNER=` picks the
corner of a one-bench target or of `make model`. Every target that runs on the drawn
divider builds the GDS first, so a fresh clone needs no separate `make gds`. The last
line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off.

## Blocks

| Block | File | Ports besides vcc, gnd | Current at tt |
|---|---|---|---|
| coil | `circuits/coil.sp` | a b (coil_ct: a b ct) | none |
| vco_bias | `circuits/vco_bias.sp` | vbias_var vbias_core vbias_cb | about 1.5 mA: 0.24 mA gate bias, 0.74 mA base replica, 0.5 mA CB string |
| vco_core | `circuits/vco_core.sp` | vtune col_p col_n vbias_var vbias_core | 2 x 7.3 mA DC, 8.9 mA oscillating |
| vco_buffer | `circuits/vco_buffer.sp` | col_p col_n tx_p tx_n tap_p tap_n vbias_cb | shares the core's current, 2 x 1.5 mA bleed |
| div_input | `circuits/div_input.sp` | in_p in_n ck_p ck_n | 2 x 2.5 mA, 0.5 mA tap |
| latch | `circuits/latch.sp` | d_p d_n ck_p ck_n q_p q_n bias | 2.5 mA (first stage), 1.5 mA (second); each pair is two Nx = 1 units a side, drawn p n n p |
| div2 | `circuits/div2.sp` | ck_p ck_n q_p q_n bias | two latches |
| out_driver | `circuits/out_driver.sp` | in_p in_n out_p out_n | 13 mA, 2 x 1.5 mA followers, 1 mA reference |
| div4 | `circuits/div4.sp` | in_p in_n out_p out_n | 33.3 mA in all |
| fleqo | `circuits/fleqo.sp` | vtune tx_p tx_n out_p out_n | 55.4 mA in all |

The div4 current is measured, 33.3 mA in a single `signoff sim` run of div_sens on
the schematic at tt, 25 GHz, before the layout. The fleqo current is 138.4 mW / 2.5 V
from the power row of the run above. The other currents are the design values that
set the devices' sizes. vco_core filters its own tune pin (93 ohm rppd in series,
4.4 pF cmim to gnd at the varactors), so the board needs only its loop filter.

The vco_bias currents are the design values of its present netlist, which the VCO
revision replaces. signoff lists vco_bias, vco_core, vco_buffer and div4 as cells. The
chain testbench includes `circuits/fleqo.sp`.

## Testbenches

The testbenches are plain ngspice decks in `benches/`. Each writes its waveforms to a
raw file, and a post script in `fleqo/benches/` reduces them with the measurement
package `fleqo/` (frequency counter, phase error, swing and fundamental power, t90,
the largest device voltages from t = 0, the sensitivity search, the varactor and tank
fit, and the Leeson and FM arithmetic). The model bench is a command that writes and
runs its own decks on the netlist that signoff gives it. The three VCO testbenches share the
circuit and its loads in `benches/vco_loads.sp`.

| Bench | What it holds | What it prints |
|---|---|---|
| div_sens | div4 from a 100 ohm sine source at fin and pin_dbm, 50 ohm loads, supply ramp | ratio, swing_mv, cm_offset_mv, vce_max_v, vmos_max_v, tail_vds_min_v, drv_vce_min_v, drv_vbc_max_v, data_vbc_max_v, clock_vbc_max_v |
| vco_band | vco_core, vco_buffer, div_input on the tap, 100 ohm TX load, vtune 0 to 1.2 V in five steps | f_min_ghz, f_max_ghz, kvco_ghz_per_v, p_min_dbm, p_tap_min_dbm, i_tail_ma, tune_ripple_mv, vce_max_v, vvar_max_v |
| vco_balance | as vco_band at vtune 0.6 V | phase_err_deg |
| vco_startup | as vco_band at vtune 0 V, from a 100 ps supply ramp | t90_ns |
| chain | fleqo from a 100 ps supply ramp, vtune held at its setting from t = 0 | ratio, f_vco_ghz, f_drift_mhz, vtune_v, tune_ripple_mv, power_mw, swing_mv, tx_swing_mv, vce_max_v, vvar_max_v, vmos_max_v |
| vco_noise | as vco_band near 25 GHz, .ac and .noise of the tank at its operating point, .noise of the varactors' control voltage at 1 MHz | pn_1mhz_dbc (an estimate), pn_leeson_dbc, pn_fm_dbc, f0_ghz, kvco_ghz_per_v, q_loaded, p_carrier_dbm, noise_factor |
| model | a command: the VCO at vtune 0, 0.15, 0.3, 0.6 and 1.2 V, each varactor slice's C-V and coupling capacitor, the divider's threshold at 23.8, 25 and 26.2 GHz, the fit, and the model in Verilator | freq_err_pct, amp_err_pct, f_low_ghz, f_high_ghz, threshold_low_dbm, threshold_dbm, threshold_high_dbm, the fitted parameters of each slice |
| div_free (`benches/curves.toml`) | div4 with its inputs terminated by the tap's 100 ohm at 0 V and no signal, outputs through 1 nH and 50 fF into the board's 50 ohm, supply ramp | f_free_ghz, swing_p_mv, swing_n_mv, fundamental_p_mv, fundamental_n_mv |

Every VCO bench and the chain feed the tune pin from a stand-in for a 1 MHz loop
filter (1 kohm into 330 pF, charged by the operating point) through a 1 nH bond wire.

A perfectly balanced oscillator never starts in ngspice, so every bench with the VCO
injects a seeded trrandom current into one base, and every bench with the divider one
into half_p, the first divide-by-two's output, a net of div4 that keeps its name in
the extracted netlist. Each is sized from a .noise run at that node, as the deck says.
The post scripts look up every kick and probe in the netlist that was simulated and
fail when one reaches no device. Every deck caps its step count with `stop after`, and a post script that
finds the run cut short prints no figure.

## Other targets

`make layout-png` redraws `doc/div4_layout.png`, and `make output-waveform` the
divider's output into 50 ohm at tt (`doc/output_waveform.png`). The curves, plots and
the free-running divider are kept out of CI, and their files name the command and the
run that made them. `make signoff` runs every row at every corner in both
configurations. CI (`.ci/run`) installs what it uses, runs `make test`, builds the
GDS, runs `signoff run` on every configuration in `signoff/`, and prints the pending
list and each bench run's time. `benches/crossings.toml` adds the crossings of the
specification's ranges for runs by hand, outside CI.

## The model

`model/fleqo_model.sv` is a real-number model of the IP for system testbenches, for
records too long for the transistors (a PLL's acquisition, say). Its frequency is the
tank equation f = 1/(2 pi sqrt(L (C0 + sum of Cc_k Cv_k / (Cc_k + Cv_k)))) over the
varactor slices (up to four), where Cc_k is a slice's coupling capacitor and Cv_k its
tanh C-V averaged over that slice's own RF swing. The TX amplitude and the tap's power
are straight lines in vtune. The tap's power is the available power of a 100 ohm
source that gives the same voltage at the divider's pins. The divide-by-four counts
only while that power is at or above the divider's threshold S(f) at the VCO's
frequency. S(f) is searched at 23.8, 25 and 26.2 GHz and runs linearly in dB between
them, held at the end values outside.

| Port | Type | Meaning |
|---|---|---|
| vtune | input real | tune voltage, V |
| lo | output logic | VCO output, one side |
| div_out | output logic | divided output, a quarter of lo while divides is high |
| freq_hz | output real | VCO frequency, Hz |
| tx_amplitude_v | output real | TX fundamental, V peak differential |
| tap_dbm | output real | tap's available power from 100 ohm, dBm |
| divides | output logic | the tap is at or above S(f) |

The model takes every parameter from the file named by `+fleqo_params=FILE` and stops
when one is missing. The model bench writes that file at each corner from its block
runs (`model_params.txt` in its run folder, each slice's parameters ending in `_1` to
`_4`), so `make model CORNER=slow_hot` fits the model at slow_hot and runs it, and
`make model PARAMS=FILE` runs it from a file already made. Compile it with `--timing` and a 1 fs time precision, as the Makefile
does. At the five corners the model's frequency is within 0.45 to 1.13% of the
transistors at 0.15, 0.3 and 0.6 V, tune points that the fit never uses, and its TX
amplitude within 2.6 to 5.2% (run above, with one slice and the threshold held flat
at its 25 GHz value). The model bench at tt, run on the vco_core of commit 13dc501
(one slice) with the new vco_bias, reads +0.24, -0.27 and +0.97% at those points
and an S(f) of -47.5, -37 and -31 dBm at 23.8, 25 and 26.2 GHz.

## Open items

`signoff/pending` is empty: every row of the specification is built and met, and
each planted fault is caught. The stretch row phase_noise is missed by 10 to 12 dB, as
described above, and it gates nothing. One test case is a listed miss:
`tests/test_kick.py` expects a divider without its start-up kick to stay balanced
(design review R8), but in ngspice 45 solver round-off starts it, on the schematic and
on the drawn divider, so the case is marked as an expected failure. vco_core and
vco_buffer are not drawn, and the base and TX coils are lumped models (design notes,
VCO and buffer).

## Documents

- `doc/datasheet.rst`: the IP's pins, absolute maximum ratings, operating conditions,
  characteristics over the corners, tuning gain, pushing, the free-running divider,
  interface budgets, phase-noise contributors and plots.
- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `doc/results/`: the tables and values of the run quoted above, copied by `make results`.
- `doc/tuning_curve.png`, `doc/sensitivity_curve.png`, `doc/output_waveform.png` and
  `doc/div4_layout.png`: the datasheet's plots, each from the make target named in it.
