* Differential Colpitts core

.include coil.sp

.subckt vco_core vtune col_p col_n vbias_var vbias_core vcc gnd

* oscillator pair
Xq_p col_p base_p emit_p gnd npn13G2 Nx=10  $ the model's largest Nx, as smaller pairs reach quasi-saturation on each current pulse
Xq_n col_n base_n emit_n gnd npn13G2 Nx=10  $ matches Xq_p

* center-tapped base coil
Xbase_p base_p vbias_core coil l=164p       $ half coil, places the band between the slow_hot top and the fast_cold bottom
Xbase_n base_n vbias_core coil l=164p       $ matches Xbase_p

* feedback capacitors
XCbe_p base_p emit_p cap_cmim w=6u l=6u     $ 54 fF beside Cbe, raises the negative conductance at the low end of the band
XCbe_n base_n emit_n cap_cmim w=6u l=6u     $ matches XCbe_p
XCemit emit_p emit_n cap_cmim w=18u l=18u   $ 0.49 pF, 1 pF per side in differential mode and none in common mode
XCfixed base_p base_n cap_cmim w=3u l=3u    $ 15 fF, 30 fF a side, trims the tuning range to what the corners need, which lowers KVCO

* tail resistors
XRtail_p emit_p gnd gnd rppd w=10u l=1.5u b=0   $ 46 ohm, 9.0 mA from the 0.42 V that vbias_core leaves
XRtail_n emit_n gnd gnd rppd w=10u l=1.5u b=0   $ matches XRtail_p

* tune filter
* The varactors' common-mode charge moves their source and drain node as the
* swing builds. This RC holds the node and damps the 1 nH bond wire from the
* board. Keep the resistor small, because its thermal noise
* frequency-modulates the VCO. The capacitor is sized to keep the damping.
XRtune vtune tune gnd rppd w=14u l=0.62u b=0   $ 16.5 ohm, damping ratio 1.1 with the bond wire
XCtune tune gnd cap_cmim w=108u l=108u         $ 17.5 pF, corner 550 MHz, far above a PLL's loop bandwidth

* varactors
* Four slices a side, their gates at four levels of one ladder, so that they
* invert one after another as vtune rises and the tuning curve is spread
* over 0 to 0.7 V. The top level sits as high as the 1.32 V gate limit allows
* with the swing of fast_cold. The slices are sized so that KVCO is flat
* where each corner crosses 25 GHz.
XCcouple_p1 base_p gate_p1 cap_cmim w=8.66u l=8.66u   $ 112 fF
XCcouple_n1 base_n gate_n1 cap_cmim w=8.66u l=8.66u   $ matches XCcouple_p1
XvarP1 tune gate_p1 tune gnd sg13_lv_nmos w=20u l=0.5u ng=20 as=3.9p ad=3.9p ps=28u pd=28u   $ transition near vtune 0.5 V
XvarN1 tune gate_n1 tune gnd sg13_lv_nmos w=20u l=0.5u ng=20 as=3.9p ad=3.9p ps=28u pd=28u   $ matches XvarP1
XCcouple_p2 base_p gate_p2 cap_cmim w=6.98u l=6.98u   $ 73 fF
XCcouple_n2 base_n gate_n2 cap_cmim w=6.98u l=6.98u   $ matches XCcouple_p2
XvarP2 tune gate_p2 tune gnd sg13_lv_nmos w=13u l=0.5u ng=13 as=2.54p ad=2.54p ps=18u pd=18u   $ near 0.33 V
XvarN2 tune gate_n2 tune gnd sg13_lv_nmos w=13u l=0.5u ng=13 as=2.54p ad=2.54p ps=18u pd=18u   $ matches XvarP2
XCcouple_p3 base_p gate_p3 cap_cmim w=5.48u l=5.48u   $ 45 fF
XCcouple_n3 base_n gate_n3 cap_cmim w=5.48u l=5.48u   $ matches XCcouple_p3
XvarP3 tune gate_p3 tune gnd sg13_lv_nmos w=8u l=0.5u ng=8 as=1.56p ad=1.56p ps=11u pd=11u   $ near 0.17 V, the smallest, where the fast corners cross 25 GHz
XvarN3 tune gate_n3 tune gnd sg13_lv_nmos w=8u l=0.5u ng=8 as=1.56p ad=1.56p ps=11u pd=11u   $ matches XvarP3
XCcouple_p4 base_p gate_p4 cap_cmim w=10.06u l=10.06u $ 152 fF
XCcouple_n4 base_n gate_n4 cap_cmim w=10.06u l=10.06u $ matches XCcouple_p4
XvarP4 tune gate_p4 tune gnd sg13_lv_nmos w=27u l=0.5u ng=27 as=5.27p ad=5.27p ps=38u pd=38u   $ near 0.06 V, the largest, sets the bottom of the band
XvarN4 tune gate_n4 tune gnd sg13_lv_nmos w=27u l=0.5u ng=27 as=5.27p ad=5.27p ps=38u pd=38u   $ matches XvarP4

* gate feeds
* A center-tapped coil between each slice's gates holds them at their level
* with nothing but its series loss at 1 MHz. The resistors across its halves
* add loss at 25 GHz only, which keeps the swing at the top of the band from
* overstressing the gates at the fast corners. At 1 MHz the coil shorts them,
* so they make no FM noise.
Xfeed1 gate_p1 gate_n1 vbias_var coil_ct l=2.35n k=0.7   $ 4 nH a half in differential mode, 10 fF of negative capacitance at 25 GHz
XRgate_p1 gate_p1 vbias_var gnd rppd w=0.5u l=3.57u b=0  $ 2 kohm
XRgate_n1 gate_n1 vbias_var gnd rppd w=0.5u l=3.57u b=0  $ matches XRgate_p1
Xfeed2 gate_p2 gate_n2 level2 coil_ct l=2.35n k=0.7      $ as Xfeed1
XRgate_p2 gate_p2 level2 gnd rppd w=0.5u l=3.57u b=0     $ as XRgate_p1
XRgate_n2 gate_n2 level2 gnd rppd w=0.5u l=3.57u b=0     $ as XRgate_p1
Xfeed3 gate_p3 gate_n3 level3 coil_ct l=2.35n k=0.7      $ as Xfeed1
XRgate_p3 gate_p3 level3 gnd rppd w=0.5u l=3.57u b=0     $ as XRgate_p1
XRgate_n3 gate_n3 level3 gnd rppd w=0.5u l=3.57u b=0     $ as XRgate_p1
Xfeed4 gate_p4 gate_n4 level4 coil_ct l=2.35n k=0.7      $ as Xfeed1
XRgate_p4 gate_p4 level4 gnd rppd w=0.5u l=3.57u b=0     $ as XRgate_p1
XRgate_n4 gate_n4 level4 gnd rppd w=0.5u l=3.57u b=0     $ as XRgate_p1

* gate ladder
XRladder1 vbias_var ladder_top gnd rppd w=8u l=0.53u b=0   $ 26 ohm, lifts the top slice 22 mV above the others' ladder
XRladder2 ladder_top level2 gnd rppd w=4u l=2.92u b=0      $ 208 ohm, 0.68 V at tt
XRladder3 level2 level3 gnd rppd w=4u l=2.92u b=0          $ 208 ohm, 0.50 V
XRladder4 level3 level4 gnd rppd w=4u l=1.88u b=0          $ 140 ohm, 0.38 V
XRladder5 level4 gnd gnd rppd w=4u l=6.5u b=0              $ 440 ohm, 0.84 mA, taps under 250 ohm for the FM noise budget

* wire estimates
Cwbase_p base_p gnd 3f     $ wire estimate
Cwbase_n base_n gnd 3f     $ wire estimate
Cwemit_p emit_p gnd 3f     $ wire estimate
Cwemit_n emit_n gnd 3f     $ wire estimate
Cwgate_p1 gate_p1 gnd 1f   $ wire estimate
Cwgate_n1 gate_n1 gnd 1f   $ wire estimate
Cwgate_p2 gate_p2 gnd 1f   $ wire estimate
Cwgate_n2 gate_n2 gnd 1f   $ wire estimate
Cwgate_p3 gate_p3 gnd 1f   $ wire estimate
Cwgate_n3 gate_n3 gnd 1f   $ wire estimate
Cwgate_p4 gate_p4 gnd 1f   $ wire estimate
Cwgate_n4 gate_n4 gnd 1f   $ wire estimate
Cwtune tune gnd 5f         $ wire estimate, varactor sources and drains
Cwlevel2 level2 gnd 2f     $ wire estimate
Cwlevel3 level3 gnd 2f     $ wire estimate
Cwlevel4 level4 gnd 2f     $ wire estimate

.ends vco_core
