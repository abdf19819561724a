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
 vtune ─► 16.5 ohm ► vco_core ═════════════════════════════► vco_buffer ══► tx_p/tx_n      100 ohm differential, transmit chain
          17.5 pF   (Colpitts, tail R, gate ladder,         (split CB  ║
                     four varactor slices a side,            cascode)  ╚══ tap_p/tap_n ─► div4 ──────────────────────────► out_p/out_n
                     coil feeds)                                           div_input ► div2 ─cmim─► div2 ► out_driver      50 ohm a side
```

Every block is a hand-written ngspice subcircuit in `circuits/` on the kit's npn13G2,
sg13_lv MOS, rppd, rsil and cap_cmim devices. The divider is drawn by a klayout.db
script on the kit's PCells (`layout/div4.py`). The coils are lumped models with a Q of
15 at 25 GHz. The divider's latches put out the same common mode that they take in,
so master and slave connect directly with no level shifter.

## Results

All figures below come from one run, the sign-off run of `.ci/run` on commit 2636ae9
(`signoff run` on `signoff/fleqo.toml` and on `signoff/div4.toml`), whose full tables
are in `doc/results/`. Both configurations ended SIGNOFF PASS: every row was met at
every corner, and every planted fault was caught. The divider rows ran on the
extracted netlist of the drawn div4, the VCO rows on the schematic of vco_bias,
vco_core and vco_buffer, and the chain rows on the schematic VCO with the extracted
div4. Each row's worst value is the worst over its corners (tt, slow_cold, slow_hot,
fast_cold, fast_hot) and settings, and the last column says where it fell.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| sens | 3.99 to 4.01 | 4.0003 | fast_hot 23.8 GHz -6 dBm | extracted div4 |
| sens_mismatch | 3.99 to 4.01 | 4.0006 | tt 26.2 GHz -6 dBm sample 8 | extracted div4 |
| output | at least 250 mV | 271.8 mV | slow_hot 26.2 GHz -6 dBm | extracted div4 |
| band_low | at most 23.8 GHz | 23.114 GHz | fast_cold | schematic |
| band_high | at least 26.2 GHz | 26.773 GHz | slow_hot | schematic |
| drive | at least 2 dBm | 3.8155 dBm | slow_hot | schematic |
| balance | at most 3 deg | 0.17927 deg | tt sample 13 | schematic |
| startup | at most 3 ns | 2.1545 ns | slow_hot | schematic |
| chain_typical | 3.99 to 4.01 | 4.0001 | tt vtune 1.2 | schematic VCO, extracted div4 |
| chain | 3.99 to 4.01 | 4.0001 | slow_cold vtune 0 | schematic VCO, extracted div4 |
| power | at most 200 mW | 148.47 mW | tt vtune 1.2 | schematic VCO, extracted div4 |
| vce_chain | at most 1.6 V | 1.5576 V | fast_hot vtune 1.2 | schematic VCO, extracted div4 |
| varactor_chain | at most 1.32 V | 1.2913 V | fast_cold vtune 1.2 | schematic VCO, extracted div4 |
| vce_band | at most 1.6 V | 1.5582 V | fast_hot | schematic |
| varactor_band | at most 1.32 V | 1.2841 V | fast_cold | schematic |
| model_frequency | at most 1.5 % | 0.3109 % | slow_cold | model against schematic VCO |
| phase_noise | at most -95 dBc/Hz | -95.357 dBc/Hz | slow_hot | estimate from .noise, schematic VCO |

The phase-noise row is a stretch row and an estimate from .noise (Leeson's expression
plus the FM terms of the control path, of the core's two bias nodes and of the supply
through the pushing), because ngspice has no periodic noise analysis. The estimate
meets -95 dBc/Hz at every corner, from -95.36 dBc/Hz at slow_hot to -98.00 dBc/Hz at
fast_cold. At slow_hot the Leeson term is -96.71 dBc/Hz, the control path
-101.44 dBc/Hz, the core base bias -113.29 dBc/Hz, the CB base bias -129.88 dBc/Hz
and the supply term, for 20 nV/sqrt(Hz) on vcc, -118.19 dBc/Hz.

Every power-up starts the VCO from its own noise, so the start-up row's single
realisation of the kick is backed by 40 seeded realisations at slow_hot and 20 at
slow_cold (bench vco_startup_seeds). The worst is 2.76 ns at slow_hot (median 2.32 ns)
and 2.31 ns at slow_cold. vco_bias lifts the core base through an RC from vcc within
about 0.4 ns of the supply ramp, which is what brings the slowest power-ups under 3 ns
(design notes, Start-up over many power-ups).

The chain takes 145.8 mW at vtune 0 and 148.5 mW at vtune 1.2 V at tt, all of it on
vcc, which leaves 45 mW of the specification's 200 mW for the frequency tripler that
comes next (row power_vcc). At tt and vtune 1.2 V, vco_bias takes 5.95 mA, vco_core
with vco_buffer 23.52 mA (vco_band) and the extracted div4 29.85 mA (div_sens at
25 GHz), 148.3 mW in all.

The project's own rows, from the design reviews, the VCO revision, the headroom for
the tripler, the slow power-up and the start-up over many power-ups, in the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| vmos_chain | at most 1.32 V | 1.2913 V | fast_cold vtune 1.2 |
| vmos_divider | at most 1.32 V | 0.99235 V | fast_hot 26.2 GHz -6 dBm |
| vce_divider | at most 1.6 V | 1.549 V | slow_cold 23.8 GHz -6 dBm |
| tail_headroom | at least 0.25 V | 0.36857 V | slow_cold 23.8 GHz -6 dBm |
| driver_vce | at least 0.6 V | 0.6924 V | fast_hot 26.2 GHz -6 dBm |
| driver_vbc | at most 0.3 V | 0.18234 V | fast_hot 26.2 GHz -6 dBm |
| vce_divider_strong | at most 1.6 V | 1.5524 V | slow_cold 23.8 GHz 0 dBm |
| cm_offset | at most 50 mV | 1.5304 mV | slow_hot 23.8 GHz -6 dBm |
| cm_offset_mismatch | at most 50 mV | 5.1648 mV | tt 23.8 GHz -6 dBm sample 9 |
| tune_ripple_chain | at most 40 mV | 1.6632 mV | fast_cold vtune 0 |
| tune_ripple_band | at most 40 mV | 1.7918 mV | fast_cold |
| model_band_low | at most 23.8 GHz | 23.114 GHz | fast_cold |
| model_band_high | at least 26.2 GHz | 26.772 GHz | slow_hot |
| model_threshold | at most -6 dBm | -23 dBm | slow_hot |
| model_threshold_low | at most -6 dBm | -26 dBm | slow_hot |
| model_threshold_high | at most -6 dBm | -20 dBm | slow_hot |
| band_low_margin | at most 23.33 GHz | 23.114 GHz | fast_cold |
| band_high_margin | at least 26.72 GHz | 26.773 GHz | slow_hot |
| drive_margin | at least 3 dBm | 3.8155 dBm | slow_hot |
| tap | at least -5 dBm | -3.9455 dBm | slow_cold |
| kvco | at most 9 GHz/V | 8.6041 GHz/V | fast_hot |
| kvco_ratio | at most 3 | 1.7325 | slow_hot |
| core_vce | at least 0.4 V | 0.60626 V | slow_cold |
| core_vbc | at most 0.56 V | 0.39329 V | slow_cold |
| pushing | at most 0.4 GHz/V | 0.11769 GHz/V | slow_hot |
| tune_max_varactor | at most 1.32 V | 1.3106 V | fast_cold |
| tune_max_vmos | at most 1.32 V | 1.3106 V | fast_cold |
| tune_max_vce | at most 1.6 V | 1.5588 V | fast_hot |
| tx_load_vce | at most 1.6 V | 1.5403 V | fast_cold |
| late_bias_vce | at most 1.6 V | 1.5159 V | fast_hot |
| power_vcc | at most 150 mW | 148.47 mW | tt vtune 1.2 |
| vce_divider_strong_mismatch | at most 1.6 V | 1.5673 V | slow_cold 23.8 GHz 0 dBm sample 11 |
| driver_vce_mismatch | at least 0.6 V | 0.65329 V | fast_hot 26.2 GHz -6 dBm sample 12 |
| driver_vbc_mismatch | at most 0.3 V | 0.21327 V | fast_hot 26.2 GHz -6 dBm sample 12 |
| vce_supply_sweep | at most 1.6 V | 1.4003 V | slow_cold vtune 0 |
| varactor_supply_sweep | at most 1.32 V | 1.2 V | tt vtune 1.2 |
| vmos_supply_sweep | at most 1.32 V | 1.2 V | tt vtune 1.2 |
| startup_seeds_hot | at most 3 ns | 2.7636 ns | slow_hot kick seed 23 |
| startup_seeds_cold | at most 3 ns | 2.3056 ns | slow_cold kick seed 2 |

`doc/design_review.rst` lists the findings that these rows cover, and
`doc/design_notes.rst` argues their limits and records every design failure met on
the way. The local KVCO at 25 GHz is 7.7 to 8.6 GHz/V over the corners, the tuning
curve crosses the band with the slope within a factor of 1.8, and pushing is at most
0.12 GHz/V. The VCO tunes from 21.72 to 23.11 GHz at vtune 0 and from 26.77 to
29.59 GHz at 1.2 V over the corners. The tap offers at least -3.95 dBm to the divider
as the available power of a 100 ohm source, more than 15 dB above the divider's
threshold at the same corner. The tune pin's absolute maximum is 1.31 V, because the
tune node's ripple at twice the VCO frequency would take a 1.32 V pin over the lv MOS
limit (design notes, Tune pin at 1.32 V). The output pair holds in all 20 mismatch
runs at both ends of its window, 1.567 V at slow_cold and 0.653 V at fast_hot.

The chain also holds at every supply level from 0 to vcc's absolute maximum of
2.625 V, as a slow power-up passes through them (bench supply_sweep, at vtune 0 and
1.2 V, every corner). Below about 2.1 V the output pair's followers leave its bases
too low for its tail, so two dump transistors on the outputs, based from a Vbe
multiplier, carry the tail until the bases pass the reference. The largest
collector-emitter voltage over the sweep is 1.400 V, at slow_cold and vcc 2.15 V, on a
dump and on the pair transistor that shares its collector. Before the dumps it was
1.669 V at slow_cold and vcc 1.70 V (design notes, Slow power-up).

The drawn divider is 28,417 um2. It passes signoff's DRC and matches its schematic in
LVS. signoff's DRC does not report the kit's wide-line space rules (M1.e, and Mn.e on
Metal2 to Metal5), so `tests/test_layout_rules.py` checks them on the GDS in `make
test`, where the divider meets them in the CI run on 2636ae9 (design notes, Wide-line
spaces). Its input sensitivity, from the bisection search on the extracted divider
(`make sensitivity-curve` on commit 2636ae9), is -42, -48 and -37 dBm at 23.8, 25.0
and 26.2 GHz at tt, and -26, -23 and -20 dBm at slow_hot. At slow_hot it divides up to
35 GHz and no longer at 40 GHz (the VCO reaches 26.8 GHz there). Running free, it puts
out 6.15 GHz at tt (`make div-free` on 2636ae9); four times that lies inside the band,
and so does the notch of the sensitivity curve.

![div4 layout](doc/div4_layout.png)

Each planted fault aims at one row, and each was caught in the run above. A slipped
decimal point in one TX split resistor fails balance (3.91 to 4.48 degrees over the 20
runs). A slipped decimal point in the length of one varactor slice's n side takes the
top of the band to 26.62 GHz at slow_cold and 26.16 GHz at slow_hot, under
band_high_margin. A missing cut on the second stage's clock path fails LVS of div4
(design notes, Planted faults).

CI took 797 s (13.3 minutes) on 8 cores and left 924 MB in build/. Its log gives each
bench's run time: the div_sens runs took 19.3 CPU-minutes in all (div4's own
configuration included), the model bench 15.3, vco_noise 9.6, the 60 runs of
vco_startup_seeds 7.9, the chain 7.4, vco_pushing 7.0, the varactor_length fault 5.5
and every other bench under 5, 86 CPU-minutes in all. The same machine takes much
longer at other times: the run on e332c53, with the same benches, took 1399 s and
155 CPU-minutes.

Only a line that ends SIGNOFF PASS is signed off.

## Quick start

You need:

- ngspice 45, KLayout with its Python module, Magic and Netgen, and Verilator 5
- the IHP SG13G2 kit under `$PDK_ROOT`
- the `signoff` command, which judges every row against the specification's limits
- Python 3.11 with the packages of `requirements.txt` (every make target installs them first)

| Command | What it does | Run time |
|---|---|---|
| `make test` | the measurement package's tests | 58 s for 299 tests in the CI run on 2636ae9, the kick case (which runs div_sens) included |
| `make saves` | each deck's `.save` lines, from its post script's list and the circuits; run it after changing a circuit | a few seconds |
| `make gds` | the drawn divider, `build/gds/div4.gds`, from `layout/div4.py` | 2 s |
| `make chain` | the whole chain at tt, both ends of vtune, after the GDS | 62 s on 8 cores in a fresh clone of 448acb6, set-up and GDS included (two chain runs of about 55 s side by side) |
| `make div_sens CORNER=slow_cold` | one bench at one corner with nominal devices (likewise supply_sweep, vco_band, vco_balance, vco_startup, vco_startup_seeds, vco_noise, vco_pushing, vco_tune_max, vco_tx_mismatch, vco_late_bias) | about 20 s a run: div_sens takes 1.2 min on two cores (`JOBS=2`), a VCO bench 20 s to 1 min |
| `make model` | the model bench at tt, then the model in Verilator from 0 to 1.2 V | 4 to 6 min at tt (2.8 to 3.8 min a corner in the CI run on 2636ae9, 5.0 to 5.6 min in the one on e332c53): five VCO runs, the C-V, 17 divider runs for S(f) beside them, the fit and the Verilator build |
| `make div-free` | the divider running free with no input, at the five corners | 1 to 2 min for the five corners on two cores (`JOBS=2`, 44 s on 2636ae9 beside the sensitivity curve, 140 s on ea4dbb6) |
| `make sensitivity-curve` | divider threshold from 10 to 50 GHz at tt and slow_hot: `doc/sensitivity_curve.csv` and `.png` | 20 CPU minutes (130 ngspice runs) and 7.2 min on three cores (`CURVE_JOBS=3`) on 2636ae9, 16 min on ea4dbb6 |
| `make tuning-curve` | VCO frequency, drive and KVCO over vtune at tt, slow_hot and fast_cold: `doc/tuning_curve.csv` and `.png` | about 5 min on three cores (`CURVE_JOBS=3`, 4.4 min of runs on e332c53) |
| `make results` | `signoff run` on both configurations, tables copied into `doc/results/` | 13 to 30 min on 8 cores (the CI run on 2636ae9 took 13.3 min in all, the one on e332c53 23.3 min) |

`JOBS=N` limits a target to N cores (all of them by default), and `CORNER=` picks the
corner of a one-bench target or of `make model`. Every target that runs on the drawn
divider builds the GDS first, so a fresh clone needs no separate `make gds`. The last
line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off.

## Blocks

| Block | File | Ports besides vcc, gnd | What it holds | Current at tt |
|---|---|---|---|---|
| coil | `circuits/coil.sp` | a b (coil_ct: a b ct) | lumped coil with a Q of 15 at 25 GHz, and a centre-tapped pair with coupled halves | none |
| vco_bias | `circuits/vco_bias.sp` | vbias_var vbias_core vbias_cb | diode-connected npn13G2 (Nx = 3) behind 415 ohm for the gate reference, Vbe multiplier (Nx = 4, 1.1 mA divider, top resistor 60% rsil) for the core base, CB base at the top of the multiplier's string, an RC from vcc (0.87 pF behind 430 ohm) that lifts the core base after the supply ramp | about 5.9 mA: 3.9 mA gate reference (0.84 mA of it into the gate ladder), 2.0 mA string |
| vco_core | `circuits/vco_core.sp` | vtune col_p col_n vbias_var vbias_core | Nx = 10 Colpitts pair with 46 ohm tail resistors, base coils, four varactor slices a side behind coupling cmim, coil feeds from a four-tap gate ladder, tune filter (16.5 ohm, 17.5 pF) | 2 x 9.0 mA |
| vco_buffer | `circuits/vco_buffer.sp` | col_p col_n tx_p tx_n tap_p tap_n vbias_cb | CB pair split 7:2 between the TX load and the tap, centre-tapped TX coil fed through 5.6 ohm, 2 kohm collector bleed, a follower clamp that holds the collectors while the bias is not up, an RC load on each collector, tap coils | shares the core's current, plus 0.75 mA a side of bleed |
| div_input | `circuits/div_input.sp` | in_p in_n ck_p ck_n | 100 ohm termination, followers | 2 x 1.5 mA, 0.5 mA tap |
| latch | `circuits/latch.sp` | d_p d_n ck_p ck_n q_p q_n bias | ECL latch, each pair two Nx = 1 units a side, drawn p n n p | 2.5 mA (first stage), 1.0 mA (second) |
| div2 | `circuits/div2.sp` | ck_p ck_n q_p q_n bias | two latches | |
| out_driver | `circuits/out_driver.sp` | in_p in_n out_p out_n | followers, a CML pair with 50 ohm back-terminations, a snubber across the outputs, and two power-up dumps on the outputs based from a Vbe multiplier | 13 mA, 2 x 1.5 mA followers, 1 mA reference, 0.18 mA multiplier |
| div4 | `circuits/div4.sp` | in_p in_n out_p out_n | div_input, two div2 coupled by cmim with 0.7 mA clock followers, out_driver | 29.9 mA in all |
| fleqo | `circuits/fleqo.sp` | vtune tx_p tx_n out_p out_n | vco_bias, vco_core, vco_buffer and div4 | 58.3 to 59.4 mA |

The div4 current is measured, 29.85 mA in the div_sens run of the sign-off run on
2636ae9, on the extracted divider at tt, 25 GHz, -6 dBm. The other currents are the
design values that set the devices' sizes. The fleqo current is the power row's 145.8
and 148.5 mW at tt (vtune 0 and 1.2 V, the same run) over 2.5 V. vco_core filters its own tune pin (16.5 ohm
rppd in series, 17.5 pF cmim to gnd at the varactors, damping ratio 1.1 with a 1 nH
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
| div_sens | div4 from a 100 ohm sine source at fin and pin_dbm, each output through 1 nH and 50 fF of pad into the board's 50 ohm, supply ramp | ratio, swing_mv, cm_offset_mv, vce_max_v, vmos_max_v, tail_vds_min_v, drv_vce_min_v, drv_vbc_max_v, data_vbc_max_v, clock_vbc_max_v, i_divider_ma |
| vco_band | vco_bias, vco_core, vco_buffer, div_input on the tap, 100 ohm TX load, 10 tune points (0 to 0.7 V in 0.1 V steps, 0.9 and 1.2 V) | f_min_ghz, f_max_ghz, p_min_dbm, p_tap_avail_dbm, kvco_ghz_per_v, kvco_25g_ghz_per_v, kvco_ratio, i_bias_ma, i_vco_ma, core_vce_min_v, core_vbc_max_v, tune_ripple_mv, tune_offset_mv, vce_max_v, vvar_max_v |
| vco_balance | as vco_band at vtune 0.3 V, inside the band | phase_err_deg |
| vco_startup | as vco_band at vtune 0 V, from a 100 ps supply ramp | t90_ns |
| vco_startup_seeds | a command: the vco_startup deck with its kick as a PWL from one seed, given by the row's kick_seed (1 to 40) | t90_ns |
| chain | fleqo from a 100 ps supply ramp, vtune held at its setting from t = 0, outputs as in div_sens | ratio, f_vco_ghz, f_drift_mhz, vtune_v, tune_ripple_mv, power_mw (every supply pin), power_vcc_mw, swing_mv, tx_swing_mv, vce_max_v, vvar_max_v, vmos_max_v |
| vco_noise | a command: as vco_band at the tune voltage for 25 GHz, transients at +-0.05 V and at vcc +-2%, .ac and .noise of the tank at its operating point, .noise of the varactors' control voltage at 1 MHz, injections into vbias_core and vbias_cb and .noise of both | pn_1mhz_dbc (an estimate), pn_leeson_dbc, pn_fm_dbc, pn_bias_core_dbc, pn_bias_cb_dbc, pn_supply_dbc, f0_ghz, kvco_ghz_per_v, q_loaded, tank_swing_v, fm_r_ohm and each part's share of it |
| vco_pushing | as vco_band at vtune 0.1 to 0.6 V, each at vcc 2% either side | push_max_ghz_per_v and push_ghz_per_v at the worst tune point inside 23.8 to 26.2 GHz |
| vco_tune_max | as vco_band with the tune pin at 1.31 V | vtune_v, vvar_max_v, vmos_max_v, vce_max_v |
| vco_tx_mismatch | as vco_band into VSWR 1.5 (67 and 150 ohm, 100 +- j40 ohm) at vtune 0, 0.6 and 1.2 V, time step held to 0.4 ps | tx_vce_max_v, tx_vce_settled_v |
| vco_late_bias | as vco_startup at vtune 0.6 V, with bench capacitors that hold every bias net back until vcc is up | vce_max_v, core_vce_max_v, each bias net's rise time |
| supply_sweep | fleqo with vcc swept at DC from 0 to 2.625 V in 25 mV steps, vtune at its setting, each output through pad, bond wire and a 20 pF DC block into 50 ohm | vce_max_v, vvar_max_v, vmos_max_v, each with the supply level and device where it fell |
| model | a command: the VCO at vtune 0, 0.15, 0.3, 0.6 and 1.2 V, each varactor slice's C-V and coupling capacitor, the divider's threshold at 23.8, 25 and 26.2 GHz, the fit, and the model in Verilator | freq_err_pct, amp_err_pct, f_low_ghz, f_high_ghz, threshold_low_dbm, threshold_dbm, threshold_high_dbm, the fitted parameters of each slice |
| div_free (`benches/curves.toml`) | div4 with its inputs terminated by the tap's 100 ohm at 0 V and no signal, outputs as in div_sens, supply ramp | f_free_ghz, swing_p_mv, swing_n_mv, fundamental_p_mv, fundamental_n_mv |

Every VCO bench and the chain feed the tune pin from a stand-in for a 1 MHz loop
filter (1 kohm into 330 pF, charged by the operating point) through a 1 nH bond wire.

A perfectly balanced oscillator never starts in ngspice, so every transient bench with
the VCO injects a seeded trrandom current into one base, and every bench with the
divider one into half_p, the first divide-by-two's output, a net of div4 that keeps its
name in the extracted netlist. Each is sized from a .noise run at that node, as the
deck says. Every power-up starts from its own noise, so vco_startup_seeds runs
vco_startup's deck once for each of 40 seeds at each slow corner, with its kick
replaced by a PWL of the same size (8 uA rms a 2 ps step) from a seeded generator whose
stream never changes.
The post scripts look up every kick and probe in the netlist that was simulated and
fail when one reaches no device. Every transient deck caps its step count with `stop
after`, and a post script that finds the run cut short prints no figure. The supply
sweep's post script fails unless the sweep runs from 0 to 2.625 V in steps of at most
25 mV.

Each deck saves only the vectors that its post script reads. Every post script names
them (`SAVED`) and the devices whose terminals its stress figures need (`DEVICES`),
and `make saves` writes each deck's `.save` lines from those lists and the circuits,
with the drawn divider's inner nets also in their extracted form. A post script fails
on a vector that was not saved, and `make test` fails when a deck's list is stale, so
run `make saves` after a change to a circuit.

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

The stretch row phase_noise gates nothing, and its estimate meets it at every corner.
One test case is a listed miss: `tests/test_kick.py` expects a divider without its
start-up kick to stay balanced (design review R8), but in ngspice 45 solver round-off
starts it, on the schematic and on the drawn divider, so the case is marked as an
expected failure. signoff's DRC of div4 does not report the kit's wide-line space rules
M1.e and Mn.e; `tests/test_layout_rules.py` checks them in their place. vco_bias, vco_core and vco_buffer are not drawn. The base, TX, tap
and gate-feed coils are lumped models, and the coupling of 0.7 in the TX coil and the
gate feeds is an estimate for a symmetric centre-tapped spiral (design notes, VCO and
buffer). The frequency tripler biased by an on-chip power detector, the
specification's later work, is not built yet and stands in `signoff/pending`. Some
margins are thin: band_high_margin is 26.77 GHz at slow_hot against 26.72 GHz, and
power_vcc 148.5 mW against 150 mW.

## Documents

- `doc/datasheet.rst`: the IP's pins, absolute maximum ratings, operating conditions,
  characteristics over the corners, tuning gain, pushing, the free-running divider,
  interface budgets, phase-noise contributors and plots.
- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `doc/results/`: the tables and values of the sign-off run on commit 2636ae9, copied
  from that run as `make results` copies them.
- `doc/tuning_curve.png`, `doc/sensitivity_curve.png`, `doc/output_waveform.png` and
  `doc/div4_layout.png`: the datasheet's plots, each from the make target named in it.
