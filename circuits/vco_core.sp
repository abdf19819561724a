* Differential Colpitts core

.include coil.sp

.subckt vco_core vtune col_p col_n vcc gnd

* oscillator pair
Xq_p col_p base_p emit_p gnd npn13G2 Nx=8   $ 1.1 mA a unit at 8.7 mA, low re and rb keep the base swing near 0.35 V
Xq_n col_n base_n emit_n gnd npn13G2 Nx=8   $ matches Xq_p

* center-tapped base coil
Xbase_p base_p bias_base coil l=193p        $ half coil, centers the band between the slow and fast corners
Xbase_n base_n bias_base coil l=193p        $ matches Xbase_p

* feedback capacitors
XCbe_p base_p emit_p cap_cmim w=6u l=6u     $ 54 fF beside Cbe, raises the negative conductance at the low end of the band
XCbe_n base_n emit_n cap_cmim w=6u l=6u     $ matches XCbe_p
XCemit emit_p emit_n cap_cmim w=20u l=20u   $ 0.6 pF, 1.2 pF per side in differential mode and none in common mode

* tail resistors
XRtail_p emit_p gnd gnd rppd w=10u l=2.4u b=0   $ 69 ohm, 8.7 mA from the 0.6 V emitter level
XRtail_n emit_n gnd gnd rppd w=10u l=2.4u b=0   $ matches XRtail_p

* varactors
XCcouple_p base_p gate_p cap_cmim w=14u l=14u   $ 0.29 pF, passes 0.5 to 0.8 of the base swing to the gate
XCcouple_n base_n gate_n cap_cmim w=14u l=14u   $ matches XCcouple_p
XvarP vtune gate_p vtune gnd sg13_lv_nmos w=50u l=0.5u ng=50 as=9.65p ad=9.65p ps=70.3u pd=70.3u   $ 300 to 70 fF over vtune, about the 1.4:1 tank ratio the band needs
XvarN vtune gate_n vtune gnd sg13_lv_nmos w=50u l=0.5u ng=50 as=9.65p ad=9.65p ps=70.3u pd=70.3u   $ matches XvarP
XRgate_p gate_p vvar gnd rppd w=0.5u l=1.65u b=0   $ 1 kohm, the gate's power-up step decays in 0.4 ns
XRgate_n gate_n vvar gnd rppd w=0.5u l=1.65u b=0   $ matches XRgate_p

* varactor gate bias
* The gates take a step of about 0.4 V through XCcouple when the base bias
* comes up, so vvar is held by a capacitive divider with the same 0.28 ratio
* as the resistors. It tracks the supply ramp and soaks up that charge.
XRvar_top vcc vvar gnd rppd w=2u l=60u b=0      $ 7.8 kohm, 0.23 mA divider
XRvar_bot vvar gnd gnd rppd w=2u l=23.2u b=0    $ 3.05 kohm, Vvar = 0.28 vcc (0.70 V at 2.5 V)
XCvar_top vcc vvar cap_cmim w=31u l=31u         $ 1.44 pF, 0.28 of the divider's capacitance
XCvar_bot vvar gnd cap_cmim w=49u l=49u         $ 3.6 pF

* base bias replica
XRfeed vcc bias_base gnd rppd w=5u l=17.9u b=0        $ 945 ohm, 1.1 mA into the replica
Xq_rep bias_base bias_base rep_emit gnd npn13G2 Nx=1  $ one eighth of a core transistor at its current density
XRrep rep_emit gnd gnd rppd w=5u l=10.4u b=0          $ 555 ohm, eight times XRtail_p
* The bases load this node with about 0.35 pF of common-mode capacitance
* through the varactors. XCspeed lifts it with the supply ramp, as XCbase
* lifts the CB base, so the core is on before its collector is high.
XCspeed vcc bias_base cap_cmim w=12u l=12u            $ 0.22 pF, sets the bias at about 0.45 vcc while the ramp is rising

* wire estimates
Cwbase_p base_p gnd 3f   $ wire estimate
Cwbase_n base_n gnd 3f   $ wire estimate
Cwemit_p emit_p gnd 3f   $ wire estimate
Cwemit_n emit_n gnd 3f   $ wire estimate
Cwgate_p gate_p gnd 2f   $ wire estimate
Cwgate_n gate_n gnd 2f   $ wire estimate

.ends vco_core
