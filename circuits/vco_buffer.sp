* Split common-base cascode with its collector loads

.include coil.sp

.subckt vco_buffer col_p col_n tx_p tx_n tap_p tap_n vbias_cb vcc gnd

* common-base pairs
Xtx_p tx_p vbias_cb emit_tx_p gnd npn13G2 Nx=7     $ 7 of 9 emitter units, so 78% of the core current reaches the TX load
Xtx_n tx_n vbias_cb emit_tx_n gnd npn13G2 Nx=7     $ matches Xtx_p
Xtap_p tap_p vbias_cb emit_tap_p gnd npn13G2 Nx=2  $ the other 22%, -3.9 dBm available to the divider at slow_hot
Xtap_n tap_n vbias_cb emit_tap_n gnd npn13G2 Nx=2  $ matches Xtap_p

* split degeneration
* The kit draws each npn13G2's area with 10% sigma whatever its Nx, so a bare
* split moves by tens of percent between the sides. The 40 mV across these
* resistors takes over most of it. More would cost tuning range, because the
* core's collector then swings further into its Vbc limit.
XRsplit_tx_p col_p emit_tx_p gnd rppd w=44u l=0.58u b=0      $ 5.1 ohm, 40 mV at 7.8 mA, rppd like XRsplit_tap_p so the ratio holds over temperature
XRsplit_tx_n col_n emit_tx_n gnd rppd w=44u l=0.58u b=0      $ matches XRsplit_tx_p
XRsplit_tap_p col_p emit_tap_p gnd rppd w=11.2u l=0.5u b=0   $ 18 ohm, 3.5 times XRsplit_tx_p for the 7:2 split
XRsplit_tap_n col_n emit_tap_n gnd rppd w=11.2u l=0.5u b=0   $ matches XRsplit_tap_p

* TX collector load
* The TX load floats between tx_p and tx_n, so the common mode of the collector
* currents sees only this network. One center-tapped coil with tightly coupled
* halves shows it 53 pH, and the tuning capacitor sits across the pair, so a
* few percent of current mismatch can't turn the outputs out of antiphase.
Xload tx_p tx_n tx_ct coil_ct l=176p k=0.7      $ 300 pH a half in differential mode, 44 ohm at 23.5 GHz
XCload tx_p tx_n cap_cmim w=7.2u l=7.2u         $ 78 fF across the pair, tunes the load to 23.5 GHz, where the slow corners are weakest

* TX collector feed
* The drop takes the collectors 0.1 V under vcc, which keeps the cascode under
* 1.6 V into a 150 ohm load at fast_cold. More would saturate it at the troughs
* of the swing at the fast corners. The capacitor keeps the center tap an AC
* ground for the common mode.
XRtx_feed vcc tx_ct gnd rppd w=40u l=0.58u b=0  $ 5.6 ohm, 0.1 V at 17 mA
XCtx_ct tx_ct gnd cap_cmim w=36u l=36u          $ 1.9 pF

* collector floor
* The core turns off for most of each cycle. The bleed keeps the CB pair
* conducting then, or col rises toward vbias_cb and the core's Vce passes
* 1.55 V at fast_hot. Its current is the only supply current that the floor
* costs.
XRbleed_p col_p gnd gnd rppd w=2u l=15.21u b=0    $ 2 kohm, 0.75 mA, which puts the core 24 mV higher at fast_hot than a floor of 1.7 mA
XRbleed_n col_n gnd gnd rppd w=2u l=15.21u b=0    $ matches XRbleed_p

* collector clamp
* While the bias is not up, nothing else holds col, and the bleed would pull
* it to 0 V and put the supply across the cascodes. Each follower holds col at
* 0.8 vcc less a Vbe, about 1.2 V, and sits 0.4 V under its Vbe once the CB
* pair conducts. The capacitors carry the clamp level through the 100 ps ramp.
Xclamp_p vcc clamp col_p gnd npn13G2 Nx=1           $ the smallest, off in normal running
Xclamp_n vcc clamp col_n gnd npn13G2 Nx=1           $ matches Xclamp_p
XRclamp_top vcc clamp gnd rppd w=0.5u l=15.48u b=0  $ 8 kohm
XRclamp_bot clamp gnd gnd rppd w=0.5u l=62.74u b=0  $ 32 kohm, 0.8 vcc at 63 uA
XCclamp_top vcc clamp cap_cmim w=19.3u l=19.3u      $ 0.56 pF
XCclamp_bot clamp gnd cap_cmim w=9.6u l=9.6u        $ 0.14 pF, 0.8 of the ramp as well

* collector damping
* Col needs about 208 ohm to AC ground at 25 GHz, or the tank swing and the
* top of the band at slow_hot fall. This RC gives that load without DC
* current. Its capacitance is split between vcc and gnd, so that in the
* supply ramp it neither holds col down under the tap cascode nor lifts it
* over the core, which is still off.
XRshunt_p col_p shunt_p gnd rppd w=2u l=1.52u b=0   $ 231 ohm, 208 ohm with XRbleed_p
XRshunt_n col_n shunt_n gnd rppd w=2u l=1.52u b=0   $ matches XRshunt_p
XCshunt_top_p shunt_p vcc cap_cmim w=18.4u l=18.4u  $ 0.5 pF, with XCshunt_bot_p 6 ohm at 25 GHz
XCshunt_bot_p shunt_p gnd cap_cmim w=18.4u l=18.4u  $ 0.5 pF
XCshunt_top_n shunt_n vcc cap_cmim w=18.4u l=18.4u  $ matches XCshunt_top_p
XCshunt_bot_n shunt_n gnd cap_cmim w=18.4u l=18.4u  $ matches XCshunt_bot_p

* tap collector loads
Xtapload_p vcc tap_p coil l=600p              $ 94 ohm at 25 GHz beside the divider's 50 ohm termination
Xtapload_n vcc tap_n coil l=600p              $ matches Xtapload_p

* wire estimates
Cwcol_p col_p gnd 5f     $ wire estimate, core to buffer
Cwcol_n col_n gnd 5f     $ wire estimate, core to buffer
Cwtx_p tx_p gnd 5f       $ wire estimate
Cwtx_n tx_n gnd 5f       $ wire estimate
Cwtap_p tap_p gnd 5f     $ wire estimate, runs to the divider
Cwtap_n tap_n gnd 5f     $ wire estimate, runs to the divider
Cwct tx_ct gnd 5f        $ wire estimate
Cwclamp clamp gnd 5f     $ wire estimate, clamp bases
Cwshunt_p shunt_p gnd 2f $ wire estimate
Cwshunt_n shunt_n gnd 2f $ wire estimate

.ends vco_buffer
