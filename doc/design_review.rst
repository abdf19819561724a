Design review
=============

The plan was reviewed once before design work began, and a second set of cases was
worked from the plan and the specification afterwards. The first cut, the changed
plan, the first design and the VCO revision plan were each reviewed in turn. Each finding below names the
failing case, its severity, the fix taken in the design (or why there is none), the
test or run that covers it, and whether that run has been made. For R1 to R20 the
figures in the last column come from ``make results`` (``signoff run`` on
``signoff/fleqo.toml`` and ``signoff/div4.toml``) on commit 04cf98e, the first design.
For R21 to R34 the covering run is the sign-off
run of .ci/run on commit f982bea, the VCO revision, for R39 to R44 the sign-off run
of .ci/run on commit 7e9c4a0, for R45 the one on commit ea4dbb6, for R46 the one on
commit e332c53, and for R47 the one on commit 2636ae9, whose tables are now those in
``doc/results``. In every one of these runs the divider ran on its
extracted layout and the VCO on its schematic. A figure from another run names it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - During the 100 ps supply ramp at fast_hot the CB base follows vcc while the
       core base lags behind its decoupling, so the core is off with 1.85 to 1.99 V
       across it. Any npn tail whose bias lags its collector does the same.
     - high
     - The core base bias and the CB base both come from resistor strings off vcc with
       no large capacitor on the core side, and the CB base is bypassed to vcc. The
       divider has no npn current source left (followers use rppd pull-downs, tails
       are NMOS), and its bias rails are lifted with the ramp by small caps to vcc.
     - Rows vce_chain and vce_band at every corner, with vce_max_v taken from t = 0 and
       the device and time printed. Run: worst 1.54 V (chain, fast_cold, vtune 1.2 V, the
       TX cascode at 2.1 ns, after settling, not during the ramp).
   * - R2
     - The resistor-fed tail spreads the core current by -20% to +25% over the corners,
       so drive falls near +2 dBm at the slow corners and the varactor peak passes
       1.32 V at fast_hot.
     - high
     - Drive target of about +5 dBm at tt; Vvar and the varactor coupling set for a
       fast-corner peak near 1.2 V.
     - vco_band prints p_min_dbm, the tap's power (p_tap_min_dbm then,
       p_tap_avail_dbm since R22) and i_tail_ma at every corner (rows
       drive, varactor_band). Run: least drive +2.60 dBm (slow_hot), varactor peak
       1.20 V (fast_cold) in vco_band and 1.28 V in the chain at its true tune end.
   * - R3
     - A model whose varactor capacitance is the small-signal C-V misses the
       transistor frequency at mid tune by 1.3 to 4.5%.
     - high
     - The model uses the capacitance averaged over the varactor's RF swing, with the
       gate swing from the base swing through the coupling capacitor.
     - The model bench at every corner, and the unit tests of the swing average (zero
       swing, a worked step). Run: model_frequency 1.13% worst (fast_cold, 0.3 V). With
       the small-signal C-V a development run missed by 1.95% at 0.6 V at tt (design
       notes, Model).
   * - R4
     - An output driver DC-coupled to a latch output sits at Vbc = +0.5 V and
       Vce = 0.2 V at fast_hot.
     - medium
     - Emitter followers level-shift the last latch into the driver pair.
     - div_sens prints drv_vce_min_v and drv_vbc_max_v; rows driver_vce (at least
       0.6 V) and driver_vbc (at most 0.3 V) of the project's own. Run: 0.68 V and
       0.19 V at fast_hot.
   * - R5
     - npn current sources under the followers and the driver, with 0.1 to 0.2 V of
       degeneration, see Vce of 1.69 to 1.79 V at fast_hot.
     - medium
     - No npn current source remains in the divider: followers use rppd pull-downs
       and the driver's tail is an NMOS.
     - chain at both vtune ends and div_sens at every corner print vce_max_v (rows
       vce_chain, vce_divider, and vce_divider_strong at a 0 dBm input). Run: 1.54 V
       in the chain (fast_cold, in the VCO's CB pair), 1.49 V in the divider
       (slow_cold, 0 dBm).
   * - R6
     - The second div2's coupling caps charge slowly after power-up, so its NMOS tails
       reach 1.61 to 1.67 V at fast_hot.
     - medium
     - The coupled clock drives a pair of followers re-biased to a replica of the
       input centre tap, so the extra Vbe keeps the tails low while the caps charge.
       Every bench prints vmos_max_v from t = 0.
     - Rows vmos_chain and vmos_divider (at most 1.32 V) of the project's own. Run:
       worst 1.28 V (chain, fast_cold, vtune 1.2 V, on a varactor) and 0.96 V in the
       divider.
   * - R7
     - A VCO that never starts passes t90, because the noise floor is its own final
       amplitude, and so does a run that ends while the amplitude still grows.
     - medium
     - t90 counts only when the last two windows agree within 2% and the final
       amplitude exceeds half that of a +2 dBm output.
     - Unit tests of the t90 measure: pure noise and a growing trace return nothing,
       an exponential envelope gives its known t90. Run: pass.
   * - R8
     - A perfectly symmetric divider never leaves balance under a clock alone, so every
       divider row fails.
     - medium
     - Every divider bench injects a seeded trrandom current, sized from .noise, into
       half_p, the first divide-by-two's output. The counter prints nothing with too
       few edges.
     - Unit test of the counter on a stuck output: pass. div_sens at tt with the kick
       removed (a planted patch in the tests) was expected to fail, but the divider
       still divides by four there, because solver round-off (about 2e-14 V at the
       first step) breaks the balance, on the schematic and on the drawn divider.
       That test is kept as a listed miss. With the kick, ratio is 4.000 at all three
       frequencies.
   * - R9
     - The planned Vbe values were 40 to 160 mV low, so with Nx = 1 the NMOS clock tail
       leaves saturation at slow_cold.
     - medium
     - Followers and clock pairs at Nx = 2, centre tap 0.18 V below vcc.
     - div_sens prints tail_vds_min_v over every NMOS tail; row tail_headroom (at least
       0.25 V) of the project's own. Run: 0.34 V at slow_cold, 26.2 GHz.
   * - R10
     - The run-time budget left out the divider's own configuration and the planted
       faults.
     - medium
     - A budget of 120 CPU-minutes for a whole CI run; short benches.
     - The CI log prints every bench run's time. Run: the bench runs of
       ``signoff/fleqo.toml`` add up to 126 minutes (22 minutes of wall time on 8
       cores), of which div_sens takes 42 (23 to 40 s a run), the chain 26 (about 150 s a
       run), the model bench 23 (about 4.6 minutes a corner) and its planted fault 22,
       and ``signoff/div4.toml`` with its layout fault takes about 1 minute. That is 5%
       over the budget of 120 CPU-minutes. The run times are wall times of
       single-threaded runs on a loaded machine, so they overstate the CPU time a little.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - Degenerated npn tails leave no headroom in the second div2 (clock-pair emitters
       near 0.3 V at slow_cold) or under the output driver.
     - high
     - Held for the plan by hand; the plan's npn tails were never built, so the case
       was not simulated in that form. Every tail in the divider is an sg13_lv
       NMOS, and the second stage's clock comes through re-biased followers.
     - Rows tail_headroom (every NMOS tail, at least 0.25 V) and vmos_chain (at most
       1.32 V) of the project's own. Run: 0.34 V at slow_cold and 1.28 V worst.
   * - S2
     - The driver's off transistor reaches Vce = 1.74 V at slow_cold, because the
       follower level shift lowers the common emitter.
     - high
     - Held for the plan. With the shared resistor shorted in a copy of the driver,
       div_sens at 23.8 GHz put 1.70 V (tt) and 1.78 V (slow_cold) across the
       driver pair. Both 50 ohm back-terminations now hang from a shared, bypassed
       28 ohm resistor that drops 0.36 V.
     - Row vce_divider (every npn13G2 in div_sens, at most 1.6 V, every corner). Run:
       1.48 V worst at slow_cold, and 1.49 V from a 0 dBm input.

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms and its benches were rerun at
points that CI does not run. Start-up, balance and division at -6 dBm held at
every point tried. The cases below did not.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R11
     - The chain's tune voltage was still ramping through 1 kohm into 5 pF while the
       chain was counted, so a run set to vtune = 1.2 V measured a VCO drifting from
       27.5 to 27.9 GHz, and its stress figures were taken below the tune end.
     - high
     - The tune source holds its setting from t = 0, behind a loop-filter stand-in
       charged by the operating point. The chain prints f_vco_ghz and vtune_v and
       gives no ratio when vtune_v is more than 10 mV off its setting.
     - chain at vtune 0 and 1.2 V at every corner. Run: vtune_v within 0.93 mV of its
       setting in all ten runs, ratio 3.9997 to 4.0003, 28.09 GHz at tt and 1.2 V with -6.6
       MHz of drift over the count.
   * - R12
     - Nothing on chip held the tune pin. Through a 1 nH bond wire the varactors'
       common-mode charge rang the pin between 0.92 and 1.51 V, and the varactors
       reached 1.51 to 1.56 V.
     - high
     - vco_core filters and damps vtune itself with a series rppd and a cmim to gnd
       at the varactors. Every VCO bench and the chain feed the pin through the
       bond wire.
     - Rows varactor_chain, vce_chain and the tune ripple row of the project's own,
       at both tune ends and every corner. Run: varactor 1.28 V and Vce 1.54 V worst
       (fast_cold, vtune 1.2 V), ripple 23.2 mV worst (fast_cold, vtune 0) against a 40 mV
       limit argued in the design notes.
   * - R13
     - div_sens has a fixed window, so below about 16 GHz fewer than 8 output cycles
       fit and a sensitivity curve would show false failures.
     - medium
     - The sensitivity search scales its stop time with the input period (1 ns and
       13 output periods).
     - The search's unit test of the stop time at 10 GHz, and the sensitivity curve from
       10 GHz. Run: ``make sensitivity-curve`` finds the divider locked from -17 dBm
       (tt) and -16 dBm (slow_hot) at 10 GHz.
   * - R14
     - The latch common-mode balance was printed but judged by no row.
     - medium
     - Rows of the project's own on cm_offset_mv at every corner and over 20
       mismatch runs, with the limit argued in the design notes.
     - Rows cm_offset and cm_offset_mismatch, at most 50 mV. Run: 1.0 mV worst over the
       corners and 6.0 mV over the 20 mismatch runs, on the extracted divider.
   * - R15
     - The crossings of the specification's ranges were never run.
     - medium
     - Each block's shortest bench was run once at seven crossing corners, outside CI.
     - The crossing tables in the design notes. Run: div_sens, vco_band, vco_startup and
       the chain at vtune 0 and 1.2 V met every row at all seven crossings (runs named in
       the notes, with Gear integration). No crossing needed a mend.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R16
     - A common-centroid row needs each Nx = 2 device drawn as two Nx = 1 units, which
       LVS would read as Nx = 1, m = 2 against the schematic's Nx = 2, with other
       parasitics and one shared mismatch draw.
     - high
     - Every latch pair is two Nx = 1 units a side in the schematic, as drawn, and the
       divider rows were rerun on that schematic before drawing.
     - LVS of div4 and the schematic rows. Run: LVS matches 100 devices. On the split
       schematic every divider row was met at every corner, with vce_divider at 1.568 V
       (slow_cold) the thinnest (design notes, Rows on the split latches).
   * - R17
     - The extracted div4 is flat with renamed inner nets, so a kick or probe named
       by the schematic's hierarchy may land on a new, unconnected node.
     - high
     - The divider's kick sits on half_p, a div4-level net that keeps its name. The
       post scripts check that every kick node and probe is a net of a device in the
       netlist simulated, and fail when one is not.
     - div_sens and chain on the extracted div4, with each kick and probe named in
       the post log. Run: the post logs show the kick on half_p reaching 6 device terminals
       and every probed net and device found in the extracted netlist. The old chain kick
       was shown to land on a stray node (design notes).
   * - R18
     - A model tank of C0 + Cv leaves out the varactor's coupling cmim and reads
       2.6 to 2.8% high at 0.3 V.
     - high
     - The model's tank is C0 + Cc·Cv/(Cc + Cv), compared at 0.15, 0.3 and 0.6 V.
     - model_frequency at every corner. Run: 0.45 to 1.13% over the five corners, the
       worst at fast_cold and 0.3 V.
   * - R19
     - A loop-filter stand-in of 1 kohm and 5 pF is pushed 15 to 20 mV off by the
       varactors' charge, so the 10 mV check of R11 fails at vtune 0.
     - high
     - The stand-in has the capacitance of a real loop filter, and vtune_v is read at
       the varactors inside vco_core.
     - chain at vtune 0 and 1.2 V at every corner. Run: as R11. The weak 1 kohm and 5 pF
       stand-in gave vtune_v 19 and 23 mV high at vtune 0 (tt and fast_cold, design notes),
       as the case expected.
   * - R20
     - The tune filter's series resistor frequency-modulates the VCO with its thermal
       noise (1 kohm alone gives -91 dBc/Hz at 1 MHz), which Leeson's expression
       does not see.
     - low
     - The series rppd is kept near 100 ohm (33 ohm in the VCO revision), and the
       phase-noise estimate is to add the tune path's FM term.
     - vco_noise with the FM term. Run: at tt the FM term is -83.3 dBc/Hz against a
       Leeson term of -99.2 dBc/Hz. Not only the series rppd feeds the varactors. The
       vvar divider and the gate resistors make 96% of the FM noise, and the stretch
       row misses by 10 to 12 dB (design notes, Phase-noise estimate).

Review of the first design
--------------------------

The first design, with every row met on commit 04cf98e, was read as netlists and
benches, and some of its benches were rerun outside CI. The VCO revision answers most
of these cases, and its rows of the project's own are named in the last column. Each
has run in the sign-off run of .ci/run on commit f982bea, in which every row was met,
and the column gives each row's worst value there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R21
     - The varactor gate bias is 0.26 of vcc at every frequency, since its capacitive
       divider has the resistors' ratio. Pushing is -3.1 GHz/V at vtune 0.3 V at tt
       (vco_band at vcc 2.45 and 2.55 V), so 20 nV/√Hz on vcc gives about -87 dBc/Hz
       at 1 MHz, and no bench measured pushing.
     - high
     - vco_bias feeds the varactor gates and the core base from a source whose supply
       gain is at most about 0.04, with no capacitor from the gate bias node to vcc.
       vco_noise adds the supply term.
     - Row pushing (vco_pushing, vcc 2% either side, at the tune points inside the
       band, every corner, at most 0.4 GHz/V) and the supply term of vco_noise. Run:
       pushing met at every corner, and vco_noise printed its supply term at every
       corner.
   * - R22
     - The tap's power was read as the pin voltage squared over 2 · 100 ohm, but the
       divider's input is about 51 - j33 ohm a side, so the figure read 1.4 to
       1.9 dB high. As the available power of a 100 ohm source the slow_hot tap was
       about -6.3 dBm, under the specified -6 dBm.
     - high
     - The tap figure is that available power, from the pin voltage and the current
       into the divider (0 V sources in the VCO benches). The model's tap is the same
       figure. The tap is to be raised to at least -5 dBm.
     - Row tap (vco_band, at least -5 dBm, every corner). Run: met at every corner, at worst
       -3.90 dBm (slow_hot).
   * - R23
     - The core ran with 0.63 V of forward base-collector voltage and 0.33 V of Vce at
       the top of each swing (tt, vtune 1.2 V), outside the fitted range of the
       npn13G2 model, and the plan's own Vbc budget had no row.
     - medium
     - Bring the core back into the fitted range, or argue the limit from the model's
       documentation, and hold it.
     - Rows core_vce (at least 0.4 V) and core_vbc (at most 0.56 V), vco_band at every
       tune point and corner, limits argued in the design notes. Run: both met (0.586 V
       and 0.416 V at worst, slow_cold) at
       every corner.
   * - R24
     - Nothing limits the tune pin above 1.2 V. A charge pump at its 2.5 V rail puts
       2.5 V on the varactors' source and drain to the substrate.
     - medium
     - The datasheet gives the tune pin's absolute maximum and the board's part (a
       charge pump supplied at or below 1.3 V, or an external clamp). No clamp on
       chip (R33). The maximum is 1.31 V, not 1.32 V, because the tune node's ripple
       at twice the VCO frequency takes a 1.32 V pin over the lv MOS limit (design
       notes, Tune pin at 1.32 V).
     - Rows tune_max_varactor, tune_max_vmos (at most 1.32 V) and tune_max_vce (at
       most 1.6 V), vco_tune_max at vtune 1.31 V at every corner. Run: all three met,
       at worst 1.312 V, 1.312 V and 1.535 V (fast_cold, fast_cold, fast_hot).
   * - R25
     - The TX cascode's Vce margin holds only for an exact 100 ohm: at fast_cold a
       120 ohm load raises the CB Vce from 1.54 to about 1.63 V.
     - medium
     - A load-mismatch bench, as R34.
     - As R34.
   * - R26
     - The divider's outputs went straight to the board's 50 ohm, with no bond wire
       or pad, which costs about 0.7 dB of the 1.6 dB output margin at 6.5 GHz.
     - low
     - 1 nH and 50 fF on out_p and out_n in div_sens and the chain, and the output
       row taken at the board's 50 ohm.
     - Row output, the driver rows and the chain rows, all with the bond wire. Run:
       output, driver_vce, driver_vbc and the chain's ratio rows met at every
       corner. The bond wire first failed driver_vce, and the shared
       back-termination went from 28 to 27 ohm (design notes, Divider output pair
       with the bond wire).
   * - R27
     - The model held the divider's threshold flat at its 25 GHz value, while the
       drawn divider's threshold moves by 10 to 16 dB across the band (tt -48, -37,
       -32 dBm at 23.8, 25, 26.2 GHz).
     - medium
     - The model holds S(f), searched at 23.8, 25 and 26.2 GHz at the same corner and
       linear in dB between them, and divides only while the tap is at or above
       S(f) at its frequency. The two edge searches start from +-12 dB around the
       25 GHz result (five or six runs each, against seven).
     - Rows model_threshold_low, model_threshold and model_threshold_high (at most
       -6 dBm each, every corner), and the unit tests of the bracketed search and of
       S(f). Run: the unit tests passed, and the three rows met at every corner, at
       worst -24, -21 and -19.5 dBm at slow_hot.
   * - R28
     - ``make chain`` failed on a fresh clone, because nothing built the GDS of the
       drawn divider that the chain runs on.
     - medium
     - Every make target whose bench runs on the drawn div4 depends on the GDS file.
       The VCO benches don't need it.
     - ``make chain`` in a fresh clone with an empty HOME. Run: met chain_typical at
       both tune ends, 3 min 57 s on one core including the set-up and the GDS.
   * - R29
     - The curves and the datasheet figures taken from them came from a tree with
       local changes, and the README's results predate the last change to the
       raw-file reader.
     - low
     - Curves and results rerun on a committed tree, naming the commit.
     - The CSV headers and ``doc/results/commit``. Done: ``doc/results/commit`` and
       the tuning curve name commit f982bea. The sensitivity curve names 94c6cd5,
       whose divider and div_sens bench are those of f982bea, with the tuning curve
       that the same clone had just written as its only local change.

Review of the VCO revision plan
-------------------------------

These cases were worked by hand from the specification and the revised plan, and the
plan was changed for each. Nothing was simulated for the review itself.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R30
     - If the new bias drove only the core base while the CB base stayed bypassed to
       vcc, the CB base would reach 2.525 V within the ramp at fast_hot while the core
       base waited for its reference, leaving about 1.9 V on the core collector.
     - high
     - The CB base comes from the same bias string as the core base, so both rise
       together.
     - Row late_bias_vce (vco_late_bias, 100 ps ramp with the bias held back, at
       fast_hot, at most 1.6 V) and vce_chain at every corner. Run: both met, at worst
       1.53 V and 1.567 V. The
       first whole run of the revision had failed vce_chain at fast_hot, and the CB
       base's capacitor was changed for it (design notes, Core overstress in the
       chain's supply ramp).
   * - R31
     - An RC gate feed that is right during the ramp needs a capacitor from the gate
       node to vcc with the bias ratio, and above its corner that ratio is the supply
       gain: 1.7 to 2.4 GHz/V of pushing at 7 GHz/V.
     - high
     - No capacitor couples the gate bias node to vcc. The bias is a low-impedance
       source that is not self-biased, or the gates are fed through a centre-tapped
       coil.
     - Row pushing, and varactor_chain and varactor_band from t = 0. Run: all met,
       pushing at worst 0.18 GHz/V (slow_hot), the varactors at worst 1.299 and
       1.288 V (fast_cold).
   * - R32
     - With the gate limited to 1.25 V with its swing, no distributed bias moves the
       crossing to 1.0 V, so the band with 2% margin needs about 8.6 GHz/V, and at
       7 GHz/V the old -98 dBc/Hz halves already sum to -94.99 dBc/Hz.
     - high
     - KVCO target 9 GHz/V, the budget split into -98.5 dBc/Hz for the Leeson term
       and for the FM terms (-95.5 dBc/Hz in all), the crossing spread by varactor
       slices inside the window the gate limit leaves.
     - Rows kvco (at most 9 GHz/V at 25 GHz) and kvco_ratio (at most 3), vco_band at
       every corner, and the phase_noise stretch row. Run: kvco and kvco_ratio met at
       every corner, and the phase-noise estimate met the stretch row at every
       corner. The model takes up to four slices, each with its own gate level and
       coupling capacitor.
   * - R33
     - A tune clamp that leaks under 1 uA at 1.2 V at fast_hot and holds 1.32 V against
       a rail at slow_cold needs four decades of current within 0.12 V, which no
       junction gives across the corners.
     - high
     - No clamp. The tune pin's absolute maximum is 1.31 V, stated in the datasheet
       with the board's part (R24).
     - Rows tune_max_varactor, tune_max_vmos and tune_max_vce at vtune 1.31 V. Run:
       as R24.
   * - R34
     - At 150 ohm (VSWR 1.5) the CB's swing rises about 1.45 times, and its Vce
       reaches about 1.68 V at slow_cold, where Vbe is largest. A mismatch bench at
       fast_cold alone would miss it.
     - medium
     - The mismatch bench runs at slow_cold and fast_cold. Either the swing at 150 ohm
       stays within 1.6 V or the collector's DC level comes down.
     - Row tx_load_vce (vco_tx_mismatch, VSWR 1.5 at four phases, vtune 0, 0.6 and
       1.2 V, slow_cold and fast_cold, at most 1.6 V). Run: met at both corners, at worst
       1.522 V (fast_cold).

The revision also adds rows band_low_margin and band_high_margin (the band 2% beyond
23.8 and 26.2 GHz, at most 23.33 and at least 26.72 GHz) and drive_margin (at least
+3 dBm into 100 ohm differential) on vco_band at every corner. All three were met at
every corner in the sign-off run of .ci/run on commit f982bea (at worst 23.13 GHz,
26.81 GHz and +3.84 dBm). The phase_noise row stays a stretch row, met by the
estimate at every corner (at worst -95.4 dBc/Hz at slow_hot).

Review of the tripler plan
--------------------------

The plan for the frequency tripler and its power detector was reviewed against the
specification, the built netlists and the VCO revision's results, with a few ngspice
runs of one npn13G2. Four cases failed and the plan was changed for each. The tripler
is not built yet, so none of the covering runs below has been made. They are the
tripler's own rows and will run when it lands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R35
     - The VCO-driven output was to be taken in the chain at vtune 0 and 1.2 V, where
       the VCO runs at 21.7 to 23.1 and 26.8 to 29.6 GHz over the corners. There 3 f0
       lies at 65 to 69 and 80 to 89 GHz, where two tanks of loaded Q 5 at 75 GHz lose
       9.4 to 11.8 dB, so a tripler with 3 dB of margin on its own bench would give
       -4.5 to -7 dBm. Widening the tanks to Q 2 lets the fundamental through only
       23 dB down.
     - high
     - The VCO-driven output is taken on its own bench at the tune points that put the
       VCO inside 23.8 to 26.2 GHz at each corner (vtune 0.1, 0.35 and 0.6 V). The
       chain at vtune 0 and 1.2 V keeps its band-edge, ratio and stress rows with the
       tripler as the TX load.
     - x3_vco at every corner, and the chain at vtune 0 and 1.2 V. Not run yet: the
       tripler is not built.
   * - R36
     - A tripler and detector drawing 30 mA from their own supply pin would take the
       chip to about 249 mW at tt, over the specification's 200 mW. A separate pin
       moves the current but not the product's power.
     - high
     - The power row counts every supply pin. The VCO, its bias and buffer and the
       divider give up power to at most 150 mW at tt (R42), which leaves the tripler
       and detector 45 mW.
     - The chain's power figure, which sums every supply pin of fleqo, and a power row
       for the tripler's own supply on its bench. The chain already sums every
       supply source that its deck holds. The tripler's row is not run yet.
   * - R37
     - With no input the detector reads nothing and the plain bias law parks each
       core device at its peak current (about 21 mA a device, 160 mW). A +8 dBm
       drive that arrives before the detector has settled overdrives the core by
       about 10 dB.
     - medium
     - The tripler's bias is limited at its no-input end, near its +3 dBm level.
     - A no-input case and a turn-on case on the tripler's bench, with the power and
       stress rows from t = 0. Not run yet.
   * - R38
     - One 4 ns transient can't hold both drive levels, because the settling row
       allows 3 ns after each step, so the tripler's benches take about 70
       CPU-minutes, not 35, and the plan left out the fault's reruns.
     - medium
     - One drive level a transient, the two run one after the other in one deck, the
       fault aimed at a row of at most five runs, and the sum balanced against the CI
       log before the rows are added. The existing benches were shortened first
       (R41).
     - The CI log's bench times and the whole CI run's wall time. Not run yet for the
       tripler; the run time without it is under R41.

Review of the VCO revision
--------------------------

The VCO revision (commit 42b4300) was read as netlists and benches, run through CI on
a clean clone, and some of its benches were rerun outside CI. Pushing over the whole
supply range, start-up from a slow ramp and the TX balance at the tune points inside
the band were found sound. The cases below failed, and each has run in the sign-off
run of .ci/run on commit 7e9c4a0.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R39
     - In 20 mismatch runs of div_sens at slow_cold, 23.8 GHz and -6 dBm, 6 runs take
       the output pair over 1.6 V about 0.26 ns into the 100 ps ramp (up to
       1.632 V), and 30 of 40 runs at the 0 dBm tap do (up to 1.644 V). The rows
       judged only the nominal runs (1.579 and 1.595 V).
     - high
     - A snubber across the output pair (50 ohm a side into 50 fF) damps the first step
       of each edge, which the bond wire leaves on the back-termination alone. The worst
       sample's pins had been held 211 mV apart by the bench, whose board loads returned
       to a latched operating point; both now return to the pins' common level (design
       notes, Output pair under mismatch).
     - Row vce_divider_strong_mismatch (div_sens, 20 mismatch runs at slow_cold,
       23.8 GHz, 0 dBm, at most 1.6 V). Run: met, at worst 1.573 V (sample 1),
       against 1.644 V before.
   * - R40
     - In 20 mismatch runs of div_sens at fast_hot, 26.2 GHz and -6 dBm, the output
       pair's least Vce falls to 0.554 V (14 runs under the 0.6 V row) and its largest
       Vbc reaches 0.315 V (one run over 0.3 V). The move of the shared
       back-termination from 28 to 27 ohm for the bond wire had traded this margin
       against R39's.
     - medium
     - As R39: the snubber takes the ringing under the on transistor's plateau down, and
       the bench no longer drives 1 mA of DC through each board load.
     - Rows driver_vce_mismatch and driver_vbc_mismatch (div_sens, 20 mismatch runs
       at fast_hot, 26.2 GHz, -6 dBm). Run: both met, at worst 0.662 V and 0.201 V,
       against 0.554 V and 0.315 V before.
   * - R41
     - A clean-clone CI run took 30.5 minutes on 8 cores (180 CPU-minutes) and wrote
       9.0 GB into build/, 8.8 GB of it raw files. A development disk filled and cut
       a fault check. The coil fault reran the model bench at every corner, and the
       tripler will add about 70 CPU-minutes.
     - medium
     - Each deck saves only the vectors that its post script reads, written by ``make
       saves`` from the circuits, and a post script fails on a vector that was not
       saved. KLU on the divider's decks, a bracketed 25 GHz threshold search, and the
       coil fault replaced by a slip caught on vco_band.
     - .ci/run prints each bench's run time and the size of build/ at its end. Run:
       1381 s (23.0 minutes) on 8 cores and 886 MB in build/, both faults caught on
       vco_band and vco_balance. The planted coil fault, which no longer failed its
       row cleanly, was replaced by a varactor slip (design notes, Planted faults).
   * - R42
     - The revision raised the chain's power from 138.4 to 173.8 mW at tt, which
       leaves 26 mW under the specification's 200 mW for a tripler whose plan needs
       45 mW.
     - high
     - The collector hold became a follower clamp that is off in normal running, the
       bleed fell to 0.75 mA a side, the gate reference to Nx = 3 at its old density,
       and the divider's input followers, second stage and its followers run on less
       current (design notes, Headroom for the tripler).
     - Row power_vcc (the chain at tt, vtune 0 and 1.2 V, at most 150 mW on vcc) and
       the locked power row, which sums every supply pin. Run: 145.3 and 148.0 mW at
       vtune 0 and 1.2 V.
   * - R43
     - vco_balance ran at vtune 0.6 V, which the revision moved to 27.3 GHz at tt,
       outside the band.
     - low
     - vco_balance runs at vtune 0.3 V, inside the band at tt.
     - Row balance (20 mismatch runs at tt). Run: met, at worst 0.369 degrees.
   * - R44
     - The phase-noise estimate left out the core's base bias. vbias_core moves the
       VCO by -1.0 GHz/V and carries 5.5 nV/√Hz at 1 MHz at tt and 6.5 at slow_hot,
       mostly the Vbe multiplier's resistors, which is -108.1 and -106.8 dBc/Hz and
       takes slow_hot from -95.37 to about -95.07 dBc/Hz.
     - medium
     - vco_noise injects into vbias_core and vbias_cb, solves for each node's frequency
       sensitivity and prints the two FM terms beside the others. The Vbe multiplier's
       divider runs at 1.1 mA in wide resistors with an Nx = 4 transistor, and the tune
       resistor is 16.5 ohm against 17.5 pF.
     - vco_noise at every corner, printing the bias terms beside the others, and the
       phase_noise stretch row. Run: met at every corner with the bias terms in, from
       -95.36 dBc/Hz at slow_hot (core bias -113.3 dBc/Hz) to -98.00 dBc/Hz at
       fast_cold.
   * - R45
     - A slow supply ramp starves the output pair, 1.669 V at slow_cold and vcc 1.70 V.
     - high
     - Two dumps on the outputs take the tail below 2.1 V.
     - Row vce_supply_sweep, every corner. Run: 1.400 V.
   * - R46
     - One kick realisation hides slow power-ups: 6 of 80 seeds over 3 ns at slow_hot.
     - medium
     - An RC from vcc lifts the core base within 0.4 ns after the ramp.
     - Rows startup_seeds_hot and _cold, 40 and 20 seeds. Run: 2.76 ns.
   * - R47
     - The drawn div4 passes signoff's DRC while it breaks the kit's wide-line space
       rules M1.e and Mn.e: 60, 62 and 16 gaps on Metal1, Metal2 and Metal3 at the MOS
       finger straps, the collector tracks and the load landings.
     - high
     - Finger straps 0.46 um on Metal1 and 0.44 um on Metal2, collector tracks 1.56 um
       (design notes, Wide-line spaces).
     - ``tests/test_layout_rules.py`` in ``make test``: M1.e and Mn.e on Metal1 to
       Metal5 of the GDS. Run: no gap under either rule, and every divider row met on
       the extracted layout.
