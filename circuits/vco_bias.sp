* VCO bias: varactor gate reference, core base and CB base

.subckt vco_bias vbias_var vbias_core vbias_cb vcc gnd

* varactor gate reference
* A diode behind a resistor moves by r_e/R of any supply step, here 2%, and
* its noise is that of a few ohms. Nothing may couple this node to vcc, since
* the gate levels act on the varactors directly.
XRvar_feed vcc vbias_var gnd rppd w=8u l=12.52u b=0    $ 415 ohm, 3.9 mA at tt, 0.84 mA of it into the gate ladder
Xq_var vbias_var vbias_var gnd gnd npn13G2 Nx=3        $ 1 mA a unit, 0.88 V at tt; at slow_hot its base and emitter resistances are half of the control path's noise, so no fewer units

* core base
* Vbe multiplier at the foot of the string. Part of its top resistor is rsil,
* whose positive tempco makes up for the fall of Vbe, so the 0.42 V that the
* core leaves across its tail resistors, and the tail current, hold over
* temperature. The divider's thermal noise, times 1.59, sets the noise of
* vbias_core, which moves the VCO by about -0.9 GHz/V. The divider therefore
* runs at 1.1 mA, in wide resistors against their 1/f noise.
Xq_mult vbias_core mult gnd gnd npn13G2 Nx=4                $ 0.8 mA, the rest of the string; Nx = 4 halves its base-resistance noise against Nx = 2
XRmult_top vbias_core mult_mid gnd rsil w=2u l=70.65u b=0   $ 249 ohm rsil
XRmult_mid mult_mid mult gnd rppd w=4u l=2.29u b=0          $ 166 ohm, 60% rsil in all, 1.59 Vbe = 1.29 V
XRmult_bot mult gnd gnd rppd w=4u l=10.66u b=0              $ 708 ohm, 1.1 mA divider
XCcore vbias_core gnd cap_cmim w=21u l=21u                  $ 0.66 pF return for the base coil, which holds the bases' common mode at twice the VCO frequency
* The string charges the core base through 607 ohm, while the CB base follows the
* ramp through 31 ohm. XCspeed lifts the core base with the ramp, so that the core
* conducts before the CB holds its collector high. Behind the multiplier's 60 ohm it
* couples nothing of the supply at 1 MHz.
XCspeed vcc vbias_core cap_cmim w=15.2u l=15.2u            $ 0.35 pF, since 0.5 pF turned the cascodes on late
* The oscillation grows from noise only once the tail current is up, and through the
* string the base reaches 95% of its level 1 ns after the ramp at slow_hot. This RC
* brings it up within about 0.4 ns. Its resistor holds the charge back during the
* ramp itself, where a larger XCspeed turned the core on under the still-rising tap
* cascode and took that cascode to 1.63 V at fast_cold.
XClift vcc lift cap_cmim w=24u l=24u                       $ 0.87 pF
XRlift lift vbias_core gnd rppd w=1u l=1.4u b=0            $ 430 ohm, 0.37 ns with XClift

* CB base
* The top of the same string. It follows vcc with a gain of 0.95 on purpose:
* the TX collectors sit at vcc, so a CB base that held still would put the
* whole supply range across the cascode.
XRcb_top vcc vbias_cb gnd rppd w=12u l=1.16u b=0        $ 31 ohm
XRcb_bot vbias_cb vbias_core gnd rppd w=4u l=8.62u b=0  $ 576 ohm, 2.0 mA string, CB base 2.44 V at tt
XCcb vbias_cb gnd cap_cmim w=30u l=30u                  $ 1.35 pF

* wire estimates
Cwvar vbias_var gnd 10f    $ wire estimate, bias to gate ladder
Cwcore vbias_core gnd 10f  $ wire estimate, bias to base coil
Cwcb vbias_cb gnd 10f      $ wire estimate, bias to CB bases
Cwlift lift gnd 2f         $ wire estimate

.ends vco_bias
