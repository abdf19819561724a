* Split common-base cascode with its collector loads

.include coil.sp

.subckt vco_buffer col_p col_n tx_p tx_n tap_p tap_n vbias_cb vcc gnd

* common-base pairs
Xtx_p tx_p vbias_cb emit_tx_p gnd npn13G2 Nx=4     $ 4 of 5 emitter units, so 80% of the core current reaches the TX load
Xtx_n tx_n vbias_cb emit_tx_n gnd npn13G2 Nx=4     $ matches Xtx_p
Xtap_p tap_p vbias_cb emit_tap_p gnd npn13G2 Nx=1  $ the other 20%, about -2 dBm into the divider at tt
Xtap_n tap_n vbias_cb emit_tap_n gnd npn13G2 Nx=1  $ matches Xtap_p

* split degeneration
* The kit draws each npn13G2's area with 10% sigma whatever its Nx, so a bare
* split moves by tens of percent between the sides. The 40 mV across these
* resistors takes over most of it. More would cost tuning range, because the
* core's collector then swings further into its Vbc limit.
XRsplit_tx_p col_p emit_tx_p gnd rppd w=40u l=0.58u b=0    $ 5.5 ohm, 40 mV at 7 mA, rppd like XRsplit_tap_p so the ratio holds over temperature
XRsplit_tx_n col_n emit_tx_n gnd rppd w=40u l=0.58u b=0    $ matches XRsplit_tx_p
XRsplit_tap_p col_p emit_tap_p gnd rppd w=10u l=0.5u b=0    $ 20 ohm, 40 mV at 1.8 mA
XRsplit_tap_n col_n emit_tap_n gnd rppd w=10u l=0.5u b=0    $ matches XRsplit_tap_p

* TX collector load
* The TX load floats between tx_p and tx_n, so the common mode of the collector
* currents sees only this network. One center-tapped coil with tightly coupled
* halves shows it 53 pH, and the tuning capacitor sits across the pair, so a
* few percent of current mismatch can't turn the outputs out of antiphase.
Xload tx_p tx_n vcc coil_ct l=176p k=0.7      $ 300 pH a half in differential mode, 44 ohm at 23.5 GHz
XCload tx_p tx_n cap_cmim w=7.2u l=7.2u       $ 78 fF across the pair, tunes the load to 23.5 GHz, where the slow corners are weakest

* collector bleed
* The core turns off for most of each cycle. Without a floor current the CB
* pair turns off with it, col rises toward vbias_cb and the core's Vce reaches
* 1.55 V at fast_hot, so these keep the CB pair conducting.
XRbleed_p col_p gnd gnd rppd w=1u l=3.6u b=0    $ 1 kohm, 1.5 mA floor current
XRbleed_n col_n gnd gnd rppd w=1u l=3.6u b=0    $ matches XRbleed_p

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

.ends vco_buffer
