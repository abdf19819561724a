# Fleqo

Fleqo is a 24 GHz local-oscillator source for a radar sensor chip in IHP SG13G2. A
differential Colpitts VCO tunes across the 24 GHz band and drives the transmit chain
through a common-base cascode. Two of the cascode's nine emitter units a side feed a
static divide-by-four, whose 6 GHz output leaves through a 50 ohm driver for the
board's PLL synthesizer. The main figure is the divider's input sensitivity, held under
mismatch.

The VCO's bias comes from vco_bias, which holds three junction-referenced sources
rather than dividers of vcc. A diode-connected npn13G2 sets the varactor gate level,
and a Vbe multiplier at the foot of a resistor string sets the core base, with the CB
base at the top of the same string, so the two bases rise together at power-up. Each
side's varactor is split into four slices whose gates sit on four taps of a ladder
hung from the gate reference. Each slice is fed through a centre-tapped coil with a
resistor across each half, which keeps the gates quiet at 1 MHz and spreads the
tuning over vtune, so that the local KVCO at 25 GHz can stay under 9 GHz/V.

```
              vco_bias (gate reference, Vbe multiplier, CB string)
                 | vbias_var        | vbias_core              | vbias_cb
                 v                  v                         v
 vtune ─► 33 ohm ─► vco_core ═════════════════════════════► vco_buffer ══► tx_p/tx_n      100 ohm differential, transmit chain
          4.4 pF    (Colpitts, tail R, gate ladder,         (split CB  ║
                     four varactor slices a side,            cascode)  ╚══ tap_p/tap_n ─► div4 ──────────────────────────► out_p/out_n
                     coil feeds)                                           div_input ► div2 ─cmim─► div2 ► out_driver      50 ohm a side
```

Every block is a hand-written ngspice subcircuit in `circuits/` on the kit's npn13G2,
sg13_lv MOS, rppd, rsil and cap_cmim devices. The divider is drawn by a klayout.db
script on the kit's PCells (`layout/div4.py`). The coils are lumped models with a Q of
15 at 25 GHz. The divider's latches put out the same common mode that they take in,
so master and slave connect directly with no level shifter.

## Results

All figures below come from one run, the sign-off run of `.ci/run` on commit f982bea
(`signoff run` on `signoff/fleqo.toml` and on `signoff/div4.toml`), whose full tables
are in `doc/results/`. Every row of both configurations was met at every corner, and
`signoff/div4.toml` ended SIGNOFF PASS. On `signoff/fleqo.toml` the fault check caught
tx_split_decimal, but its coil_default check could not write its report because the
disk was full, so that run ended SIGNOFF FAIL on the fault check alone. The divider rows ran on the extracted
netlist of the drawn div4, the VCO rows on the schematic of vco_bias, vco_core and
vco_buffer, and the chain rows on the schematic VCO with the extracted div4. Each
row's worst value is the worst over its corners (tt, slow_cold, slow_hot, fast_cold,
fast_hot) and settings, and the last column says where it fell.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| sens | 3.99 to 4.01 | 4.0003 | fast_hot 23.8 GHz -6 dBm | extracted div4 |
| sens_mismatch | 3.99 to 4.01 | 4.0005 | tt 25 GHz -6 dBm sample 5 | extracted div4 |
| output | at least 250 mV | 283.9 mV | slow_hot 26.2 GHz -6 dBm | extracted div4 |
| band_low | at most 23.8 GHz | 23.13 GHz | fast_cold | schematic |
| band_high | at least 26.2 GHz | 26.81 GHz | slow_hot | schematic |
| drive | at least 2 dBm | 3.839 dBm | slow_hot | schematic |
| balance | at most 3 deg | 0.4912 deg | tt sample 17 | schematic |
| startup | at most 3 ns | 2.659 ns | slow_hot | schematic |
| chain_typical | 3.99 to 4.01 | 4.0001 | tt vtune 0 | schematic VCO, extracted div4 |
| chain | 3.99 to 4.01 | 3.9992 | slow_hot vtune 0 | schematic VCO, extracted div4 |
| power | at most 200 mW | 173.8 mW | tt vtune 1.2 | schematic VCO, extracted div4 |
| vce_chain | at most 1.6 V | 1.567 V | slow_cold vtune 0 | schematic VCO, extracted div4 |
| varactor_chain | at most 1.32 V | 1.299 V | fast_cold vtune 1.2 | schematic VCO, extracted div4 |
| vce_band | at most 1.6 V | 1.534 V | fast_hot | schematic |
| varactor_band | at most 1.32 V | 1.288 V | fast_cold | schematic |
| model_frequency | at most 1.5 % | 0.3185 % | fast_hot | model against schematic VCO |
| phase_noise | at most -95 dBc/Hz | -95.37 dBc/Hz | slow_hot | estimate from .noise, schematic VCO |

The phase-noise row is a stretch row and an estimate from .noise (Leeson's expression
plus the FM terms of the control path and of the supply through the pushing), because
ngspice has no periodic noise analysis. The estimate meets -95 dBc/Hz at every corner,
from -95.4 dBc/Hz at slow_hot to -98.0 dBc/Hz at fast_cold. At slow_hot the Leeson
term is -96.8 dBc/Hz, the control path -101.2 dBc/Hz and the supply term, for
20 nV/sqrt(Hz) on vcc, -112.8 dBc/Hz.

The project's own rows, from the design reviews and the VCO revision, in the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| vmos_chain | at most 1.32 V | 1.299 V | fast_cold vtune 1.2 |
| vmos_divider | at most 1.32 V | 0.9591 V | fast_hot 25 GHz -6 dBm |
| vce_divider | at most 1.6 V | 1.579 V | slow_cold 23.8 GHz -6 dBm |
| tail_headroom | at least 0.25 V | 0.3399 V | slow_cold 23.8 GHz -6 dBm |
| driver_vce | at least 0.6 V | 0.6126 V | fast_hot 26.2 GHz -6 dBm |
| driver_vbc | at most 0.3 V | 0.2652 V | fast_hot 26.2 GHz -6 dBm |
| vce_divider_strong | at most 1.6 V | 1.595 V | slow_cold 23.8 GHz 0 dBm |
| cm_offset | at most 50 mV | 1.016 mV | slow_hot 26.2 GHz -6 dBm |
| cm_offset_mismatch | at most 50 mV | 5.956 mV | tt 23.8 GHz -6 dBm sample 2 |
| tune_ripple_chain | at most 40 mV | 6.487 mV | fast_cold vtune 0 |
| tune_ripple_band | at most 40 mV | 6.843 mV | fast_cold |
| model_band_low | at most 23.8 GHz | 23.13 GHz | fast_cold |
| model_band_high | at least 26.2 GHz | 26.81 GHz | slow_hot |
| model_threshold | at most -6 dBm | -21 dBm | slow_hot |
| model_threshold_low | at most -6 dBm | -24 dBm | slow_hot |
| model_threshold_high | at most -6 dBm | -19.5 dBm | slow_hot |
| band_low_margin | at most 23.33 GHz | 23.13 GHz | fast_cold |
| band_high_margin | at least 26.72 GHz | 26.81 GHz | slow_hot |
| drive_margin | at least 3 dBm | 3.839 dBm | slow_hot |
| tap | at least -5 dBm | -3.897 dBm | slow_hot |
| kvco | at most 9 GHz/V | 8.648 GHz/V | fast_hot |
| kvco_ratio | at most 3 | 1.6717 | slow_hot |
| core_vce | at least 0.4 V | 0.5863 V | slow_cold |
| core_vbc | at most 0.56 V | 0.4157 V | slow_cold |
| pushing | at most 0.4 GHz/V | 0.1829 GHz/V | slow_hot |
| tune_max_varactor | at most 1.32 V | 1.312 V | fast_cold |
| tune_max_vmos | at most 1.32 V | 1.312 V | fast_cold |
| tune_max_vce | at most 1.6 V | 1.535 V | fast_hot |
| tx_load_vce | at most 1.6 V | 1.522 V | fast_cold |
| late_bias_vce | at most 1.6 V | 1.53 V | fast_hot |

`doc/design_review.rst` lists the findings that these rows cover, and
`doc/design_notes.rst` argues their limits and records every design failure met on
the way. The local KVCO at 25 GHz is 7.7 to 8.6 GHz/V over the corners, the tuning
curve crosses the band with the slope within a factor of 1.7, and pushing is at most
0.18 GHz/V. The VCO tunes from 21.74 to 23.13 GHz at vtune 0 and from 26.81 to
29.61 GHz at 1.2 V over the corners, and from 22.41 to 28.24 GHz at tt. The tap offers
at least -3.90 dBm to the divider as the available power of a 100 ohm source, 15.6 dB
above the divider's threshold at the same corner. The tune pin's absolute maximum is
1.31 V, because the tune node's ripple at twice the VCO frequency would take a
1.32 V pin over the lv MOS limit (design notes, Tune pin at 1.32 V).

The drawn divider is 28,417 um2. It is DRC clean and matches its schematic in LVS (100
devices). Its input sensitivity, from the bisection search on the extracted divider
(`make sensitivity-curve` on commit 94c6cd5, whose divider and div_sens bench are
those of f982bea), is -48, -37 and -32 dBm at 23.8, 25.0 and 26.2 GHz at tt, and -24,
-21 and -19 dBm at slow_hot. Its wiring moves the divider's free-running frequency
into the band, which deepens the notch of the sensitivity curve there.

![div4 layout](doc/div4_layout.png)

Each planted fault aims at one row: a slipped decimal point in one TX split resistor
fails balance (caught in the run above, 4.60 to 5.58 degrees over the 20 runs), a
base coil half left at the coil model's default inductance aims at model_band_high
but no longer fails it on the revised VCO, so it must be re-aimed (design notes,
Planted faults), and a missing cut on the
second stage's clock path fails LVS of div4 (caught) (design notes, Planted faults).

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

| Block | File | Ports besides vcc, gnd | What it holds | Current at tt |
|---|---|---|---|---|
| coil | `circuits/coil.sp` | a b (coil_ct: a b ct) | lumped coil with a Q of 15 at 25 GHz, and a centre-tapped pair with coupled halves | none |
| vco_bias | `circuits/vco_bias.sp` | vbias_var vbias_core vbias_cb | diode-connected npn13G2 (Nx = 4) behind 330 ohm for the gate reference, Vbe multiplier with a part-rsil top resistor for the core base, CB base at the top of the multiplier's string | about 6.4 mA: 4.9 mA gate reference (0.84 mA of it into the gate ladder), 1.5 mA string |
| vco_core | `circuits/vco_core.sp` | vtune col_p col_n vbias_var vbias_core | Nx = 10 Colpitts pair with 46 ohm tail resistors, base coils, four varactor slices a side behind coupling cmim, coil feeds from a four-tap gate ladder, tune filter (33 ohm, 4.4 pF) | 2 x 9.0 mA |
| vco_buffer | `circuits/vco_buffer.sp` | col_p col_n tx_p tx_n tap_p tap_n vbias_cb | CB pair split 7:2 between the TX load and the tap, centre-tapped TX coil fed through 5.6 ohm, collector bleed and hold resistors, tap coils | shares the core's current, plus 1.7 mA a side of bleed (3.9 mA down, 2.2 mA back from vcc) |
| div_input | `circuits/div_input.sp` | in_p in_n ck_p ck_n | 100 ohm termination, followers | 2 x 2.5 mA, 0.5 mA tap |
| latch | `circuits/latch.sp` | d_p d_n ck_p ck_n q_p q_n bias | ECL latch, each pair two Nx = 1 units a side, drawn p n n p | 2.5 mA (first stage), 1.5 mA (second) |
| div2 | `circuits/div2.sp` | ck_p ck_n q_p q_n bias | two latches | |
| out_driver | `circuits/out_driver.sp` | in_p in_n out_p out_n | followers and a CML pair with 50 ohm back-terminations | 13 mA, 2 x 1.5 mA followers, 1 mA reference |
| div4 | `circuits/div4.sp` | in_p in_n out_p out_n | div_input, two div2 coupled by cmim, out_driver | 33.3 mA in all |
| fleqo | `circuits/fleqo.sp` | vtune tx_p tx_n out_p out_n | vco_bias, vco_core, vco_buffer and div4 | 68.4 to 69.5 mA |

The div4 current is measured, 33.3 mA in a single `signoff sim` run of div_sens on
the schematic at tt, 25 GHz, before the layout. The other currents are the design
values that set the devices' sizes. The fleqo current is the power row's 171.0 and
173.8 mW at tt (vtune 0 and 1.2 V, the results run) over 2.5 V. vco_core filters its own tune pin (33 ohm
rppd in series, 4.4 pF cmim to gnd at the varactors, damping ratio 1.1 with a 1 nH
bond wire), so the board needs only its loop filter. signoff lists vco_bias, vco_core,
vco_buffer and div4 as cells. The chain testbench includes `circuits/fleqo.sp`.

## Testbenches

The testbenches are plain ngspice decks in `benches/`. Each writes its waveforms to a
raw file, and a post script in `fleqo/benches/` reduces them with the measurement
package `fleqo/` (frequency counter, phase error, swing and fundamental power, t90,
the largest device voltages from t = 0, the sensitivity search, the varactor and tank
fit, and the Leeson and FM arithmetic). The model and vco_noise benches are commands
that write and run their own decks on the netlist that signoff gives them, and find
the varactor slices in it. Every VCO testbench shares the circuit and its loads in
`benches/vco_loads.sp`.

| Bench | What it holds | What it prints |
|---|---|---|
| div_sens | div4 from a 100 ohm sine source at fin and pin_dbm, each output through 1 nH and 50 fF of pad into the board's 50 ohm, supply ramp | ratio, swing_mv, cm_offset_mv, vce_max_v, vmos_max_v, tail_vds_min_v, drv_vce_min_v, drv_vbc_max_v, data_vbc_max_v, clock_vbc_max_v |
| vco_band | vco_bias, vco_core, vco_buffer, div_input on the tap, 100 ohm TX load, 10 tune points (0 to 0.7 V in 0.1 V steps, 0.9 and 1.2 V) | f_min_ghz, f_max_ghz, p_min_dbm, p_tap_avail_dbm, kvco_ghz_per_v, kvco_25g_ghz_per_v, kvco_ratio, i_tail_ma, core_vce_min_v, core_vbc_max_v, tune_ripple_mv, tune_offset_mv, vce_max_v, vvar_max_v |
| vco_balance | as vco_band at vtune 0.6 V | phase_err_deg |
| vco_startup | as vco_band at vtune 0 V, from a 100 ps supply ramp | t90_ns |
| chain | fleqo from a 100 ps supply ramp, vtune held at its setting from t = 0, outputs as in div_sens | ratio, f_vco_ghz, f_drift_mhz, vtune_v, tune_ripple_mv, power_mw, swing_mv, tx_swing_mv, vce_max_v, vvar_max_v, vmos_max_v |
| vco_noise | a command: as vco_band at the tune voltage for 25 GHz, transients at +-0.05 V and at vcc +-2%, .ac and .noise of the tank at its operating point, .noise of the varactors' control voltage at 1 MHz | pn_1mhz_dbc (an estimate), pn_leeson_dbc, pn_fm_dbc, pn_supply_dbc, f0_ghz, kvco_ghz_per_v, q_loaded, tank_swing_v, fm_r_ohm and each part's share of it |
| vco_pushing | as vco_band at vtune 0.1 to 0.6 V, each at vcc 2% either side | push_max_ghz_per_v and push_ghz_per_v at the worst tune point inside 23.8 to 26.2 GHz |
| vco_tune_max | as vco_band with the tune pin at 1.31 V | vtune_v, vvar_max_v, vmos_max_v, vce_max_v |
| vco_tx_mismatch | as vco_band into VSWR 1.5 (67 and 150 ohm, 100 +- j40 ohm) at vtune 0, 0.6 and 1.2 V, time step held to 0.4 ps | tx_vce_max_v, tx_vce_settled_v |
| vco_late_bias | as vco_startup at vtune 0.6 V, with bench capacitors that hold every bias net back until vcc is up | vce_max_v, core_vce_max_v, each bias net's rise time |
| model | a command: the VCO at vtune 0, 0.15, 0.3, 0.6 and 1.2 V, each varactor slice's C-V and coupling capacitor, the divider's threshold at 23.8, 25 and 26.2 GHz, the fit, and the model in Verilator | freq_err_pct, amp_err_pct, f_low_ghz, f_high_ghz, threshold_low_dbm, threshold_dbm, threshold_high_dbm, the fitted parameters of each slice |
| div_free (`benches/curves.toml`) | div4 with its inputs terminated by the tap's 100 ohm at 0 V and no signal, outputs as in div_sens, supply ramp | f_free_ghz, swing_p_mv, swing_n_mv, fundamental_p_mv, fundamental_n_mv |

Every VCO bench and the chain feed the tune pin from a stand-in for a 1 MHz loop
filter (1 kohm into 330 pF, charged by the operating point) through a 1 nH bond wire.

A perfectly balanced oscillator never starts in ngspice, so every bench with the VCO
injects a seeded trrandom current into one base, and every bench with the divider one
into half_p, the first divide-by-two's output, a net of div4 that keeps its name in
the extracted netlist. Each is sized from a .noise run at that node, as the deck says.
The post scripts look up every kick and probe in the netlist that was simulated and
fail when one reaches no device. Every deck caps its step count with `stop after`, and
a post script that finds the run cut short prints no figure.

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
`make model PARAMS=FILE` runs it from a file already made. Compile it with `--timing`
and a 1 fs time precision, as the Makefile does. The model bench compares the model
with the transistors at 0.15, 0.3 and 0.6 V, tune points that the fit never uses
(row model_frequency, at most 1.5%).

## Open items

The VCO revision must pass sign-off before its figures are given (Results). The
stretch row phase_noise gates nothing. One test case is a listed miss:
`tests/test_kick.py` expects a divider without its start-up kick to stay balanced
(design review R8), but in ngspice 45 solver round-off starts it, on the schematic and
on the drawn divider, so the case is marked as an expected failure. vco_bias,
vco_core and vco_buffer are not drawn. The base, TX, tap and gate-feed coils are
lumped models, and the coupling of 0.7 in the TX coil and the gate feeds is an
estimate for a symmetric centre-tapped spiral (design notes, VCO and buffer).

## Documents

- `doc/datasheet.rst`: the IP's pins, absolute maximum ratings, operating conditions,
  characteristics over the corners, tuning gain, pushing, the free-running divider,
  interface budgets, phase-noise contributors and plots.
- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `doc/results/`: the tables and values of the first design's run (commit 04cf98e),
  copied by `make results`.
- `doc/tuning_curve.png`, `doc/sensitivity_curve.png`, `doc/output_waveform.png` and
  `doc/div4_layout.png`: the datasheet's plots, each from the make target named in it.
