* Differential Colpitts core

.include coil.sp

.subckt vco_core vtune col_p col_n vcc gnd

* oscillator pair
Xq_p col_p base_p emit_p gnd npn13G2 Nx=10  $ the model's largest Nx, as smaller pairs reach quasi-saturation on each current pulse
Xq_n col_n base_n emit_n gnd npn13G2 Nx=10  $ matches Xq_p

* center-tapped base coil
Xbase_p base_p bias_base coil l=177p        $ half coil, centers the band between the slow and fast corners
Xbase_n base_n bias_base coil l=177p        $ matches Xbase_p

* feedback capacitors
XCbe_p base_p emit_p cap_cmim w=6u l=6u     $ 54 fF beside Cbe, raises the negative conductance at the low end of the band
XCbe_n base_n emit_n cap_cmim w=6u l=6u     $ matches XCbe_p
XCemit emit_p emit_n cap_cmim w=18u l=18u   $ 0.49 pF, 1 pF per side in differential mode and none in common mode

* tail resistors
XRtail_p emit_p gnd gnd rppd w=10u l=2.8u b=0   $ 80 ohm, 7.3 mA from the 0.58 V emitter level
XRtail_n emit_n gnd gnd rppd w=10u l=2.8u b=0   $ matches XRtail_p

* tune filter
* The varactors' common-mode charge moves their source and drain node as the
* swing builds. This RC holds the node and damps the 1 nH bond wire from the
* board (zeta 3.1). Keep the resistor small, because its thermal noise
* frequency-modulates the VCO.
XRtune vtune tune gnd rppd w=10u l=3.3u b=0    $ 93 ohm, 3% of the tune path's FM noise in vco_noise
XCtune tune gnd cap_cmim w=54u l=54u           $ 4.4 pF, corner 390 MHz, twice what damping needs, which halves the ripple and made solver stops rarer

* varactors
XCcouple_p base_p gate_p cap_cmim w=15u l=15u   $ 0.34 pF, passes 0.5 to 0.8 of the base swing to the gate
XCcouple_n base_n gate_n cap_cmim w=15u l=15u   $ matches XCcouple_p
XvarP tune gate_p tune gnd sg13_lv_nmos w=60u l=0.5u ng=60 as=11.6p ad=11.6p ps=84u pd=84u   $ 360 to 80 fF over vtune, the 1.5:1 tank ratio of a 22.5 to 28 GHz range
XvarN tune gate_n tune gnd sg13_lv_nmos w=60u l=0.5u ng=60 as=11.6p ad=11.6p ps=84u pd=84u   $ matches XvarP
XRgate_p gate_p vvar gnd rppd w=0.5u l=1.65u b=0   $ 1 kohm, the gate's power-up step decays in 0.4 ns
XRgate_n gate_n vvar gnd rppd w=0.5u l=1.65u b=0   $ matches XRgate_p

* varactor gate bias
* The gates take a step of about 0.4 V through XCcouple when the base bias
* comes up, so vvar is held by a capacitive divider with the same 0.26 ratio
* as the resistors. It tracks the supply ramp and soaks up that charge.
XRvar_top vcc vvar gnd rppd w=2u l=60u b=0      $ 7.8 kohm, 0.24 mA divider
XRvar_bot vvar gnd gnd rppd w=2u l=20.9u b=0    $ 2.75 kohm, Vvar = 0.26 vcc (0.65 V), the gate peaks at 1.28 V in a fast power-up
XCvar_top vcc vvar cap_cmim w=29u l=29u         $ 1.26 pF, 0.26 of the divider's capacitance
XCvar_bot vvar gnd cap_cmim w=49u l=49u         $ 3.6 pF

* base bias replica
XRfeed vcc bias_base gnd rppd w=5u l=27.2u b=0        $ 1.43 kohm, 0.74 mA into the replica
Xq_rep bias_base bias_base rep_emit gnd npn13G2 Nx=1  $ a tenth of a core transistor at its current density
XRrep rep_emit gnd gnd rppd w=5u l=15.1u b=0          $ 800 ohm, ten times XRtail_p
* The bases load this node with about 0.35 pF of common-mode capacitance
* through the varactors. XCspeed lifts it with the supply ramp, as XCbase
* lifts the CB base, so the core is on before its collector is high.
XCspeed vcc bias_base cap_cmim w=12u l=12u            $ 0.22 pF, keeps the core's Vce under 1.5 V through a fast ramp

* wire estimates
Cwbase_p base_p gnd 3f   $ wire estimate
Cwbase_n base_n gnd 3f   $ wire estimate
Cwemit_p emit_p gnd 3f   $ wire estimate
Cwemit_n emit_n gnd 3f   $ wire estimate
Cwgate_p gate_p gnd 2f   $ wire estimate
Cwgate_n gate_n gnd 2f   $ wire estimate

.ends vco_core
