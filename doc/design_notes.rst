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
