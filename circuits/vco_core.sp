* Differential Colpitts core

.include coil.sp

.subckt vco_core vtune col_p col_n vbias_var vbias_core vcc gnd

* oscillator pair
Xq_p col_p base_p emit_p gnd npn13G2 Nx=10  $ the model's largest Nx, as smaller pairs reach quasi-saturation on each current pulse
Xq_n col_n base_n emit_n gnd npn13G2 Nx=10  $ matches Xq_p

* center-tapped base coil
Xbase_p base_p vbias_core coil l=177p        $ half coil, centers the band between the slow and fast corners
Xbase_n base_n vbias_core coil l=177p        $ matches Xbase_p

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
XCcouple_p1 base_p gate_p1 cap_cmim w=15u l=15u   $ 0.34 pF, passes 0.5 to 0.8 of the base swing to the gate
XCcouple_n1 base_n gate_n1 cap_cmim w=15u l=15u   $ matches XCcouple_p1
XvarP1 tune gate_p1 tune gnd sg13_lv_nmos w=60u l=0.5u ng=60 as=11.6p ad=11.6p ps=84u pd=84u   $ 360 to 80 fF over vtune, the 1.5:1 tank ratio of a 22.5 to 28 GHz range
XvarN1 tune gate_n1 tune gnd sg13_lv_nmos w=60u l=0.5u ng=60 as=11.6p ad=11.6p ps=84u pd=84u   $ matches XvarP1
XRgate_p1 gate_p1 vbias_var gnd rppd w=0.5u l=1.65u b=0   $ 1 kohm, the gate's power-up step decays in 0.4 ns
XRgate_n1 gate_n1 vbias_var gnd rppd w=0.5u l=1.65u b=0   $ matches XRgate_p1

* wire estimates
Cwbase_p base_p gnd 3f   $ wire estimate
Cwbase_n base_n gnd 3f   $ wire estimate
Cwemit_p emit_p gnd 3f   $ wire estimate
Cwemit_n emit_n gnd 3f   $ wire estimate
Cwgate_p1 gate_p1 gnd 2f   $ wire estimate
Cwgate_n1 gate_n1 gnd 2f   $ wire estimate

.ends vco_core
