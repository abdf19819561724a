* VCO bias: varactor gate bias, core base bias and CB base bias

.subckt vco_bias vbias_var vbias_core vbias_cb vcc gnd

* varactor gate bias
XRvar_top vcc vbias_var gnd rppd w=2u l=60u b=0      $ 7.8 kohm, 0.24 mA divider
XRvar_bot vbias_var gnd gnd rppd w=2u l=20.9u b=0    $ 2.75 kohm, 0.26 vcc (0.65 V)
XCvar_top vcc vbias_var cap_cmim w=29u l=29u         $ 1.26 pF, 0.26 of the divider's capacitance
XCvar_bot vbias_var gnd cap_cmim w=49u l=49u         $ 3.6 pF

* core base bias replica
XRfeed vcc vbias_core gnd rppd w=5u l=27.2u b=0        $ 1.43 kohm, 0.74 mA into the replica
Xq_rep vbias_core vbias_core rep_emit gnd npn13G2 Nx=1  $ a tenth of a core transistor at its current density
XRrep rep_emit gnd gnd rppd w=5u l=15.1u b=0           $ 800 ohm, ten times the core's tail
XCspeed vcc vbias_core cap_cmim w=12u l=12u            $ 0.22 pF, lifts the bias with the supply ramp

* CB base
XRbase_top vcc vbias_cb gnd rppd w=10u l=1.9u b=0  $ 56 ohm, 0.03 V below vcc
XRbase_bot vbias_cb gnd gnd rppd w=1u l=18u b=0    $ 4.7 kohm, 0.5 mA string
XCbase vcc vbias_cb cap_cmim w=25u l=25u           $ 0.94 pF bypass to vcc

.ends vco_bias
