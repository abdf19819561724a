Design notes
============

Each entry is a failure met while designing, with its cause and the fix that went in.
Figures are from single ``signoff sim`` runs of the bench named, on the schematic.

Divider
-------

Clock level low for nanoseconds after power-up
   The clock level sat about 1 V low for several nanoseconds after the supply ramp,
   leaving 0.03 V across the clock tails and about 2.3 V across the input followers
   (div_sens, tt). The 1 pF input coupling caps charged from a weak centre tap
   (570 ohm over 7.4 kohm with 1 pF to vcc, about 1.6 ns). We cut the coupling caps
   to 0.2 pF and bypassed the centre tap with 4 pF to vcc, so charge sharing moves the
   tap by only about 0.15 V, and set its divider to 0.5 mA.

Input follower overstress during the ramp
   The input followers reached Vce = 1.53 V at 0.1 ns (div_sens, tt), because the
   follower base lags the tap by the ramp slope times 50 ohm times the coupling cap.
   The smaller coupling cap brought it to 1.38 V. A 0 dBm input at slow_cold still
   reached 1.55 V, so a shared 30 ohm collector resistor now drops 0.15 V in front of
   both followers (1.47 V worst seen).

Latch swing overshoot at start-up
   The latch swing reached 0.55 V and a second-stage follower 1.41 V in the first
   0.2 ns. The 0.15 pF cap that lifts the tail bias rail with the ramp overshot the
   rail to 0.82 V, because the gate capacitance below threshold is smaller than in
   inversion. It is now 0.09 pF (rail peak 0.69 V), and the driver's rail cap 0.1 pF.

Output swing read high
   swing_mv read 394 mV at tt where the driver switches 12.9 mA into 25 ohm (about
   320 mV). A 2 pF DC block in the bench droops by about 40 mV each half period, and
   the peak-to-peak measure counts the droop. The bench now takes the board's DC block
   as settled: an operating point with the loads lifted gives each pin's level, and
   each 50 ohm load returns to that level, ramped in with the supply (355 mV at tt).

Time step too small in mismatch runs
   Six of the first 60 tt mismatch runs of div_sens stopped with "timestep too small"
   at 0.15 to 0.22 ns, in the first master's hold pair, just before a trrandom step.
   The cause was not found. On the failing sample, a longer trrandom step, a larger
   trtol, reltol = 1e-3 or trapezoidal integration each cured it, while gmin, rshunt
   and abstol did not. After the three fixes above all 60 runs pass, but the hazard
   may return with other changes.

The start-up kick is not needed in ngspice
   Design review R8 expected a divider without a kick to stay balanced. With the kick
   removed it still divides by four at all three frequencies at tt: the first master's
   differential output is about 2e-14 V at the first time step (solver round-off),
   1e-4 V at 94 ps and full swing by 130 ps. The kick stays, so that start-up does not
   rest on round-off.

VCO and buffer
--------------

No oscillation at the low end of the band
   The first cut (Nx = 4, no added base-emitter cap, 0.1 pF a side between the
   emitters) did not start at vtune = 0 V. The admittance at the bases was -0.3 mS
   against about 1 mS of coil loss, because with gm far above omega C the negative
   conductance of a Colpitts is only about omega^2 C1 C2 / gm. A 54 fF cmim beside
   each Cbe and a large cmim between the emitters gave -5 to -10 mS.

Base swing clamped by the base-collector junction
   With Nx = 4 the emitter resistance held the effective gm low, so the base swing
   grew until Vbc clamped it at 0.55 to 0.65 V, and the varactor gates saw 1.35 V
   at fast_hot. The core pair went to Nx = 8 and then 10.

Core overstress during the supply ramp
   At fast_hot the core's Vce reached 1.86 V at 104 ps (design review R1). The bases
   hang about 0.35 pF of common-mode capacitance, mostly through the varactors, on
   the replica string, so the core bias lagged the CB base by about 100 ps. A
   follower-driven bias needs 2 Vbe plus a drop of headroom, which slow_cold does not
   have, and it would triple the tail current's supply sensitivity. Instead a 0.22 pF
   cmim from vcc to the bias node lifts it with the ramp, as the CB base's bypass
   does. That is a small cap to vcc, not a large one to ground, and it makes the two
   bases rise together. The core's Vce now stays under 1.5 V through the ramp.

Varactor gate overshoot at power-up
   The gate reached 1.55 V at fast_cold with vtune = 1.2 V. The base step couples
   through the varactor coupling cap and then decayed through 10 kohm into a 4.7 kohm
   divider over several nanoseconds. The gate resistors are now 1 kohm, the Vvar
   divider is shunted by a capacitive divider of the same ratio, and Vvar came down
   from 0.86 V to 0.26 vcc. The gate now peaks at 1.28 V in a fast ramp.

Outputs 12 degrees out of antiphase under mismatch
   vco_balance gave 12.4 degrees at worst over 20 tt samples with separate load coils
   on tx_p and tx_n. The kit gives every npn13G2 a 10% area sigma whatever its Nx, so
   the TX and tap split differs between the sides and about 3% of the TX current is
   common mode. The floating 100 ohm load leaves that current on the single-ended LC
   loads, whose common-mode impedance was 3.9 times the differential one. With a
   resistive common-mode load the error fell to 0.3 degrees, which confirmed the
   cause. The TX load is now one centre-tapped coil with coupled halves and the tuning
   cap across the pair (53 pH in common mode), and 40 mV of rppd degeneration sets the
   split. The worst of 20 samples is now 0.83 degrees.

Common-mode resonance near the fourth harmonic
   With the TX coil halves coupled at k = 0.5, 100 pH of common-mode inductance met
   the collector capacitance near 95 GHz, put 0.3 V of fourth harmonic on tx_p and took
   the CB's Vce to 1.59 V at tt. A damping resistor in the centre tap spoilt the
   balance (3.4 degrees). k = 0.7 moves the resonance above the sixth harmonic.
   k = 0.7 is our estimate for a symmetric centre-tapped spiral and must be confirmed
   when the coil is drawn. The base coil is modelled as two uncoupled halves and must
   be drawn as two spirals, because a coupled base coil cost about 1 dB of drive.

Time step too small at the fast corners
   5 to 20% of fast_hot runs stopped in the core or the TX CB pair while the device
   was in quasi-saturation on a current pulse and turning off. Solver options only
   moved the failures. The core went to Nx = 10, a 1 kohm bleed on each core
   collector keeps the CB pair on between pulses, and the tails came down to 7.3 mA.
   58 runs over every corner, five tune points and six seeds then ran clean.

Drive limited by the cascode's headroom
   At +8.5 dBm each TX side swings 0.6 V, which the CB can't take at the fast corners
   (Vbc above +0.5 V at the trough or Vce above 1.6 V at the crest). The resistor-fed
   tail spreads by -20% to +25% over the corners and the drive by about 4.6 dB with
   it, so the tt drive came down to +5.2 dBm, leaving +2.56 dBm at slow_hot.

Slow start at slow_hot
   t90 was 2.5 ns at slow_hot with 0.6 pF between the emitters. 0.49 pF raises the
   small-signal loop gain and gives 2.1 ns. At 0.38 pF the solver stalled.

Tap too strong after the divider input changed
   The 5:2 split gave +2.9 dBm into the divider at tt once its input coupling caps
   shrank. The split is now 4:1 (-2.3 dBm at tt).

Without a kick the VCO never starts
   Unlike the divider, the VCO stays balanced with no kick (tx below 0.5 uV), and
   vco_startup then prints no t90_ns. Every VCO bench carries its kick.
