* Static divide-by-four with 50 ohm driver

.include div_input.sp
.include latch.sp
.include div2.sp
.include out_driver.sp

.subckt div4 in_p in_n out_p out_n vcc gnd

* input and first divide-by-two
Xinput in_p in_n ck1_p ck1_n vcc gnd div_input
Xfirst ck1_p ck1_n half_p half_n bias vcc gnd div2
+ tail_fingers=10 load_width=4u load_length=1.58u

* interstage coupling
XCcouple_p half_p base2_p cap_cmim w=18u l=18u   $ 0.5 pF, passes 0.93 of the swing into the follower
XCcouple_n half_n base2_n cap_cmim w=18u l=18u   $ matches XCcouple_p
XRrebias_p replica base2_p gnd rppd w=1u l=7.5u b=0   $ 2 kohm, corner at 160 MHz with the coupling cap
XRrebias_n replica base2_n gnd rppd w=1u l=7.5u b=0   $ matches XRrebias_p

* second-stage clock followers
* The coupled clock drives followers rather than the clock pair itself. At power-up the
* coupling caps hold the follower bases near vcc, and the extra Vbe keeps the NMOS tails
* under 1.32 V until the caps charge.
XQfollow_p vcc base2_p ck2_p gnd npn13G2 Nx=1     $ 0.7 mA, near the input followers' current density
XQfollow_n vcc base2_n ck2_n gnd npn13G2 Nx=1     $ matches XQfollow_p
XRpull_p ck2_p gnd gnd rppd w=1u l=7.67u b=0     $ 2.06 kohm, 0.7 mA at the clock level, 1 um for the 0.86 mA at fast_hot
XRpull_n ck2_n gnd gnd rppd w=1u l=7.67u b=0     $ matches XRpull_p

* second divide-by-two and driver
Xsecond ck2_p ck2_n quarter_p quarter_n bias vcc gnd div2
+ tail_fingers=4 load_width=2u load_length=2.05u
Xdriver quarter_p quarter_n out_p out_n vcc gnd out_driver

* replica of the input center tap
XRreplica_top vcc replica gnd rppd w=2u l=2.43u b=0      $ 350 ohm, as the input stage's tap
XRreplica_bottom replica gnd gnd rppd w=1u l=17.7u b=0   $ 4.6 kohm, as the input stage's tap
XCreplica replica vcc cap_cmim w=26u l=26u              $ 1 pF to vcc, rises with the supply

* latch tail bias
XRbias vcc bias gnd rppd w=1u l=14u b=0          $ 3.7 kohm, 0.5 mA reference
XMbias bias bias gnd gnd sg13_lv_nmos w=9u l=0.3u ng=2 as=3.06p ad=1.71p ps=19.4u pd=9.76u   $ 1/5 of a first-stage tail
XCbias bias vcc cap_cmim w=7.7u l=7.7u           $ 0.09 pF to vcc, lifts the gates with the supply ramp

.ends div4
