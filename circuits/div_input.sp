* Divider input stage

.subckt div_input in_p in_n ck_p ck_n vcc gnd

* input coupling
XCcouple_p in_p base_p cap_cmim w=11.5u l=11.5u   $ 0.2 pF, 32 ohm at 25 GHz, small enough to follow the supply ramp
XCcouple_n in_n base_n cap_cmim w=11.5u l=11.5u   $ matches XCcouple_p

* termination
XRterm_p base_p tap gnd rppd w=8u l=1.27u b=0   $ 50 ohm, half of the 100 ohm differential match
XRterm_n base_n tap gnd rppd w=8u l=1.27u b=0   $ matches XRterm_p

* center tap bias
XRtap_top vcc tap gnd rppd w=2u l=2.43u b=0     $ 350 ohm, sets the tap 0.18 V below vcc at 0.5 mA
XRtap_bottom tap gnd gnd rppd w=1u l=17.7u b=0  $ 4.6 kohm, draws the 0.5 mA divider current
* The coupling caps charge from the tap at power-up, so XCtap is kept 20 times their size
* to hold the tap near its level and the followers' Vce low while vcc ramps.
XCtap tap vcc cap_cmim w=52u l=52u              $ 4 pF to vcc

* clock followers
XQfollow_p collector base_p ck_p gnd npn13G2 Nx=2   $ Nx = 2 keeps Vbe low at 1.5 mA for the clock tail headroom
XQfollow_n collector base_n ck_n gnd npn13G2 Nx=2   $ matches XQfollow_p
XRcollector vcc collector gnd rppd w=8u l=0.65u b=0  $ 30 ohm, 0.15 V off the followers' Vce, which peaks during the supply ramp
XRpull_p ck_p gnd gnd rppd w=2u l=7.16u b=0     $ 970 ohm, 1.5 mA at the 1.43 V clock level, 2 um for the 1.8 mA at fast_hot
XRpull_n ck_n gnd gnd rppd w=2u l=7.16u b=0     $ matches XRpull_p

.ends div_input
