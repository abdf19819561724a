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

Divider layout
--------------

The checks below are ``signoff run signoff/div4.toml --only drc,lvs,pex`` on the GDS
that ``make gds`` writes, unless another run is named.

Cut arrays off the 5 nm grid
   The first whole drawing gave 744 via2_drw_Offgrid errors, as many for Via3 and Via4,
   and V2.a to V4.a width errors on the driver's emitter strap. A cut array centred in
   a box whose width is no multiple of 10 nm starts between grid points. The script now
   snaps the first cut of every array and row to the grid.

Contact bars at the corners of the substrate ring
   Four ptap1 bars that overlapped at the corners put their contacts on top of each
   other, and DRC read the merged contacts as contact bars (CntB.a1, CntB.b, CntB.b2,
   M1.c1). The ring's sides now stop 0.4 um short of the top and bottom bars, and
   Metal1 bridges the gaps.

Cap plate left open
   LVS found the driver's rail cap with its top plate on a net of its own. The cmim
   PCell keeps its TopMetal1 plate 0.07 to 0.4 um inside the MIM depending on the size
   (0.07 um at 7.7 um, 0.22 um at 8 um, 0.4 um at 26 um), and the feed stopped 0.12 um
   short of it, which was also a TM1.b notch. The script now reads the plate from the
   PCell and runs each feed 1 um into it.

Rail cap feed on out_p
   The same feed first stood on the Metal4 wire of out_p, and LVS reported out_p with
   the gates of the tail mirror on it. The feed's via stack now stands above that wire,
   and only its TopMetal1 crosses it.

Latch pairs come back merged from the extraction
   The schematic splits each latch pair into Nx = 1 units (design review R16), and LVS
   matches them one by one. The extracted netlist, however, is written from emitters:
   signoff gives each set of emitters on the same three nets the largest Nx of the
   schematic that divides their number. div4 also holds Nx = 2 followers, so each pair
   of units comes back as one Nx = 2 device, and build/extracted/div4.spice holds 24
   Nx = 2 latch transistors where the schematic has 48 Nx = 1 units. The extracted
   latches therefore carry the Nx = 2 collector-substrate capacitance and one mismatch
   draw for each pair. This is not fixed. It matters for the mismatch rows once they
   run on the extracted divider.

Names in the extracted netlist
   The extracted div4 is flat. Nets of div4 itself keep their names (half_p, ck2_p,
   quarter_p), and inner nets keep their schematic path with underscores (xfirst.m_p
   becomes xfirst_m_p, xdriver.tail becomes xdriver_tail). An npn13G2 that is alone on
   its nets keeps its instance name in the same way (Xdriver_XQdrive_p,
   Xinput_XQfollow_p, XQfollow_p). The latch transistors and every MOS are renumbered
   (X4, X47, ...), and each MOS comes back finger by finger, so the first stage's tail
   is ten 4.5 um devices. A bench that probes inner devices must find them through their
   nets.

Current density in the latches and at the driver
   The first drawing met the kit's current limits on the rails and supply stacks but
   not inside the latches. A unit of the on pair took its current through one cut a
   level, and the q tracks, lanes and emitter bars were 0.3 to 0.6 um wide. The
   driver's collector had one row of 31 Via1 cuts on the PCell's 0.44 um bar. Every
   current path is now widened and given cut arrays as in the table below, and the gap
   between the hold and track rows is 0.6 um taller to make room for the wider collector
   tracks. A lane now runs 41.5 um from its load to the far data track (39 um before).

   The limits are those of the IHP SG13G2 process specification (section Maximum
   Current Densities, 11 years at 105 C, above the 85 C of fast_hot): Metal1 1 mA/um
   (0.36 mA up to 0.36 um wide), Metal2 to Metal5 2 mA/um (0.6 mA at 0.2 to 0.3 um),
   TopMetal1 15 mA/um, TopMetal2 16 mA/um, 0.4 mA a cut for Via1 to Via4, 1.4 mA for
   TopVia1, 10 mA for TopVia2 and 1.2 mA/um for rppd. The currents are one operating
   point of the schematic at fast_hot (``signoff sim`` of an operating-point deck,
   40.5 mA from the supply). A switching pair is taken with its whole tail on one side,
   which is 3.10 mA in a first-stage latch, 1.87 mA in a second-stage latch and 15.5 mA
   in the driver. Latch figures are for the first stage, with the second stage in
   brackets where it differs. Cut counts were read from the GDS. The PCells' own
   contacts and vias are the kit's and are not counted.

   =========================================  ==============  ==================================  ==============
   Path                                       Current (mA)    As drawn                            Allowed (mA)
   =========================================  ==============  ==================================  ==============
   Latch unit collector bar                   1.55 (0.94)     4 Via1                              1.6
   Collector plate to its Metal3 track        1.55            6 or 12 Via2                        2.4
   Clock collector to hold or track bar       1.55            Metal2, 0.9 um                      1.8
   Tail emitter bar                           3.10 (1.87)     Metal2, 1.76 um                     3.5
   Hold and track emitter bars                1.55            Metal2, 1.55 um                     3.1
   Collector tracks                           3.10            Metal3, 1.56 um                     3.12
   Collector track to lane                    3.10            12 Via3                             4.8
   q lanes, load to hold collectors           3.10            Metal4, 1.75 um                     3.5
   Load to lane                               3.10 (1.87)     24 (12) cuts a level, Via1-Via3     9.6 (4.8)
   Load resistor                              3.10 (1.87)     rppd, 4 (2) um                      4.8 (2.4)
   Tail drain and source bars                 3.10            Metal2, 1.6 um                      3.2
   Tail finger straps                         0.62            Metal2, 0.44 um                     0.88
   Both tails of a div2 to gnd                6.20 (3.75)     28 Via2, 6 TopVia1, 1 TopVia2       11.2, 8.4, 10
   Input follower collector                   3.03            8 Via1                              3.2
   Shared input collector wire                6.06            Metal4, 3.2 um                      6.4
   Input follower emitter                     3.03            Metal2, 1.58 um                     3.2
   Input pull-down top                        3.03            12 Via1                             4.8
   Input pull-down to gnd                     3.03            6 TopVia1, 1 TopVia2                8.4, 10
   Input pull-down resistor                   3.03            rppd, 3 um                          3.6
   Second-stage follower collector            1.23            4 Via1, Metal4 1 um                 1.6, 2.0
   Second-stage pull-down top                 1.23            4 Via1                              1.6
   Second-stage pull-down resistor            1.23            rppd, 1.2 um                        1.44
   Driver follower collector                  1.82            8 Via1, Metal4 1 um                 3.2, 2.0
   Driver follower emitter                    1.82            Metal2, 0.99 um                     1.98
   Driver pull-down top                       1.82            8 Via1                              3.2
   Driver pull-down resistor                  1.82            rppd, 2 um                          2.4
   Latch bias reference                       0.60            Metal1 0.7 um, 4 Via1               0.7, 1.6
   Driver tail reference                      1.10            Metal1 1.2 um, 4 Via1               1.2, 1.6
   Centre tap, Rtap_top to Rtap_bottom        0.6             Metal2 0.8 um, 4 Via1, Metal1 0.8   1.6, 1.6, 0.8
   Replica string                             0.6             2 cuts a level, Metal4 0.4 um       0.8, 0.8
   Driver collector to back-termination       15.5            Metal1 plate, 217 Via1 to Via4      86.8
   Back-termination contact                   11.6            Metal1 12 um, 25 Via1               22
   Back-termination resistor                  11.6            rppd, 12 um                         14.4
   Driver emitter                             15.5            93 Via2-Via4, 17 TopVia1            37, 23.8
   Driver tail drain                          15.5            126 Via2 to Via4, 70 TopVia1        50, 98
   Driver tail source strap, Metal1 share     0.24 to 0.33    Metal1 0.46 um under Metal2-Metal4  0.46
   Driver tail source strap to gnd column     1.11            Metal2 to Metal4, 0.44 um           2.64
   Reference diode drain, Metal1 share        0.32 to 0.43    Metal1 0.46 um under Metal2-Metal3  0.46
   Reference diode drain to its bar           1.10            Metal2 and Metal3, 0.44 um          1.76
   Driver tail to gnd                         15.5            44 TopVia1, 10 TopVia2              61.6, 100
   out_p and out_n                            3.9 (AC only)   Metal4, 2 um                        4.0
   Shared back-termination resistor           15.5            rppd, 20 um                         24
   Rails                                      40.5            TopMetal2, 8 um                     128
   =========================================  ==============  ==================================  ==============

   The driver's collector leaves its bar through a row of 31 cuts on it and through a
   Metal1 plate, 14.8 um wide, to six more rows above. The back-termination takes the
   on-side current less the half of the swing current that the board's 50 ohm load
   carries (7.8 mA on average), and reaches its contact bar both through Metal1 and
   through the 25 cuts on the bar.

   Four resistor bodies were narrower than their current needs at fast_hot, and they
   are now widened in the schematic at the same resistance. Each length was scaled with
   the width until an ngspice run of the kit's rppd model gave the old value within
   0.2 % at the tt, bcs and wcs resistor corners.

   ============================================  ============  ==============  ==============
   Resistor                                      Current (mA)  Before (w x l)  Now (w x l)
   ============================================  ============  ==============  ==============
   Input pull-downs, XRpull_p/n in div_input     3.03          2 x 4.2 um      3 x 6.42 um
   Second-stage pull-downs, XRpull_p/n in div4   1.23          1 x 5.3 um      1.2 x 6.4 um
   Driver pull-downs, XRpull_p/n in out_driver   1.82          1 x 3.6 um      2 x 7.43 um
   Back-terminations, XRback_p/n in out_driver   11.6          8 x 1.27 um     12 x 2.04 um
   ============================================  ============  ==============  ==============

   Only the input pull-downs sit where capacitance matters, on the first stage's clock
   nodes. The model puts 1.19 fF on ck1_p where the old body put 0.60 fF (an ac run of
   the resistor alone at tt). The other three add 0.15 to 0.87 fF on follower emitters
   and on the 50 ohm outputs.

   In the drawing the input and second-stage pull-downs grow upwards, and the followers'
   emitter plates reach their new top contacts on Metal2. The driver's pull-downs stand
   0.5 um further left, because a wider body in the old place broke pSD.b and EXTB.c
   against the follower. Their shared gnd stack reaches left under them on Metal1 to
   Metal5, while its TopMetal1 stays 1.64 um clear of the second div2's. The
   back-terminations now start at the left end of the driver's collector plate, and
   out_n and out_p leave the plate on a 2.3 um Metal4 riser to their right.

   The driver tail's source strips now carry Metal3 and Metal4 straps above Metal1 and
   Metal2, joined by a row of nine Via2 and nine Via3 cuts along each strip, and the two
   upper straps run on to the gnd column. The drains rise through Metal3 and Metal4
   islands of the same 0.44 um width to a Metal5 plate over the whole tail, which takes
   the place of the old Metal3 plate. A strip's 1.11 mA divides by the conductance of
   each level. With the sheet resistances of the process specification (section
   Resistances, Line Width Deltas, Temperature Coefficients: Metal1 85 to 135 mohm,
   Metal2 to Metal4 73 to 103 mohm), Metal1 takes 0.24 mA at typical values and 0.33 mA
   with Metal1 at its lowest and the others at their highest. With Metal2 alone above it,
   Metal1 took 0.52 to 0.63 mA. The 0.7 um of strap between the fingers and the gnd
   column also carried the whole 1.11 mA on 0.46 um of Metal2 before, and now has Metal3
   and Metal4 beside it. The reference diode's drain strip is doubled on Metal3 in the
   same way, with nine Via2 cuts along it and four at its Via1 pad, so Metal1 takes 0.32
   to 0.43 mA of its 1.10 mA and the 0.9 um run to its drain bar has both levels.

   The block's outline did not change (28417 um2). Its extracted wiring capacitance rose
   from 728 fF to 877 fF with the wider latch paths, and to 942 fF with the wider
   resistors and the stacked tail straps (``signoff run signoff/div4.toml --only
   drc,lvs,pex`` before and after each change). Of the last 65 fF, 49 fF are on the
   driver's tail node (112 fF to 161 fF), between the drain islands and the source
   straps. The conducting pair transistor's emitter holds that node at about 2 ohm
   (1/gm at 15.5 mA). On the extracted divider at tt, div_sens divides by four at 23.8, 25.0 and
   26.2 GHz from -6 dBm, with 368 to 372 mV of output swing (361 to 366 mV before the
   resistors were widened) and 0.53 V across the latch tails (out folders h4-divsens and
   h5-divsens). Every div_sens row is met at all five corners, both on the extracted
   divider (h5-divsens) and on the schematic (h5-divsens-sch).

Wide-line spaces
   The kit's layout rules M1.e and Mn.e ask 0.22 um on Metal1 and 0.24 um on Metal2 to
   Metal5 beside a line wider than 0.3 or 0.39 um, where two lines run side by side for
   more than 1 um. signoff's DRC of div4 does not report these rules, and the drawing
   broke them in three places: the MOS finger straps at their 0.68 um pitch, 0.5 um of
   Metal1 and 0.46 um of Metal2 (0.18 and 0.22 um apart, in every tail and both mirror
   diodes), a row's two 1.6 um Metal3 collector tracks (0.21 um apart), and the track
   row's n collector track under the load landings (0.23 um on Metal2 and Metal3). The
   check of ``tests/test_layout_rules.py``, run on the GDS of commit 6579c7f, finds 60,
   62 and 16 gaps on Metal1, Metal2 and Metal3 there. The straps are now 0.46 um on
   Metal1 and 0.44 um on Metal2 (``STRAP_M1``, ``STRAP_M2``), 0.22 and 0.24 um apart,
   and the collector tracks 1.56 um, 0.25 um from each other and from the landings. The
   current table above holds the narrower straps and tracks. The test checks both rules
   on Metal1 to Metal5 of the GDS in ``make test``, and first on drawn pairs of lines at
   and across the limits.

   The extracted wiring capacitance fell from 980 fF to 951 fF (the capacitors of the
   netlist that ``signoff run signoff/div4.toml --only drc,lvs,pex`` writes, summed, on
   6579c7f and on 2636ae9), and DRC and LVS passed. With less capacitance the extracted
   divider runs free faster, 6.15 GHz at tt against 5.91 GHz (``make div-free`` on
   2636ae9 and on ea4dbb6), and the notch of its sensitivity curve moves from 23.8 to
   25 GHz: -42, -48 and -37 dBm at 23.8, 25 and 26.2 GHz at tt, and -26, -23 and
   -20 dBm at slow_hot (``make sensitivity-curve`` on the extracted divider, 2636ae9).

Divider benches and rows
------------------------

These entries come from ``signoff sim -j 3 signoff/fleqo.toml div_sens`` on the split
latches (every pair two Nx = 1 units a side, no wire estimates), with the out folder
under build/signoff named in each entry. Schematic runs were made with
``--schematic`` or before div4 had its layout. The runs on the drawn divider all used
one extraction, the one with 877 fF of wiring, before the resistors were widened
(942 fF now, see Divider layout), and all ran with Gear integration.

Kick lost in the drawn chain
   The chain kicked ``xchip.xdiv.xfirst.m_p``. When div4 is extracted, signoff
   rewrites a deck's inner names (``xdut.xfirst.m_p`` becomes ``xdut.xfirst_m_p``),
   but only for an instance of the cell at the top of the deck. Inside ``xchip`` the
   name stayed as written, so the kick drove a node of its own. The chain divided
   anyway (ratio 4.00007, tt, vtune = 0), and only the probe check below caught it
   (``kick ikick_div on xchip.xdiv.xfirst.m_p reaches no device of xchip``, out folder
   h3-oldkick, run on a copy of the project with the old kick). Both benches now kick
   ``half_p``, a net of div4 itself, whose name is the same in both netlists.

   We sized the new kick from ngspice's .noise on div_sens's tt run.sp (25 GHz,
   -6 dBm), with a 1 A ac current source on ``xdut.half_p`` as the noise input, so that
   inoise is the node's noise current. It is 44 pA/rtHz from 1 to 16 GHz and
   14.8 uA rms up to 100 GHz, so the kick is ``trrandom(2 5p 0 15u 0)``. With it
   div_sens divides at tt (3.9999 to 4.0001 at 23.8, 25 and 26.2 GHz, h3-kick).
   With its current set to zero (tests/cases/no_kick.patch) the drawn divider still
   divides at tt (4.0003 to 4.0004), so design review R8's case stays a listed miss on
   the drawn divider too.

Probes on the drawn divider
   fleqo/probes.py looks up every kick, net and device that a post script uses in the
   run's own netlist (run.sp and cells.spice, flattened by fleqo/stress.py), prints a
   line for each, and fails the run when one reaches no device of the block. A net is
   tried as written and in its extracted form. Devices can't be found by name, because
   the extraction renumbers the latch transistors and every MOS, merges each pair of
   latch units into one Nx = 2 device, and splits a tail of ng fingers into ng devices
   with drain and source either way round. So a device is looked up in the schematic
   and found in the run by its nets, and keeps the schematic's terminal order. The post
   log of the tt, 25 GHz, -6 dBm run on the drawn divider (h3-div-ext) shows, for
   example::

      kick ikick on xdut.half_p reaches 6 device terminals
      probe xdut.xfirst.m_p is xdut.xfirst_m_p and reaches 5 device terminals
      probe xdut.xfirst.xmaster.xmtail is xdut.x16, one of 10 in parallel
      probe xdut.xdriver.xqdrive_p is xdut.xdriver_xqdrive_p

   The chain checks its two kicks the same way. stress.py now reads every element line
   of the netlist, the extraction's wire capacitors included, and refuses an element
   it does not know (a bare Q, M or D line) rather than skipping it.

Limit of the latch common-mode offset
   cm_offset_mv is the largest difference, over the four latches, between a latch's
   output common mode and its input's. An input that sits δ above the output adds δ
   to the Vbc of the track pair's on transistor, whose base is the input and whose
   collector the output (ΔV + δ instead of ΔV). An input δ below the output lowers the
   track node by δ and adds δ to the Vbc of the clock pair under it. The NMOS tail's
   Vds follows the clock level, not the data common mode, so it is not the limit.

   For the onset of forward bias we swept Vbc on one Nx = 1 npn13G2 at 1.25 mA of
   emitter current (a first-stage unit), in ngspice with the kit's hbt_typ, hbt_wcs and
   hbt_bcs models. At 85 C the base current is least at Vbc = 0.45 V in all three, and
   the junction injects above it. fT falls from 241 to 202 GHz between 0.45 and 0.55 V
   (hbt_typ). At -20 C the base current is still falling at 0.6 V. So we take 0.45 V as
   the bound for every pair at the hot corners.

   The largest Vbc of a track or hold transistor, and of a clock transistor, settled
   (data_vbc_max_v and clock_vbc_max_v, out folder h3-div):

   ==========  ==================  ==================  ==================
   Corner      Data pair, -6 dBm   Data pair, 0 dBm    Clock pair, 0 dBm
   ==========  ==================  ==================  ==================
   tt          0.333 V             0.355 V             0.177 V
   slow_cold   0.283 V             0.317 V             0.210 V
   slow_hot    0.279 V             0.310 V             0.215 V
   fast_cold   0.382 V             0.389 V             0.151 V
   fast_hot    0.376 V             0.384 V             0.156 V
   ==========  ==================  ==================  ==================

   The data pair's margin is least at fast_hot, 0.45 - 0.384 = 66 mV at the strongest
   tap. The clock pair keeps at least 0.45 - 0.215 = 235 mV. Over the 20 mismatch runs
   at tt the data pair's Vbc moves from 0.333 V to between 0.322 and 0.350 V
   (h3-mm), so mismatch takes about 16 mV of the 66. The rows cm_offset and
   cm_offset_mismatch therefore hold the offset to 50 mV. Measured, it is 0.22 to
   1.03 mV over the corners (h3-div), 0.43 to 4.55 mV over the mismatch runs
   (h3-mm). On the drawn divider it is 0.16 to 1.02 mV over the corners
   (h3-div-ext) and 0.27 to 3.99 mV over the mismatch runs (h3-mm-ext), where the
   data pair's Vbc is at most 0.362 V at fast_hot. The bench lists cm_offset_mv as
   printed, because signoff takes a figure so far under its limit for one in the wrong
   unit.

Rows on the split latches
   Worst of each divider row over the five corners at 23.8, 25 and 26.2 GHz (-6 dBm,
   0 dBm for vce_divider_strong). The first cut is the sign-off run of doc/results.
   The split schematic is out folder h3-div (h3-mm for the mismatch rows, 20 runs at
   tt), and the drawn divider h3-div-ext. Every row is met.

   ===================  ===================  ===================  ===================
   Row                  First cut            Split, schematic     Split, drawn
   ===================  ===================  ===================  ===================
   sens, tt             4.0001 to 4.0002     3.9999 to 4.0001     4.0001 to 4.0004
   sens                 4.0000 to 4.0002     3.9999 to 4.0001     3.9998 to 4.0004
   sens_mismatch        3.9999 to 4.0002     3.9998 to 4.0003     3.9997 to 4.0006
   output, tt           354.7 mV             348.6 mV             361.4 mV
   output               287.7 mV, slow_hot   286.4 mV, slow_hot   294.9 mV, slow_hot
   vmos_divider         0.968 V, fast_hot    1.003 V, fast_hot    0.962 V, fast_hot
   vce_divider          1.487 V, slow_cold   1.568 V, slow_cold   1.479 V, slow_cold
   tail_headroom        0.341 V, slow_cold   0.340 V, slow_cold   0.340 V, slow_cold
   driver_vce           0.709 V, fast_hot    0.696 V, fast_hot    0.689 V, fast_hot
   driver_vbc           0.165 V, fast_hot    0.175 V, fast_hot    0.186 V, fast_hot
   vce_divider_strong   1.491 V, slow_cold   1.562 V, slow_cold   1.494 V, slow_cold
   cm_offset            1.0 mV               1.03 mV, slow_hot    1.02 mV, slow_hot
   cm_offset_mismatch   4.1 mV               4.55 mV              3.99 mV
   ===================  ===================  ===================  ===================

   The first cut's cm_offset figures are the architecture's (section The divider and
   its balance). The drawn divider's mismatch runs are h3-mm-ext. Its latch pairs come
   back as Nx = 2 devices, so they draw one mismatch sample a pair.

   vce_divider lost most of its margin on the split schematic. The largest Vce is on a
   first-stage clock unit at 0.10 ns, during the supply ramp, and is 32 mV under the
   limit at slow_cold. The drawn divider is back at 1.479 V.

Clock pair above its Vbc budget at the strongest tap
   The voltage budget holds the clock pair's Vbc to 0.2 V at a 0 dBm tap. The first
   stage's clock pair reaches 0.200 to 0.215 V at slow_cold and slow_hot on the split
   schematic (h3-div) and 0.200 to 0.208 V at three crossings (h3-cross). The drawn
   divider is higher, 0.203 to 0.229 V at tt and the slow corners (h3-div-ext) and up to
   0.247 V at fast_mos_cold (h3-cross-ext). At -6 dBm it stays under 0.13 V. The cause
   has not been traced and nothing is mended, because no row holds this figure. The
   hot cases stay at least 0.20 V from the 0.45 V at which the junction injects at 85 C
   (see the common-mode limit above).

Sensitivity of the drawn divider
   We stepped the input down in 2 dB steps from -10 dBm, then in 1 dB steps at the
   edge, at tt and at the worst corners. On the schematic the worst corner is fast_hot,
   which fails at -18 dBm at all three frequencies, where slow_hot fails at two and the
   other corners at none (h3-sens-sch, all five corners). The drawn divider is worst at
   slow_hot, so both are listed. A level counts when the ratio lies within 4 ± 0.001
   and every higher level divided too. The table gives the lowest such level.

   ===========  ======  ======  =========  =========  =========  =========
   Input        tt                slow_hot             fast_hot
   -----------  --------------  --------------------  --------------------
   frequency    sch.    drawn   sch.       drawn      sch.       drawn
   ===========  ======  ======  =========  =========  =========  =========
   23.8 GHz     -18     -45     -17        -24        -16        -32
   25.0 GHz     -18     -37     -17        -21        -16        -36
   26.2 GHz     -18     -32     -18        -19        -16        -48
   ===========  ======  ======  =========  =========  =========  =========

   Levels are in dBm. The schematic runs are out folders h3-sens-sch, h3-sens-sch1,
   h3-sens-sch2 and h3-sens-bracket (``--schematic --at pin_dbm=...``), the drawn ones
   h3-sens-ext to h3-sens-ext8. So the extraction costs no sensitivity in the band. It
   gains 1 to 32 dB, because the wiring moves the divider's free-running frequency into
   the band. With -50 dBm at 25 GHz the drawn divider's first stage runs free at
   11.77 GHz at tt, an input frequency of 23.5 GHz, against 30.35 GHz (60.7 GHz) on
   the schematic at -30 dBm. Over the corners the drawn divider runs free at 19.9
   (slow_hot), 21.1 (slow_cold), 23.5 (tt), 26.4 (fast_hot) and 27.2 GHz (fast_cold)
   input frequency (h3-free). Its latch outputs carry 40 to 52 fF of wiring each.
   From -6 dBm it still divides at 22.3, 28 and 29 GHz at tt, slow_cold and slow_hot
   (h3-range), the VCO's range with some to spare.

A ratio inside the row's window need not be locked
   sens and sens_mismatch accept 3.99 to 4.01. Close to its free-running frequency the
   drawn divider pulls towards the input without locking and can read inside that
   window, for example 3.9965 at fast_hot, 25 GHz, -38 dBm (h3-sens-ext2) and 3.9903
   at fast_hot, 26.2 GHz, -56 dBm (h3-sens-ext4). Every run from -6 dBm read within
   4 ± 0.0006, so the rows are not fooled at their own level, but the sensitivity
   step-down above uses 4 ± 0.001.

Crossings of the ranges
   div_sens ran once at each crossing of benches/crossings.toml, at 23.8, 25 and
   26.2 GHz from -6 dBm and at 23.8 and 26.2 GHz from 0 dBm, with ``signoff sim -j 3
   benches/crossings.toml div_sens --corner NAMES --samples 0``. Out folder h3-cross
   holds the split schematic's runs, made before div4 had its layout, and h3-cross-ext
   the drawn divider's. Every divider row is met at every crossing, and the
   ratio lies within 3.9998 to 4.0004 throughout. Each cell gives the schematic's
   figure, then the drawn divider's. Vce is the largest of both input levels.

   ==============  ===========  =============  =============  =============  ===========
   Crossing        Output (mV)  Vce (V)        Tail Vds (V)   Driver Vce     cm_offset
                                                              (V)            (mV)
   ==============  ===========  =============  =============  =============  ===========
   slow_high_cold  348 / 366    1.566 / 1.477  0.548 / 0.545  0.973 / 0.959  0.66 / 0.52
   slow_high_hot   340 / 353    1.409 / 1.404  0.706 / 0.704  0.830 / 0.828  1.23 / 1.21
   fast_low_hot    345 / 351    1.285 / 1.277  0.539 / 0.536  0.825 / 0.820  0.33 / 0.32
   slow_mos_cold   328 / 333    1.468 / 1.467  0.379 / 0.375  1.033 / 1.021  0.26 / 0.14
   slow_mos_hot    319 / 324    1.322 / 1.300  0.543 / 0.541  0.883 / 0.878  0.33 / 0.33
   fast_mos_cold   374 / 394    1.566 / 1.482  0.545 / 0.541  0.911 / 0.896  0.58 / 0.52
   fast_mos_hot    366 / 380    1.412 / 1.404  0.701 / 0.699  0.770 / 0.766  1.23 / 1.21
   ==============  ===========  =============  =============  =============  ===========

   The thinnest margin is the schematic's Vce at slow_high_cold and fast_mos_cold,
   34 mV under 1.6 V, again on a first-stage clock unit during the supply ramp. No
   crossing needed a mend, so none became a row. At the hot crossings the data pair's
   Vbc is at most 0.383 V (fast_mos_hot, 0 dBm, schematic), inside the common-mode
   limit's 0.384 V.

Tune port
---------

Unless another run is named, the figures below come from
``signoff sim -j 3 signoff/fleqo.toml BENCH --samples 0`` at the corner given, and the
crossings from the same command on ``benches/crossings.toml``. The chain ran with the
extracted div4.

Chain counted below its tune setting
   The chain ramped vtune from 0 through 1 kohm into 5 pF, so a run set to 1.2 V counted
   the VCO while its varactors were still rising (design review R11). At tt it gave
   27.675 GHz and a ratio of 4.0012. The tune source is now at its value from t = 0,
   behind a stand-in for a 1 MHz loop filter (1 kohm into 330 pF, charged by the
   operating point) and a 1 nH bond wire. Every VCO bench takes the same stand-in from
   benches/vco_loads.sp. The chain's post script reads vtune_v at the varactors
   (xchip.xcore.tune) and prints no ratio when it is more than 10 mV from the setting.
   It takes the setting from the last ``.param vtune`` of run.sp, which is the one
   ngspice uses, and stops when SIGNOFF_VTUNE disagrees. At tt and 1.2 V the chain now
   runs at 28.089 GHz with vtune_v = 1.2001 V. It counts 28.092 GHz in the first half
   of its window and 28.086 GHz in the second (f_drift_mhz = -5.8), and divides by
   4.0002. Over the five corners and the seven crossings vtune_v stays within 1 mV of
   its setting.

   We also ran the chain on the schematic divider with the board's weak 1 kohm and
   5 pF in place of the stand-in, at tt and fast_cold with the 2.2 pF filter described
   below. There vtune_v
   sits 19 and 23 mV high at vtune 0 and no ratio is printed, as design review R19
   expected.

Tune pin held by nothing on chip
   The varactors' source and drain draw their common-mode charge from the tune pin,
   which rang through the bond wire during start-up (design review R12). vco_core now
   filters the pin itself, with XRtune (rppd, 93 ohm) in series and XCtune (cmim) to gnd
   at the varactors. The resistor stays under 100 ohm because its thermal noise
   frequency-modulates the VCO. The tuning curve (``make tuning-curve``, 0.05 V steps)
   gives a local KVCO of up to 15.7 GHz/V (slow_hot, 0.3 V), steeper than the chords of
   vco_band's five points. At the 14.7 GHz/V of 25 GHz at tt, 93 ohm alone gives
   KVCO² · 4kTR / (2 fm²) = -97.9 dBc/Hz at 1 MHz (vco_noise), and the rest of the tune
   path adds far more (Phase-noise estimate, below). With 2.2 pF the filter has a damping ratio of 2.2
   and a corner of 780 MHz. With the weak board source above it held the varactors at
   1.284 V and the cascode's Vce at 1.532 V at fast_cold and 1.2 V, the same as with the
   loop-filter stand-in. XCtune is now 4.4 pF (damping ratio 3.1, corner 390 MHz), for
   the solver stops described further down. The corner is still far above a PLL's loop
   bandwidth, and the noise does not change.

Ripple at twice the VCO frequency
   Once the VCO runs, the tune node carries a ripple of 5 to 23 mV peak-to-peak with
   4.4 pF (9 to 45 mV with 2.2 pF), largest at vtune 0. Its spectrum sits at twice the
   VCO frequency (45.2 GHz at vtune 0 and 56 GHz at 1.2 V, chain at tt with 2.2 pF), so
   it is the varactors' common-mode current in XCtune and not a moving tune voltage.
   Averaged over each VCO period (tune_ripple_slow_mv) it stays under 0.4 mV at every
   corner and crossing, which moves the frequency by less than 7 MHz at 15.7 GHz/V.

   The rows tune_ripple_chain and tune_ripple_band hold the peak-to-peak ripple to
   40 mV, for these reasons:

   * At vtune 1.2 V the varactors' source and drain junction then sees at most 1.2 V,
     plus half the ripple, plus the 10 mV that vtune_v may be off, which is 1.23 V and
     90 mV under the 1.32 V limit.
   * A ripple r at 2 f0 modulates the frequency by KVCO · r / 2 at a rate of 2 f0. Its
     first sidebands, at 20 log10(KVCO · r / (8 f0)), fall on the carrier and on the
     third harmonic, so they distort the waveform and make no spur. For 40 mV at
     15.7 GHz/V and the lowest f0 of 21.3 GHz they are at -49 dBc.
   * A slow ripple would move the frequency the PLL sees. The 10 mV check on vtune_v
     bounds that to 157 MHz at 15.7 GHz/V, and the period average above shows that
     none is there.
   * The limit is 1.7 times the largest figure (23.0 mV, chain, fast_cold, vtune 0),
     and it fails the design with 2.2 pF (44.9 mV at the same point) and without
     XCtune (78.2 mV, chain, tt, vtune 0).

Solver stops in the core
   With the first filter (2.0 pF) vco_band stopped at fast_hot and vtune 1.2 V with
   "timestep too small" in xcore.xq_n at 1.48 ns. At the top of each base swing the
   core runs deep in saturation. Its internal base-collector voltage reaches 0.81 V at
   fast_hot, 0.86 V at slow_cold and 0.90 V at fast_cold (vco_band, vtune 1.2 V,
   4.4 pF), and every stop came as a core or cascode transistor turned off from there.
   Which run stops is chaotic, so we made the kick's size a parameter in a copy of the
   project and swept it over 8 to 16 values, mostly at vtune 0.9 and 1.2 V where the
   swing is largest (0.6 V too in the first sweeps, all five points with trtol):

   ================================================  ===========================
   Tune node and bench                               fast_hot runs that stopped
   ================================================  ===========================
   first-cut bench, 5 pF at the pin, no filter       0 of 24
   2.2 pF                                            9 of 80
   2.2 pF, time step held to 0.4 ps                  3 of 48
   4.4 pF                                            1 of 56
   4.4 pF, trtol = 10                                2 of 60
   6.6 pF                                            1 of 24
   ================================================  ===========================

   No run stopped at slow_mos_hot (48), fast_low_hot (24) or fast_cold (32) with
   2.2 pF, nor at slow_cold (60) with 4.4 pF and trtol = 10. With the kick the benches
   carry, self-heating switched off (selft = 0) and itl4 = 100 still stopped at
   fast_hot. Two core changes did not help either. Doubling the cascode's units (Nx = 8
   and 2) lowered the external Vbc by 0.04 to 0.1 V but the internal one by at most
   0.03 V, and cost 0.3 dB of drive at slow_hot. Two Nx = 10 devices a side moved the
   band down by 11% and raised the swing, and slow_hot did not oscillate at vtune 0.

   With 4.4 pF and the benches' own kick, vco_band then stopped at slow_cold and
   fast_hot (vtune 0.9 V), while the chain ran clean. In the next whole sign-off run,
   after the divider's pull-downs were widened (``make results`` on commit 3fa30b3),
   the stops moved: vco_band stopped at fast_hot (2.41 ns, xcore.xq_p) and the chain
   at fast_hot, vtune 1.2 V (5.27 ns, the TX cascode), and slow_cold ran. Which run
   stops follows any change anywhere in the circuit, so it can't be listed run by run.

   The stops come from the integration method rather than the circuit. On a copy of
   the project with the kick's size as a parameter, vco_band at fast_hot with ten kick
   sizes (5 to 14 uA) stopped 3 times with Gear, 3 times with Gear of order 2, once
   with Gear and rshunt = 1e12, and never with trapezoidal integration. A whole
   ``signoff run`` of both configurations with trapezoidal integration on the same
   copy then ran every bench at every corner with no stop: 10 chain runs, 5 vco_band
   runs, 20 vco_balance runs, 2 start-up runs and every div_sens run, the 60 mismatch
   runs included. Its figures agree with Gear's where both ran (vco_band at fast_hot:
   f_min 23.247 against 23.237 GHz, drive 7.065 against 7.059 dBm; start-up 1.870 and
   2.116 ns against 1.87 and 2.12 ns). Both configurations now run with
   ``method=trap reltol=1e-4``. The crossings above and below were run with Gear
   before this change.

   The core still runs deep in quasi-saturation at the top of each swing at the fast
   and cold corners. That costs nothing in the rows, but it matters for phase noise
   and is left for the phase-noise estimate to weigh.

Crossings
   Each crossing ran vco_band, the chain at vtune 0 and 1.2 V, and vco_startup once,
   with 4.4 pF and the extracted div4. Band, drive, Vce and
   varactor figures are vco_band's, the ratio and vtune_v the chain's at 0 and 1.2 V.
   Every figure meets its row.

   ==============  ==============  =======  ========  ========  ========  =============  =====
   Crossing        Band (GHz)      Drive    Vce max   Varactor  t90 (ns)  Chain ratio    Met
                                   (dBm)    (V)       max (V)
   ==============  ==============  =======  ========  ========  ========  =============  =====
   slow_high_cold  21.78 to 27.25  4.18     1.46      1.217     1.67      4.0000/4.0000  yes
   slow_high_hot   21.63 to 26.85  3.95     1.45      1.217     1.83      4.0002/4.0002  yes
   fast_low_hot    23.25 to 28.93  5.97     1.34      1.217     1.34      4.0002/4.0000  yes
   slow_mos_cold   23.68 to 29.24  5.98     1.46      1.217     1.29      4.0001/4.0003  yes
   slow_mos_hot    23.56 to 29.09  5.93     1.30      1.217     1.30      4.0001/3.9998  yes
   fast_mos_cold   21.49 to 27.10  4.35     1.50      1.218     1.71      4.0001/3.9998  yes
   fast_mos_hot    21.34 to 26.70  3.96     1.48      1.218     1.89      3.9998/3.9999  yes
   ==============  ==============  =======  ========  ========  ========  =============  =====

   Vce and varactor are the larger of vco_band's and the chain's. The thinnest margins are
   the band's low edge at slow_mos_cold (0.12 GHz under 23.8 GHz), the band's high edge
   at fast_mos_hot (0.50 GHz over 26.2 GHz) and Vce at fast_mos_cold (0.10 V under
   1.6 V). The tune ripple at the crossings is at most 19.3 mV (chain, slow_mos_cold,
   vtune 0). With 2.2 pF the same runs met every row too, except
   vco_band at slow_mos_hot, which stopped at vtune 0.9 V as described above.

Sensitivity search and curves
-----------------------------

The sensitivity search (fleqo/sensitivity.py) finds the lowest input level from which
div4 divides by four and is locked to its input. It runs the div_sens circuit itself,
taken from benches/div_sens.sp less its title, its control block and its cell include,
with signoff's header and netlist, one ngspice run a level. It tries the top level
(0 dBm) first, and a divider that fails there is recorded as a failure with no
threshold. Six bisection steps from -64 to 0 dBm then give a 1 dB grid, so a search
takes 7 runs. The stop time is 1 ns of settling plus 13 output periods, which is
6.2 ns at 10 GHz, 3.08 ns at 25 GHz and 2.04 ns at 50 GHz, and the step cap scales
with it (design review R13). The div_sens bench itself keeps its fixed 3 ns window
with 1 ns of settling, which holds 8 output cycles from 16 GHz up, enough for its rows
at 23.8 to 26.2 GHz. The curves use the search.

Ratio alone passed an unlocked divider
   The drawn divider runs free close to the band, and a divider pulled by its input
   without locking can read 3.99 to 4.01 (3.9903 at fast_hot, 26.2 GHz, -56 dBm, in the
   step-down of the drawn divider). So a level counts only when, over 12 output cycles,
   the ratio is within 4 ± 0.01, every output cycle is 4 ± 0.5 input cycles, and the
   output's phase against the input's quarter rate drifts by at most 2 degrees (the rise
   of a straight line fitted over the window) and jitters by at most 10 degrees peak to
   peak about it. An unlocked output drifts 90 · abs(4 - r) degrees a cycle, so the window
   catches any abs(4 - r) above 0.002 (3.9903 drifts 9.6 degrees).

Peak-to-peak phase rejected locked runs
   The first lock test held the peak-to-peak phase to 2 degrees. Six 60-cycle runs
   that are locked (slow_hot 20 GHz at -34, -36 and -48 dBm, tt 23.8 GHz at -47 dBm,
   slow_hot 35 GHz and tt 45 GHz at 0 dBm) showed that the kick's noise makes a weakly
   locked output jitter by 2 to 4.3 degrees with no drift. The test now fits the drift
   and bounds the jitter separately. Near the free-running frequency (tt 23.8 GHz,
   slow_hot 20 GHz) low levels take longer than the 1 ns of settling to lock (about 3 ns
   at slow_hot, 20 GHz, -48 dBm), so the thresholds there mean locked within about
   1 ns, and they are conservative. A pulled divider whose beat period is much longer
   than the window can't be told from a locked one.

The curves are make targets, kept out of CI. ``make sensitivity-curve`` runs the
search from 10 to 50 GHz (5 GHz steps, plus 23.8 and 26.2 GHz) at tt and at slow_hot,
the worst corner for sensitivity, on the extracted div4 (130 ngspice runs, 56 CPU
minutes). ``make tuning-curve`` runs the schematic VCO from 0 to 1.2 V in 0.05 V steps
at tt, slow_hot and fast_cold, the corners of the lowest top edge and the highest
bottom edge (7.6 CPU minutes). Both write a CSV and a PNG under doc/ whose headers
name the command, the date and the netlist.

.. list-table:: Lowest level that divides and locks (make sensitivity-curve, extracted div4)
   :header-rows: 1

   * - Corner
     - 23.8 GHz
     - 25.0 GHz
     - 26.2 GHz
     - Fails up to 0 dBm at
   * - tt
     - -48 dBm
     - -37 dBm
     - -32 dBm
     - 50 GHz
   * - slow_hot
     - -24 dBm
     - -21 dBm
     - -19 dBm
     - 40, 45 and 50 GHz

The curve is V-shaped, with its notch at the divider's free-running frequency (near
23.8 GHz at tt and 20 GHz at slow_hot, where it reaches -48 and -40 dBm). In the band the
divider keeps 13 dB of margin on the specified -6 dBm at slow_hot, and it divides up to
45 GHz at tt and 35 GHz at slow_hot. The tuning curve's 25 points find a least drive of
+2.55 dBm (slow_hot, 0.35 V), a little under the +2.60 dBm that vco_band's five points
give, still above +2 dBm.

Model
-----

The real-number model (model/fleqo_model.sv, run in Verilator) gives the VCO's
frequency, its TX amplitude and the tap's power against vtune, and a divide-by-four
that counts only while the tap's power is at or above the divider's threshold. Its
frequency is the tank equation

.. math::

   f = \frac{1}{2\pi\sqrt{L\,(C_0 + C_c C_v / (C_c + C_v))}}

per half of the differential tank, where Cc is the coupling cmim in series with each
varactor and Cv is the varactor's capacitance averaged over its RF swing. Every
parameter is written by the model bench into a parameter file, which the model reads
through ``+fleqo_params``. Nothing in the model is typed in.

The model bench (bench model in ``signoff/fleqo.toml``) does the following at each corner,
on the netlist that signoff gives it:

1. It runs the VCO with its loads from ``benches/vco_loads.sp`` at vtune 0, 0.15, 0.3,
   0.6 and 1.2 V (3.5 ns each, measured over the last 0.8 ns as in vco_band).
2. It simulates the varactor (the XvarP line of vco_core, with its tune node and gate
   driven) in .ac at 1 GHz on a grid of gate voltage (the gate bias ±0.5 V) and vtune
   (-0.1 to 1.3 V), and the coupling cmim alone.
3. It fits Cv to that grid. The step of an inversion-mode varactor is sharp where
   inversion sets in and soft where it saturates, so the fit is a tanh with its own
   width on each side of its centre, the centre moving 1.1 V per volt of vtune (the
   body effect), on a floor that drifts slightly with vtune.
4. It finds the divider's threshold at 25 GHz by the sensitivity search.
5. It fits L and C0 from the two runs at vtune 0 and 1.2 V alone, runs the model at
   all five points and prints the worst frequency error at 0.15, 0.3 and 0.6 V
   (freq_err_pct) and the worst TX amplitude error (amp_err_pct).

The swing average is the capacitance that the sine's fundamental sees,

.. math::

   C_v = \frac{1}{\pi}\int_0^{2\pi} C(V_g + A\sin x)\,\cos^2 x \,dx

which is the small-signal C(Vg) as A goes to zero. The gate swing A is the base swing
divided by Cc against Cv, and Cv depends on A, so the model solves that divider by
iteration. The base swing is a straight line between the two fit runs.

The agreement below comes from ``make results`` on commit 04cf98e (the model bench
at each corner, VCO schematic, div4 extracted for the threshold).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.15 V
     - 0.3 V
     - 0.6 V
     - freq_err_pct
     - amp_err_pct
     - Threshold at 25 GHz
   * - tt
     - +0.24%
     - -0.26%
     - +0.97%
     - 0.97
     - 3.9
     - -37 dBm
   * - slow_cold
     - -0.02%
     - +1.04%
     - -0.11%
     - 1.04
     - 5.2
     - -28 dBm
   * - slow_hot
     - +0.27%
     - +0.45%
     - +0.05%
     - 0.45
     - 4.3
     - -21 dBm
   * - fast_cold
     - +0.18%
     - -1.13%
     - +0.22%
     - 1.13
     - 2.6
     - -38 dBm
   * - fast_hot
     - +0.14%
     - -0.30%
     - -0.46%
     - 0.46
     - 3.4
     - -37 dBm

The fitted L is 157 to 166 pH and C0 124 to 150 fF a half, Cc 306 to 374 fF, and the
Cv fit's rms is 2.7 to 3.6 fF. One model bench run takes about 4.5 minutes, most of
it the seven ngspice runs of the threshold search on the extracted divider and the
Verilator build.

Small-signal C-V read 2% high at 0.6 V
   With Cv taken at zero swing, the model missed by 1.95% at 0.6 V at tt (a development
   run of the fit on the tt C-V grid and VCO runs, symmetric tanh). The gate swings 0.14
   to 0.28 V at tt, which reaches across the step at 0.3 and 0.6 V. The swing average
   is the fix (design review R3).

Symmetric tanh missed at fast_cold
   The first Cv was a symmetric tanh. It fitted the grid to 5.7 to 7.8 fF rms, and the
   model missed by 1.54% at 0.3 V at fast_cold (0.55 to 0.92% at the other corners).
   The fitted step was too soft at its foot and too sharp at its top. With a width on
   each side the rms fell to 2.7 to 3.6 fF and the worst miss to 1.13% (these
   development runs called the bench's code on signoff's header and netlist of each
   corner, with the threshold search left out).

What the model leaves out
   Even with the simulated C-V itself in place of the fit and each run's own gate
   swing, the sine average misses by up to 1.1% (fast_cold, 0.3 V). The gate carries a
   second harmonic of up to half its fundamental (0.15 V at vtune 1.2 V, tt), and taking
   the true gate waveform instead of a sine moves the error around (better at slow_cold,
   worse at fast_cold at 0.6 V) without closing it. The rest of the tank, the core's
   junction and diffusion capacitances, changes with the swing, which grows by a
   quarter from vtune 0 to 0.6 V. Two fit runs can't place that, so it stays in the
   error.

   The TX amplitude is a straight line between the fit runs and misses by up to 5%
   in the middle of the band, where the swing peaks.

   The divider's threshold S(f) is held flat at its 25 GHz value over the VCO's range.
   The sensitivity curve shows how it really moves with frequency.

Phase-noise estimate
--------------------

ngspice has no periodic noise analysis, so the phase noise is an estimate from .noise,
and every figure of the vco_noise bench is labelled as one. The bench finds the tune
voltage for 25 GHz from two transients, then runs a pair at that voltage ±0.05 V,
which gives f0, the local KVCO and the tank swing. The loaded Q and the noise factor
come from .ac and .noise of the tank at the DC operating point of the same tune
voltage, with the loss conductance taken as the one whose thermal noise equals that
of the lossy parts at the tank. The DC point stands in for the oscillating one because
the tail is resistor-fed and its mean current moves by only 10 to 30% once the core
oscillates (both are printed). A linear analysis sees the core pair fully on, so the
transistor share is pessimistic. The estimate is Leeson's expression at 1 MHz plus the
tune path's FM term, KVCO² · S_v / (2 fm²), where S_v is the noise of the varactors'
control voltage (tune minus the mean of the two gates) from one .noise at 1 MHz. No
flicker corner is included, because .noise near 25 GHz can't show how much 1/f noise
the core upconverts. The base-current 1/f corner is printed beside the figure instead
(0.4 to 1.4 MHz). A test checks that an rppd makes 4kTR of noise in .noise (within
0.1%), and one that the control voltage's sign and factor are right, before the figure
is trusted.

The tune path sets the phase noise
   The estimate is -83.2 to -85.0 dBc/Hz over the five corners, against the stretch
   target of -95 dBc/Hz, while the Leeson term alone is -96.4 to -104.6 dBc/Hz
   (``make results`` on commit 04cf98e, the same figures as the bench's first runs with
   ``signoff sim``). The control voltage sees 2.4 to 2.9 kohm of equivalent
   thermal noise at 1 MHz. 78% of it comes from the vvar divider (2 kohm Thevenin,
   whose pole at 16 MHz lies above the offset), 18% from the two 1 kohm gate
   resistors (each counts a quarter) and 3% from XRtune. The local KVCO at 25 GHz is
   10.7 to 15.2 GHz/V, steeper than vco_band's chord from 0.3 to 0.6 V, so XRtune alone
   gives -97.9 dBc/Hz at tt and not the -100.6 dBc/Hz worked at 10.6 GHz/V for the
   tune filter. Filtering vvar alone can't reach -95, because the gate resistors and
   XRtune then still give about -90.5 dBc/Hz at tt. Meeting it needs KVCO cut by about
   6 (a switched-capacitor band with 3 bits) or a quiet vvar (about 50 ohm equivalent
   at 1 MHz, for example 200 kohm into 50 pF) together with KVCO cut by 3. Both change
   the architecture, so in the first design the row stayed a printed stretch figure, unmet. The margin at
   slow_hot would stay thin either way, because the Leeson term there is -96.4 dBc/Hz by
   itself, set by the low tank swing.

VCO revision
------------

The revision keeps the core's topology and replaces the bias and tune network
around it (architecture, VCO revision). Its entries supersede the figures of the
VCO sections above, which describe the first design. vco_bias now holds three junction-referenced
sources. The varactor gate reference is a diode-connected npn13G2 (Nx = 4, about
4 mA) behind 330 ohm. The core base comes from a Vbe multiplier at the foot of a
string whose top is the CB base, so the two bases rise together. Each side's varactor
is split into four slices whose gates sit on four taps of a ladder hung from the gate
reference, and each slice is fed through a centre-tapped coil with a resistor across
each half. The figures below come from ``signoff sim`` runs of the bench named at the
five corners, on working copies of the project with the change described, unless a
commit is named. They were development runs and are not kept.

Tail current followed temperature
   A Vbe multiplier of rppd alone sets 1.43 Vbe, so the 0.45 V left across the tail
   resistors fell as Vbe does. The emitter sat at 0.44 V at slow_hot and 0.53 V at
   fast_cold, the drive fell to +2.2 dBm at slow_hot and the TX cascode reached 1.62 V
   at fast_cold. With the multiplier's top resistor all rsil the current rose with
   temperature instead (emitter 0.43 V at slow_cold, 0.51 V at slow_hot). A top
   resistor of 48% rsil and 52% rppd holds the emitter at 0.40 to 0.42 V over the
   corners, and what is left of the tail spread is the rppd corner of the tail
   resistors.

Gate resistors loaded the tank
   With four slices each fed through 1 kohm resistors, the resistors seen from the
   bases halved the tank's parallel resistance at the top of the band. The base swing
   fell to 0.17 to 0.28 V, the loaded Q to 8.8 and the Leeson term to -94.5 dBc/Hz at
   slow_hot, and the gate resistors alone gave 73% of the control path's noise (vco_noise
   with the first-design post script, slice 1 only). A centre-tapped coil between each
   slice's gates holds them at their level with only its series loss at 1 MHz.

Coil feeds let the swing run away
   With coil feeds alone the tank lost almost nothing at the top of the band, and the
   base swing grew from 0.28 V at vtune 0 to 0.64 V at vtune 1.2 V at fast_cold. The top
   slice's gate reached 1.51 V and the TX cascode 1.91 V, and one fast_cold run stopped.
   A 2 kohm rppd across each coil half puts the loss back at 25 GHz only. The coil
   shorts it at 1 MHz, so it makes no FM noise (vco_noise gives each of them under
   0.03% of the control path's noise).

KVCO over 9 GHz/V
   The band must be crossed inside the window that the gates' 1.32 V limit leaves,
   about vtune 0 to 0.7 V. With equal slices the local KVCO peaked at 11 to 12 GHz/V,
   because the tuning range was larger than the corners need: the top of the band at
   slow_hot sat 5% over 26.72 GHz. The varactors were scaled to 0.88 with 15 fF between
   the bases, which trims the range, and the slices were sized unevenly (20, 13, 8 and
   27 fingers from the top level down), so that the slope is flat where each corner
   crosses 25 GHz: the fast corners cross it near vtune 0.2 V, on the lower slices, and
   the slow corners near 0.4 V. The top slice was raised 22 mV above the ladder for
   the last few percent. KVCO at 25 GHz went from 9.8 to 8.6 GHz/V at the worst corner.

Pushing of 0.7 GHz/V at slow_cold
   The first gate reference was a Vbe multiplier of 1.06 whose transistor carried only
   0.36 mA, the rest of its feed going into its divider and the gate ladder. Its supply
   gain was about 0.09, which with a local KVCO of 8 GHz/V gave -0.70 GHz/V at vtune
   0.4 V at slow_cold. With 3 mA in the transistor the pushing fell to 0.23 GHz/V, but
   the multiplier's 240 ohm top resistor sits in series with the output and gave 57%
   of the control path's noise. A plain diode at 4 mA has a supply gain of 0.02 and
   the noise of a few ohms, and pushing is now under 0.2 GHz/V.

Varactor gate at 1.318 V at fast_cold
   Raising the gate reference's current also raised its voltage, and the top slice's
   gate reached 1.318 V at fast_cold, 2 mV from the limit. With a diode of Nx = 10 at
   0.877 V the band's bottom edge then missed its 2% margin at fast_cold. The diode is
   now Nx = 4 and the other three slices hang 22 mV lower, below a 26 ohm ladder
   resistor, which leaves the top gate at 1.288 V at fast_cold in vco_band and 1.299 V
   in the chain (the sign-off run of .ci/run on commit f982bea).

Slow start at slow_hot
   With 1.4 pF on vbias_core, charged through the 813 ohm string, the core base reached
   its level about 2 ns after the ramp and t90 was 3.13 ns at slow_hot. 0.3 pF gave
   2.54 ns, but the top gate then rose (next entries), so it is 0.66 pF again, and
   the capacitor that lifts the core base in the ramp shortens the start as well.

TX cascode over 1.6 V into a mismatched load
   With the TX load's centre tap at vcc the cascode reached 1.71 V at fast_cold into
   100 + j40 ohm at vtune 1.2 V (design review, R34). A 5.6 ohm feed to the centre tap
   takes the collectors 0.1 V down (1.52 V), and a 3.5 ohm feed left 1.59 V. With 10.9
   ohm the cascode saturated at the troughs of its swing at the fast corners, and
   vco_band stopped at fast_cold and fast_hot with a time step too small. With 5.6 ohm
   the mismatch run at +j40 ohm, vtune 1.2 V and fast_cold still stopped the same way
   with a 0.5 ps step, and the bench now holds the step to 0.4 ps.

CB base follows the supply
   The CB base has a supply gain of 0.95, against the 0.04 asked of the bias sources.
   Its collectors sit at vcc through the load coils, so a CB base that held still would
   put the whole supply range across the cascode: to stay under 1.6 V at fast_cold, with
   0.45 V of swing a side and 0.9 V of Vbe, the base must be at least 2.36 V, above the
   2.375 V supply at slow_cold once a feed resistor drops anything. With the base
   following vcc the supply range falls on the resistor string, and pushing through the
   collector node is measured with the rest (vco_pushing).

Core saturation limit
   The npn13G2 model file gives its valid range as Vbe 0.65 to 0.96 V and Vce 0.4 to
   2.0 V (the header of sg13g2_hbt_mod.lib in the kit). A device inside both has Vbc at
   most 0.96 - 0.4 = 0.56 V, which is the limit of core_vbc, and core_vce holds Vce
   to 0.4 V. The first design reached 0.63 V and 0.33 V. The lower core base (1.28 V
   against 1.43 V) and the higher collector give at most 0.43 V and at least 0.58 V.

Late bias
   With all three bias nets held back (vco_late_bias), the core and the cascodes were
   off together, the bleed resistors pulled the CB emitters to 0 V and the TX cascode
   saw the whole supply (2.60 V at fast_hot on the first bias). A resistor from vcc to
   each collector node makes the bleed a divider that parks the node near half of vcc
   while nothing conducts, so the worst device now sees 1.53 V.

Tune pin at 1.32 V
   At a tune pin of 1.32 V the varactors' source and drain sit 1.3209 to 1.3221 V above
   the substrate, because the tune node carries 2 to 7 mV of ripple at twice the VCO
   frequency. Any ripple takes a 1.32 V pin over the lv MOS limit, and a larger XCtune
   only shrinks the excess. The tune pin's absolute maximum is therefore 1.31 V, where
   the largest is 1.312 V, and vco_tune_max runs there.

Core overstress in the chain's supply ramp
   The first whole sign-off run of the revision (``make results`` on commit 9979dd5,
   stopped after its spec check) failed vce_chain: the core reached 1.72 V at 0.29 ns
   at fast_hot. The CB base, 41 ohm from vcc behind 1.35 pF, followed the 100 ps ramp,
   while the core base charged through the 813 ohm string, so for a few hundred
   picoseconds the CB held the collectors high over a core that was still off
   (design review, R1 and R30). Slowing the CB base works against start-up: with 20 pF
   on it the chain gave 1.54 V, but the next sign-off run (commit a1e7fe9) found no
   t90 at the slow corners, because the oscillator had not settled within
   vco_startup's 4 ns, and with 8 pF t90 was 3.20 ns at slow_hot. 4 pF with 0.3 pF on
   the core base passed both, but the smaller core-base capacitor let the top gate
   reach 1.321 V in vco_band and 1.332 V in the chain at fast_cold (the sign-off run of
   .ci/run on commit 94c6cd5). Lifting the core base with the ramp instead, through a
   capacitor from vcc, gave 1.60 V with 0.3 pF, 1.56 V with 0.35 pF and 1.70 to 1.77 V
   with 0.5 pF, where the core came on before the cascodes and they took the supply
   (chain at fast_hot and fast_cold, development runs). The core base keeps its
   0.66 pF to gnd and gets 0.35 pF to vcc.

Divider output pair with the bond wire
   With 1 nH and 50 fF between the driver and the board's 50 ohm (design review,
   R26), the odd harmonics of the output no longer see the board, and the output
   pair's least Vce fell from 0.689 V to 0.598 V at fast_hot, 26.2 GHz, which failed
   driver_vce in the same run. The shared back-termination resistor went from 28 to
   27 ohm, which lifts the collectors by 13 mV (0.613 V). It also lifts the off
   transistor's Vce during the supply ramp, so vce_divider_strong is now 1.595 V at
   slow_cold, 5 mV under its limit. The drawn divider was rebuilt with the shorter
   resistor, and DRC, LVS and extraction passed.

The phase-noise estimate meets the stretch row
   The revised core gives -95.4 to -98.0 dBc/Hz at 1 MHz from 25 GHz over the corners
   (vco_noise, the sign-off run of .ci/run on commit f982bea). Three earlier runs missed it at slow_hot: -94.3 dBc/Hz with the first
   gate reference and four coil feeds (Leeson -96.9, control path -98.2 dBc/Hz, 42% of
   it from the reference transistor's noise at 0.36 mA), -93.9 dBc/Hz with the stronger
   multiplier (control path -97.2 dBc/Hz, 57% from its top resistor), and -95.7 dBc/Hz
   with the diode reference at 0.92 V, whose top gate then stood too high. The Leeson
   term at slow_hot, -96.8 dBc/Hz, is still 1.7 dB short of the plan's -98.5, because
   the tank swing there is 0.42 V against 0.57 V at tt.

Headroom for the tripler
------------------------

The tripler that comes next takes its 45 mW out of the specification's 200 mW, so the
VCO, its bias and buffer and the divider had to come down to 150 mW at tt (row
power_vcc). The same work held the output driver under mismatch, brought the benches
under 1 GB of raw files, and re-aimed the coil fault. Figures come from ``signoff
sim`` runs of the bench named on working copies of the project (development runs, not
kept), unless a commit is named.

Power for the tripler
   The VCO side took 35.1 mA at tt (vtune 0), 7.8 mA of it in the collector bleed and hold
   and 4.9 mA in the gate reference. The hold resistors fed 2.2 mA a side from vcc
   straight into the bleed, so only 1.7 mA of the 3.9 mA bleed was floor current for the
   CB pair. The hold is now a follower clamp from vcc whose base sits at 0.8 vcc and
   which is off once the CB pair conducts, the bleed is 2 kohm (0.75 mA a side), and
   the gate reference is a diode of Nx = 3 at its old density (3 mA). With the 2.0 mA
   string of the quieter core-base divider, the VCO side takes 28.4 mA at vtune 0 and
   29.5 mA at 1.2 V, 6.7 mA less.

Hold and bleed scaled up together
   Both resistors four times larger (1.55 and 1.81 kohm) kept the parking divider's
   ratio but slowed it, and in vco_late_bias at fast_hot the tap cascode reached
   1.859 V at 0.10 ns, because col trailed the 100 ps ramp. The same bench with the
   hold as a diode and 810 ohm gave 1.857 V, since col then waits a Vbe behind vcc.
   vco_band at fast_hot also put the core at 1.587 V with the smaller floor.

Capacitors from vcc to col
   100 fF from vcc to each col (with the diode hold) brought the late-bias case to
   1.53 V, but the TX swing at slow_hot, vtune 1.2 V fell by 0.85 dB (a scratch
   transient of the vco_band circuit). vco_band at the five corners on that buffer,
   with a gate reference of Nx = 8 at 3 mA, missed drive_margin (2.98 dBm at slow_hot),
   band_high_margin (26.65 GHz at slow_hot) and kvco (9.11 GHz/V at fast_hot).

Gate reference at a lower density
   Nx = 8 at 3 mA would have cut the gate reference's noise by 38% and its current by
   1 mA, but vbias_var fell by 42 mV at tt. With the gates lower, the varactors at
   vtune 1.2 V sit less deep in depletion, so the top of the band falls, and the
   slices' steps move against each other, which took KVCO at 25 GHz to 9.11 GHz/V at
   fast_hot (the same vco_band run). The reference keeps its density, with Nx = 3.

Collector floor and the tank
   Without the hold's 452 ohm, col lost part of its load at 25 GHz, and a bleed of
   4 kohm under the clamp took the top of the band at slow_hot from 26.81 to
   26.63 GHz and the tank swing at 25 GHz by 0.44 dB (scratch transients of the
   vco_band circuit at slow_hot). A 231 ohm and 1 pF shunt from each col to gnd puts
   the 208 ohm load back without DC current, and the bleed stays at 2 kohm, where the
   top edge is 26.75 GHz and the tank 0.11 dB under the first cut.

Core-base noise in the phase-noise estimate
   vco_noise now adds the FM terms of vbias_core and vbias_cb. On the first cut they
   took slow_hot from -95.37 to -95.11 dBc/Hz (vbias_core -107.5 dBc/Hz, -0.91 GHz/V
   on 6.5 nV/rtHz). The multiplier's divider now runs at 1.1 mA in wider resistors,
   and its transistor is Nx = 4, which brings vbias_core to 3.8 nV/rtHz at slow_hot.
   The first try (Nx = 2, 1.8 mA string, 33 ohm XRtune) gave -95.13 dBc/Hz at slow_hot,
   short of the -95.3 aimed at: the Leeson term lost 0.3 dB with the tank swing
   (tail current 1.3% lower at slow_hot and the lighter floor), and the gate
   reference's share of the control path's noise rose from 38% to 49% with Nx = 3.
   The tune resistor now has 16.5 ohm against 17.5 pF (the same damping with the bond
   wire), and the multiplier's rsil share of 60% holds the core base at slow_hot.

CB base lowered for the lighter floor
   With the CB base 30 mV lower (2.41 V at tt) to take back the core's Vce at fast_hot,
   vco_tx_mismatch at fast_cold put the TX cascode at 1.596 V into 100 + j40 ohm at
   vtune 0.6 V, against 1.522 V on the first cut, while the core reached 1.526 V in
   vco_band at fast_hot. The CB base is back at 2.44 V, which gives 1.540 V there.

Collector damping capacitor in the supply ramp
   With the damping RC's 1 pF returned to gnd, the chain at tt put the tap cascode at
   1.576 V at 0.103 ns (chain, both tune settings), since the capacitor held col down
   while the tap collector rose with vcc. Returned to vcc instead, it lifted col to
   2.15 V over the core while the core was still off (a scratch transient of the
   vco_late_bias circuit at fast_hot, first 1.5 ns). Half of it to each (0.5 pF and
   0.5 pF) gives 1.41 V on the tap cascode and 1.33 V on the core in the same
   transient, with the same load at 25 GHz.

Saved vectors
   The decks saved every node and device current. A whole run wrote 9.0 GB into build/,
   8.8 GB of it raw files, and one development disk filled. ngspice 45 ignores a
   wildcard in ``save x1.*`` and silently drops a name that is not in the circuit, and
   a save list that a deck writes with ``shell`` and loads with ``source`` registers
   nothing. So each post script now names the vectors that it reads and the devices
   whose terminals its stress figures need, and ``make saves`` (fleqo/saves.py) writes
   each deck's ``.save`` lines from that list and the circuits, with the divider's inner
   nets also in their extracted form. A post script fails on any vector that was not
   saved, and a test fails when a deck's list is stale. Two traps cost full raw files on
   the way. ``delete all`` drops the ``.save`` cards, so the looped decks put it before
   ``reset``, which loads them again. A ``save`` given in ``.control`` before ``reset``
   is dropped, so the threshold search's raw files held every vector (21.8 MB a run)
   until it took a ``.save`` card. A div_sens run went from 21.3 to 1.8 MB, a vco_band
   run from 350 to 36 MB and the model bench from 375 to about 14 MB a corner. The tail
   resistors' current can't be saved (the rppd's inner node is not a vector), so
   vco_band no longer prints i_tail_ma; vco_noise still does.

Run time
   KLU solves the extracted divider about a quarter faster with the same figures to six
   digits, so div_sens, the chain and the threshold searches use it. On the VCO decks it
   was slower (13.9 against 12.5 s a tune point), and they keep the default solver. The
   25 GHz threshold search now starts from a bracket of -46 to -14 dBm, which holds every
   corner's threshold, and reaches 1 dB in six runs instead of seven. The Verilator build
   runs beside the searches.

Coil fault no longer caught
   With one base coil half at the model's default 200 pH, the top of the band stayed at
   26.92 GHz at tt and over 26.72 GHz at the fast corners, and at the slow corners the
   VCO did not start at vtune 0, so vco_band printed no band there. A row that is not
   measured is no clean catch. A slipped decimal point in the length of one varactor
   slice's n side (l=5u where the p side has 0.5u) leaves the VCO running at every
   corner and takes the top of the band to 26.62 GHz at slow_cold and 26.16 GHz at
   slow_hot (vco_band), under
   band_high_margin. It is the planted fault varactor_length, and it reruns vco_band
   at five corners rather than the model bench.

Divider on less current
   The divider took 33.1 mA at tt, 16.7 mA of it in the output driver. The driver's
   tail can't simply come down, because its reference follows vcc and the rppd corner
   (9.8 mA at slow_hot against 14.6 mA at fast_cold) and the output swing at slow_hot
   follows the tail at about 29 mV/mA. With the tail at 11.5 mA, the driver's followers
   at 0.75 mA and the second div2 at 1.0 mA a latch (schematic), the divider took
   29.5 mA, but the swing at slow_hot fell to 254 mV and the on transistor's Vce at
   fast_hot to 0.593 V, because weaker followers lift the pair's emitters. With the
   followers back at 1.5 mA the swing was still 253 mV, and an NMOS shunt that cancels
   vcc in the reference spread the tail no less (8.9 to 12.5 mA). The savings now come
   from where the swing doesn't: the input followers at 1.5 mA (the sensitivity margin
   is large, and the extracted divider still divides at -16 dBm at slow_hot at 23.8, 25
   and 26.2 GHz), the second-stage followers at 0.7 mA and the second div2 at 1.0 mA a
   latch. That takes the extracted divider to 29.7 mA at tt (div_sens, 25 GHz).

Output pair under mismatch
   The second div2 at 1.0 mA alone, drawn, took vce_divider_strong to 1.604 V at
   fast_cold (26.2 GHz, 0 dBm) in the supply ramp. At each output edge the collector
   first sees only its 50 ohm back-termination, because the bond wire still carries
   the board's current, so it steps about twice as far and rings against the pad. A
   snubber across the pair (50 ohm a side into 50 fF) damps that step: the same corner
   came to 1.530 V, at 4.5 mV of swing at slow_hot. A 100 ohm and 0.1 pF snubber cost
   21 mV of swing once extracted, against 1.5 mV on the schematic, and 0.4 pF a side
   to top cost 36 mV. Even so, the 20 mismatch runs still ended within a millivolt of
   both limits (1.5994 V at slow_cold, 0.5995 V at fast_hot), both in sample 14. Its
   driver was normal. The bench was not: each board load returned to its pin's level
   from an operating point at which the mismatched latches rested in one state, so the
   levels stood 266 mV apart (211 mV at slow_cold) and each 50 ohm carried about 1 mA
   of DC that a settled DC block can't carry. Both loads now return to the pins'
   common level, which a square output averages to, and the nominal runs do not move.
   In the sign-off run of .ci/run on commit 7e9c4a0 the worst of the 20 runs are
   1.573 V at slow_cold and 0.662 V (Vce) and 0.201 V (Vbc) at fast_hot. A cmim of
   1 pF on the driver's tail made both ends worse (0.484 V and 1.577 V on the
   schematic), and a larger snubber helped only the fast_hot end.

Slow power-up
-------------

A board's supply can take microseconds or milliseconds to rise, so the chain may rest
at any supply level on the way up. The supply_sweep bench sweeps vcc at DC from 0 to
its absolute maximum of 2.625 V on the whole chain with the extracted div4, and rows
vce_supply_sweep, varactor_supply_sweep and vmos_supply_sweep hold every npn13G2,
varactor and lv MOS to its limit at every corner. Figures come from ``signoff sim`` of
the bench named, on the commit named or on working copies of the project (development
runs, not kept).

Output pair starved below 2.1 V
   On commit c4c8b6d the sweep put the output pair at 1.669 V at slow_cold (vcc 1.70 V,
   over 1.6 V from 1.625 to 1.80 V) and 1.648 V at fast_cold (vcc 1.675 V). The
   driver's mirror is on from about 1.6 V, but the followers hold the pair's bases a
   Vbe under the latch outputs, 0.82 V at slow_cold and vcc 1.70 V. The tail sits in
   triode with the emitters at 8 mV, and the pair takes only 0.44 mA, so the shared
   resistor and the back-terminations drop 12 and 11 mV and both collectors stand
   within 25 mV of vcc. Every other bench ramps vcc in 100 ps, faster than the
   collectors and bias nodes can follow, and none of them passed through this state.

   The triode tail is not the whole story. With its bases a follower's Vbe under vcc,
   the off transistor's Vce is about the follower's Vbe plus the on transistor's Vbe,
   less 27 ohm times the tail current, and below the full tail the last term shrinks
   faster than the Vbe does. The mirror's reference follows vcc, so the tail keeps
   growing all the way up to the supply range. With the divider toggling at a fixed low
   supply (div_sens at 25 GHz and -6 dBm with vdd set from 1.7 to 2.4 V, development
   runs on the schematic) the settled output pair reached 1.671 V at 1.7 V, 1.611 V at
   2.0 V and 1.517 V at 2.4 V.

A dump on the shared node
   A third transistor on the tail, with its collector on the back-terminations' shared
   node and its base on a Vbe multiplier, took the tail while the pair's bases were low
   and pulled the shared node down. Its own Vce, however, is the shared node over the
   tail with no back-termination between. In the sweep the latches rest balanced, so
   the tail sits half a latch swing lower than in operation, and the dump reached
   1.641 V at slow_cold and vcc 2.225 V (development run on the schematic, multiplier
   at 1.19 V).

Dumps on the outputs
   The dump is now two transistors, one on each output, so their current passes the
   back-terminations as well as the shared resistor, and their Vce is never above the
   pair's own. Their bases share a Vbe multiplier at 1.23 V at slow_cold and 1.09 V at
   slow_hot. They take the tail whenever the reference stands above both of the pair's
   bases, up to about 2.1 V at slow_cold, and by then the mirror is close to its full
   current. At 2.375 V the reference is 0.11 V under the bases' crossing at slow_cold,
   and further under at every other corner, so the dumps carry nothing once the supply
   is in its range. The multiplier takes 0.18 mA at tt.

   The sweep's worst is now 1.400 V at slow_cold and vcc 2.15 V, and every divider and
   chain row holds as before (the sign-off run of .ci/run on commit ea4dbb6, with the
   redrawn divider DRC and LVS clean). With the divider toggling at a fixed supply the settled
   output pair stayed at or under 1.531 V at slow_cold (vcc 1.8 to 2.375 V, worst at
   2.3 V) and 1.494 V at fast_cold (1.7 to 2.4 V), development runs on the schematic. A
   100 ns linear supply ramp gave 1.503 V at slow_cold and 1.467 V at fast_cold on div4
   alone from -6 dBm at 25 GHz, and 1.508 V and 1.462 V on the whole chain at vtune 0
   with the VCO running, each output through pad, bond wire and a 20 pF DC block into
   50 ohm (development runs of the extracted divider). At slow_cold the worst of each
   ramp falls at its top, where the supply is in range. The same ramps on commit
   c4c8b6d gave 1.632 V at slow_cold and 1.614 V at fast_cold, on div4 alone and on the
   chain alike, on the output pair as vcc passed 1.70 to 1.73 V.

Start-up over many power-ups
----------------------------

Every power-up starts the VCO from its own noise, so a single realisation of the kick
says little about the slow ones. vco_startup_seeds runs the vco_startup deck with the
trrandom kick replaced by a PWL of the same size, 8 uA rms a 2 ps step from a seeded
generator, and rows startup_seeds_hot and startup_seeds_cold hold the worst of 40
seeds at slow_hot and of 20 at slow_cold to 3 ns. Figures come from ``signoff sim`` of the bench named on the commit named, or on
working copies of the project (development runs, not kept), and tau is the e-fold time
of the envelope between 2% and 30% of its final amplitude.

The slow tail
   On commit 1a362c5 the 40 seeds gave 2.48 to 3.01 ns at slow_hot (3.014 ns at kick
   seed 24) and 2.20 to 2.89 ns at slow_cold. In development runs of seeds 21 to 100
   at slow_hot, 6 of 80 took over 3 ns, up to 3.44 ns. The envelope grows by one e-fold
   in 0.28 ns at slow_hot and vtune 0 in every seed. What differs is when it leaves the
   millivolt of noise in the tank: the growing mode starts from the noise's projection
   on it, which is now and then far below the median, and in seed 95 (3.44 ns) the
   envelope stayed under 1.3 mV until 1.6 ns. Such a tail falls off by about e^-2 for each further tau, so
   it is shortened by an earlier start and by a shorter tau. The core base reaches 95%
   of its level only 1.0 ns after the ramp at slow_hot (1.26 V), through the 576 ohm of
   the string.

More loop gain
   Every change that shortened tau raised the tank's swing as well, because the core is
   current-limited and the same tank sets both, and the fast corners have no room for
   it at vtune 1.2 V. With XCemit at 0.34 pF and the base coils at 171 pH (tau 0.24 ns
   at slow_hot) the core's Vce reached 1.645 V at fast_hot and a varactor 1.413 V at
   fast_cold in vco_band. A 1 nH coil in series with each tail resistor (tau 0.20 ns)
   gave 1.670 V and 1.342 V. A larger XCbe shrank the tuning range, and the gate-feed
   resistors at 4 kohm (tau 0.25 ns) raised the swing by 4% at slow_hot as well. Lowering the tail current to
   take the swing back cost the drive and the tap at slow_hot (2.67 dBm and -5.3 dBm
   with XCemit at 0.34 pF).

Larger XCspeed
   XCspeed at 0.6 pF with XCcore at 0.43 pF started the oscillation 0.3 ns earlier at
   slow_hot, but the core base then rose with the ramp itself, and the tap cascode
   reached 1.628 V at fast_cold and vtune 1.2 V in the chain at 0.105 ns.

Core base lifted after the ramp
   A second capacitor from vcc, 0.87 pF behind 430 ohm, now brings the core base up
   within about 0.4 ns of the ramp while its resistor holds the charge back during the
   ramp. It changes nothing once the VCO runs, so band, drive, KVCO and the phase-noise
   estimate stayed as they were (-95.357 dBc/Hz at slow_hot against -95.356). In the
   sign-off run of .ci/run on commit e332c53 the 40 seeds at slow_hot give 2.05 to 2.76
   ns (median 2.32 ns) and the 20 at slow_cold 1.87 to 2.31 ns, and 100 seeds at
   slow_hot in development runs gave at most 2.77 ns. vco_startup's own realisation
   went from 2.60 to 2.15 ns. The chain's largest Vce fell from 1.587 to 1.558 V,
   because the core's own peak 0.19 ns after the start of the ramp at fast_hot, under
   collectors already up while its emitters were still low, fell to 1.34 V (a
   development run). The top varactor reaches 1.291 V at fast_cold against 1.290 V. The
   balance row's worst of its 20 mismatch runs moved from 0.369 to 0.179 degrees,
   because the two new devices take mismatch draws of their own and so change every
   later device's draw (the same runs without them gave 0.369 degrees again). 1.36 pF
   behind 550 ohm started sooner still, but took the top varactor to 1.300 V.

Planted faults
--------------

Each planted fault is a patch that signoff applies to a copy of the project, and each
must turn a met row or check into a failed one.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - tx_split_decimal
     - XRsplit_tx_n in vco_buffer drawn with l=5.8u where the p side has 0.58u
     - balance (20 mismatch runs at tt, vtune 0.3 V)
   * - varactor_length
     - XvarN3 in vco_core drawn with l=5u where XvarP3 has 0.5u
     - band_high_margin (vco_band at every corner)
   * - open_clock_via
     - one cut left out on the second stage's clock path in layout/div4.py
     - LVS of div4

On the revised buffer (7:2 split, 5.1 ohm TX split resistors) the split resistor's
slip puts the TX outputs 4.60 to 5.58 degrees from antiphase over the balance row's 20
runs, and the row fails in every one of them (the fault's own run in the sign-off run
of .ci/run on commit f982bea). On the first design it gave 5.72 degrees at tt with
nominal devices, and smaller slips barely moved the balance, so they would make poor
faults: on the first design's vco_balance at tt, one tap split resistor at w=1u gave
1.93 degrees, a coupling capacitor at 12u 0.13 degrees, one base coil half at 117 pH
0.36 degrees, and one tail resistor at l=28u 3.19 degrees.

The split resistor's slip is caught at the balance row's new tune point, 0.3 V, where
it puts the TX outputs 3.70 to 4.42 degrees from antiphase over the 20 runs (the fault's own
run in the sign-off run of .ci/run on commit 7e9c4a0).

The varactor slip replaces a base coil half left at the coil model's default
inductance, which the revised VCO no longer showed cleanly (Headroom for the tripler,
Coil fault no longer caught). With it the top of the band falls to 26.62 GHz at slow_cold and
26.16 GHz at slow_hot (the fault's own run of vco_band in the same run), under band_high_margin, while the VCO still starts at
every corner. The same slip moves the model. A development run of the model bench at
slow_hot on a patched copy of commit 7e9c4a0 fitted a band of 21.28 to 26.16 GHz
(tank inductance 168.4 pH), against 21.72 to 26.77 GHz (164.1 pH) in the sign-off run,
so model_band_high fails there too, while the model still follows the transistors
within 0.55%. The fault is aimed at vco_band, because the model bench takes about six
minutes a corner.
