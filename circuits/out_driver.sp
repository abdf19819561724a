* 50 ohm output driver

.subckt out_driver in_p in_n out_p out_n vcc gnd

* level shift
XQfollow_p vcc in_p base_p gnd npn13G2 Nx=2       $ 1.5 mA into the driver pair's input capacitance
XQfollow_n vcc in_n base_n gnd npn13G2 Nx=2       $ matches XQfollow_p
XRpull_p base_p gnd gnd rppd w=2u l=7.43u b=0     $ 1 kohm, 1.5 mA at the 1.5 V follower level, 2 um for the 1.82 mA at fast_hot
XRpull_n base_n gnd gnd rppd w=2u l=7.43u b=0     $ matches XRpull_p

* driver pair
XQdrive_p out_n base_p tail gnd npn13G2 Nx=8      $ Nx = 8 carries the 13 mA tail below the high-injection knee
XQdrive_n out_p base_n tail gnd npn13G2 Nx=8      $ matches XQdrive_p

* back-termination
* Both terminations hang from a shared bypassed resistor. Its 0.35 V drop keeps the off
* transistor's Vce under 1.5 V at slow_cold while the on transistor stays out of saturation.
XRback_p top out_p gnd rppd w=12u l=2.04u b=0     $ 50 ohm back-termination, 12 um for the 11.6 mA of the on side at fast_hot
XRback_n top out_n gnd rppd w=12u l=2.04u b=0     $ matches XRback_p
XRshare vcc top gnd rppd w=20u l=1.8u b=0         $ 27 ohm, wide for the 13 mA
XCtop top gnd cap_cmim w=36u l=36u                $ 2 pF, holds top steady at the output rate

* snubber
* Each output edge first sees only its back-termination, because the bond wire still
* carries the board's current, so the collectors step twice as far and ring against the
* pad. The series RC across the pair damps that step during the supply ramp and at fast_hot.
XRsnub_p out_p snub_p gnd rppd w=4u l=0.5u b=0    $ 50 ohm, as a back-termination
XRsnub_n out_n snub_n gnd rppd w=4u l=0.5u b=0    $ matches XRsnub_p
XCsnub snub_n snub_p cap_cmim w=4.8u l=6.6u        $ 50 fF, 0.1 pF a side to the differential ground

* tail and its mirror
XMtail tail rail gnd gnd sg13_lv_nmos w=126u l=0.3u ng=28 as=25.3p ad=23.9p ps=147u pd=137u   $ 13 mA, saturated at 0.35 V
XMref rail rail gnd gnd sg13_lv_nmos w=9u l=0.3u ng=2 as=3.06p ad=1.71p ps=19.4u pd=9.76u      $ 1/14 of the tail
XRref vcc rail gnd rppd w=1u l=6.9u b=0           $ 1.85 kohm, 0.93 mA reference
XCrail rail vcc cap_cmim w=8u l=8u                $ 0.1 pF to vcc, lifts the gate with the supply ramp

* power-up dump
* While vcc is below about 2.1 V the followers hold the pair's bases too low for its
* tail, and a pair on a fraction of its current drops almost nothing in the shared
* resistor, so its collectors sit near vcc over emitters near gnd. These two take the
* tail instead whenever the reference stands above both bases, and their collectors
* share it across the back-terminations. The reference sits 0.11 V under the bases'
* crossing at slow_cold and 2.375 V, so they are off once the supply is in range.
XQdump_p out_p dump tail gnd npn13G2 Nx=2          $ half the tail a side at power-up
XQdump_n out_n dump tail gnd npn13G2 Nx=2          $ matches XQdump_p
XQdump_ref dump dump_mid gnd gnd npn13G2 Nx=1      $ Vbe multiplier, 1.23 V at slow_cold and 1.09 V at slow_hot
XRdump_top dump dump_mid gnd rppd w=0.5u l=12u b=0     $ 6.2 kohm
XRdump_bottom dump_mid gnd gnd rppd w=0.5u l=26u b=0   $ 13.3 kohm, 60 uA divider
XRdump_feed vcc dump gnd rppd w=0.5u l=14u b=0     $ 7.2 kohm, 0.18 mA at tt, and the dumps' base current from vcc 2 V

.ends out_driver
