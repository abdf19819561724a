Design review
=============

The plan was reviewed once before design work began, and a second set of cases was
worked from the plan and the specification afterwards. Each finding below names the
failing case, its severity, the fix taken in the design (or why there is none), the
test or run that covers it, and whether that run has been made. Figures in the last
column come from ``make results`` (``signoff run signoff/fleqo.toml``) on commit
eacca85, on the schematic, whose table is in ``doc/results``.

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
       the device and time printed. Run: worst 1.52 V (chain, fast_cold, vtune 1.2 V, the
       TX cascode after settling, not during the ramp).
   * - R2
     - The resistor-fed tail spreads the core current by -20% to +25% over the corners,
       so drive falls near +2 dBm at the slow corners and the varactor peak passes
       1.32 V at fast_hot.
     - high
     - Drive target of about +5 dBm at tt; Vvar and the varactor coupling set for a
       fast-corner peak near 1.2 V.
     - vco_band prints p_min_dbm, p_tap_min_dbm and i_tail_ma at every corner (rows
       drive, varactor_band). Run: least drive +2.56 dBm (slow_hot), varactor peak
       1.20 V (fast_cold).
   * - R3
     - A model whose varactor capacitance is the small-signal C-V misses the
       transistor frequency at mid tune by 1.3 to 4.5%.
     - high
     - The model is to use the capacitance averaged over the varactor's RF swing.
     - The model bench and its unit test. Not built yet (pending).
   * - R4
     - An output driver DC-coupled to a latch output sits at Vbc = +0.5 V and
       Vce = 0.2 V at fast_hot.
     - medium
     - Emitter followers level-shift the last latch into the driver pair.
     - div_sens prints drv_vce_min_v and drv_vbc_max_v; rows driver_vce (at least
       0.6 V) and driver_vbc (at most 0.3 V) of the project's own. Run: 0.71 V and
       0.17 V at fast_hot.
   * - R5
     - npn current sources under the followers and the driver, with 0.1 to 0.2 V of
       degeneration, see Vce of 1.69 to 1.79 V at fast_hot.
     - medium
     - No npn current source remains in the divider: followers use rppd pull-downs
       and the driver's tail is an NMOS.
     - chain at both vtune ends and div_sens at every corner print vce_max_v (rows
       vce_chain, vce_divider, and vce_divider_strong at a 0 dBm input). Run: 1.52 V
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
       worst 1.20 V (chain, fast_cold, on a varactor) and 0.97 V in the divider.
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
       the first master's output. The counter prints nothing with too few edges.
     - Unit test of the counter on a stuck output: pass. div_sens at tt with the kick
       removed (a planted patch in the tests) was expected to fail, but the divider
       still divides by four there, because solver round-off (about 2e-14 V at the
       first step) breaks the balance. That test is kept as a listed miss. With the
       kick, ratio is 4.000 at all three frequencies.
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
     - The CI log prints every bench run's time. Run: the whole configuration took
       8.6 CPU-minutes on the schematic in the ``make results`` run, and CI took 95 s
       on 8 cores. The faults and the divider's own configuration are not built yet.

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
       1.32 V) of the project's own. Run: 0.34 V at slow_cold and 1.20 V worst.
   * - S2
     - The driver's off transistor reaches Vce = 1.74 V at slow_cold, because the
       follower level shift lowers the common emitter.
     - high
     - Held for the plan. With the shared resistor shorted in a copy of the driver,
       div_sens at 23.8 GHz put 1.70 V (tt) and 1.78 V (slow_cold) across the
       driver pair. Both 50 ohm back-terminations now hang from a shared, bypassed
       28 ohm resistor that drops 0.36 V.
     - Row vce_divider (every npn13G2 in div_sens, at most 1.6 V, every corner). Run:
       1.49 V worst at slow_cold.
