Divide-by-four sensitivity from a 100 ohm sine source

.param fin=25e9 pin_dbm=-6
.param level_p=0 level_n=0

.include ../circuits/div4.sp

* KLU solves the extracted divider about a quarter faster than the default solver, with
* the same figures to six digits. It is left out of the VCO decks, where it is slower.
.options klu

* supply ramp
Vcc vcc 0 dc {vdd} pwl(0 0 100p {vdd})

* 100 ohm differential source
* Each side carries half of the open-circuit amplitude 2*sqrt(2*P*100).
Vsource_p source_p 0 sin(0 {sqrt(0.2*10**(pin_dbm/10))} {fin})
Vsource_n source_n 0 sin(0 {-sqrt(0.2*10**(pin_dbm/10))} {fin})
Rsource_p source_p in_p 50
Rsource_n source_n in_n 50

Xdut in_p in_n out_p out_n vcc 0 div4

* board input
* Each pin has 50 fF of pad and reaches the board through a 1 nH bond wire. The
* board's DC block is taken as settled, so each 50 ohm load returns to the pins'
* common operating-point level, ramped in with the supply. A real cap here would still
* be charging, and its droop would add to the swing.
Cpad_p out_p 0 50f
Cpad_n out_n 0 50f
Lbond_p out_p board_p 1n
Lbond_n out_n board_n 1n
Rboard_p board_p level_p 50
Rboard_n board_n level_n 50
Vlevel_p level_p 0 pwl(0 0 100p {level_p})
Vlevel_n level_n 0 pwl(0 0 100p {level_n})

* start-up kick
* half_p keeps its name in the extracted div4, where an inner net would not.
* .noise at xdut.half_p gives 44 pA/rtHz (1 to 16 GHz, tt), which is 15 uA rms
* over the 100 GHz that a 5 ps step carries. The kick keeps the start from
* resting on round-off.
Ikick xdut.half_p 0 dc 0 trrandom(2 5p 0 15u 0)

* saved vectors, written by make saves
.save in_p in_n out_p out_n board_p board_n
.save level_p level_n i(vcc) vcc xdut.base2_n xdut.base2_p
.save xdut.bias xdut.ck1_n xdut.ck1_p xdut.ck2_n xdut.ck2_p xdut.half_n
.save xdut.half_p xdut.quarter_n xdut.quarter_p xdut.xdriver.base_n xdut.xdriver.base_p xdut.xdriver.dump
.save xdut.xdriver.dump_mid xdut.xdriver.rail xdut.xdriver.tail xdut.xdriver_base_n xdut.xdriver_base_p xdut.xdriver_dump
.save xdut.xdriver_dump_mid xdut.xdriver_rail xdut.xdriver_tail xdut.xfirst.m_n xdut.xfirst.m_p xdut.xfirst.xmaster.hold
.save xdut.xfirst.xmaster.tail xdut.xfirst.xmaster.track xdut.xfirst.xslave.hold xdut.xfirst.xslave.tail xdut.xfirst.xslave.track xdut.xfirst_m_n
.save xdut.xfirst_m_p xdut.xfirst_xmaster_hold xdut.xfirst_xmaster_tail xdut.xfirst_xmaster_track xdut.xfirst_xslave_hold xdut.xfirst_xslave_tail
.save xdut.xfirst_xslave_track xdut.xinput.base_n xdut.xinput.base_p xdut.xinput.collector xdut.xinput_base_n xdut.xinput_base_p
.save xdut.xinput_collector xdut.xsecond.m_n xdut.xsecond.m_p xdut.xsecond.xmaster.hold xdut.xsecond.xmaster.tail xdut.xsecond.xmaster.track
.save xdut.xsecond.xslave.hold xdut.xsecond.xslave.tail xdut.xsecond.xslave.track xdut.xsecond_m_n xdut.xsecond_m_p xdut.xsecond_xmaster_hold
.save xdut.xsecond_xmaster_tail xdut.xsecond_xmaster_track xdut.xsecond_xslave_hold xdut.xsecond_xslave_tail xdut.xsecond_xslave_track
* end of saved vectors

.control
* pin levels with the loads lifted
alter Rboard_p 1e12
alter Rboard_n 1e12
op
* The latches rest in one state at the operating point, which can hold the pins
* a few hundred millivolts apart under mismatch. A settled DC block carries no
* current, and each pin of a square output averages to the pins' common level.
let pin_level = (v(out_p) + v(out_n)) / 2
alterparam level_p = $&pin_level
alterparam level_n = $&pin_level
reset

stop after 20000
tran 0.5p 3n 0 1p
write div_sens.raw
.endc

.end
