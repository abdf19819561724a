* Split common-base cascode with its collector loads

.include coil.sp

.subckt vco_buffer col_p col_n tx_p tx_n tap_p tap_n vcc gnd

* common-base pairs
Xtx_p tx_p cb_base col_p gnd npn13G2 Nx=4     $ 4 of 5 emitter units, so 80% of the core current reaches the TX load
Xtx_n tx_n cb_base col_n gnd npn13G2 Nx=4     $ matches Xtx_p
Xtap_p tap_p cb_base col_p gnd npn13G2 Nx=1   $ the other 20%, about -1 dBm into the divider at tt
Xtap_n tap_n cb_base col_n gnd npn13G2 Nx=1   $ matches Xtap_p

* TX collector loads
* The TX load floats between tx_p and tx_n, so only XCload damps the
* common-mode second harmonic that the collectors carry.
Xload_p vcc tx_p coil l=300p                  $ 45 ohm at 24 GHz, resonates with XCload_p across the band
Xload_n vcc tx_n coil l=300p                  $ matches Xload_p
XCload_p tx_p gnd cap_cmim w=9.6u l=9.6u      $ 0.14 pF, tunes the load to 24 GHz and shunts 2f
XCload_n tx_n gnd cap_cmim w=9.6u l=9.6u      $ matches XCload_p

* tap collector loads
Xtapload_p vcc tap_p coil l=600p              $ 94 ohm at 25 GHz beside the divider's 50 ohm termination
Xtapload_n vcc tap_n coil l=600p              $ matches Xtapload_p

* CB base
XRbase_top vcc cb_base gnd rppd w=5u l=3u b=0     $ 170 ohm, 0.09 V below vcc to share the Vce budget with the core
XRbase_bot cb_base gnd gnd rppd w=1u l=18u b=0    $ 4.7 kohm, 0.5 mA string
XCbase vcc cb_base cap_cmim w=25u l=25u           $ 0.94 pF bypass to vcc, the base follows the supply ramp

* wire estimates
Cwcol_p col_p gnd 5f     $ wire estimate, core to buffer
Cwcol_n col_n gnd 5f     $ wire estimate, core to buffer
Cwtx_p tx_p gnd 5f       $ wire estimate
Cwtx_n tx_n gnd 5f       $ wire estimate
Cwtap_p tap_p gnd 5f     $ wire estimate, runs to the divider
Cwtap_n tap_n gnd 5f     $ wire estimate, runs to the divider

.ends vco_buffer
