Whole Fleqo chain from a supply ramp

.param vtune=0
.param level_p=0 level_n=0

.include ../circuits/fleqo.sp

* KLU runs the chain about 12% faster than the default solver, with the same
* figures to six digits, because of the extracted divider.
.options klu

* supply ramp
Vcc vcc 0 dc {vdd} pwl(0 0 100p {vdd})

* loop-filter stand-in and bond wire
* A PLL can hold vtune anywhere before the supply comes up, so the tune voltage
* is at its setting from t = 0: the operating point charges the stand-in for a
* 1 MHz loop filter (shunt capacitor and zero resistor, with a stiff source in
* place of its large capacitor).
Vtune tune_source 0 dc {vtune}
Rloop tune_source loop 1k
Cloop loop 0 330p
Lbond loop vtune 1n

Xchip vtune tx_p tx_n out_p out_n vcc 0 fleqo

* transmit chain input, floating 100 ohm
Rtx tx_p tx_n 100

* board input
* Each pin has 50 fF of pad and reaches the board through a 1 nH bond wire. The
* board's DC block is taken as settled: each 50 ohm load returns to the pins'
* common operating-point level, ramped in with the supply.
Cpad_p out_p 0 50f
Cpad_n out_n 0 50f
Lbond_p out_p board_p 1n
Lbond_n out_n board_n 1n
Rboard_p board_p level_p 50
Rboard_n board_n level_n 50
Vlevel_p level_p 0 pwl(0 0 100p {level_p})
Vlevel_n level_n 0 pwl(0 0 100p {level_n})

* start-up kicks
* Sized from .noise at each node: 16 pA/rtHz at the VCO base over the 250 GHz of a
* 2 ps step, and 44 pA/rtHz at the first divide-by-two's output over the 100 GHz of a
* 5 ps step. half_p is a net of div4 itself, so it keeps its name once div4 is extracted.
Ikick_vco xchip.xcore.base_p 0 dc 0 trrandom(2 2p 0 8u 0)
Ikick_div xchip.xdiv.half_p 0 dc 0 trrandom(2 5p 0 15u 0)

* saved vectors, written by make saves
.save xchip.xcore.tune xchip.tap_p xchip.tap_n board_p board_n tx_p
.save tx_n out_p out_n vcc i(vcc) xchip.col_n
.save xchip.col_p xchip.vbias_cb xchip.vbias_core xchip.vbias_var xchip.xbias.mult xchip.xbuffer.clamp
.save xchip.xbuffer.emit_tap_n xchip.xbuffer.emit_tap_p xchip.xbuffer.emit_tx_n xchip.xbuffer.emit_tx_p xchip.xcore.base_n xchip.xcore.base_p
.save xchip.xcore.emit_n xchip.xcore.emit_p xchip.xcore.gate_n1 xchip.xcore.gate_n2 xchip.xcore.gate_n3 xchip.xcore.gate_n4
.save xchip.xcore.gate_p1 xchip.xcore.gate_p2 xchip.xcore.gate_p3 xchip.xcore.gate_p4 xchip.xdiv.base2_n xchip.xdiv.base2_p
.save xchip.xdiv.bias xchip.xdiv.ck1_n xchip.xdiv.ck1_p xchip.xdiv.ck2_n xchip.xdiv.ck2_p xchip.xdiv.half_n
.save xchip.xdiv.half_p xchip.xdiv.quarter_n xchip.xdiv.quarter_p xchip.xdiv.xdriver.base_n xchip.xdiv.xdriver.base_p xchip.xdiv.xdriver.dump
.save xchip.xdiv.xdriver.dump_mid xchip.xdiv.xdriver.rail xchip.xdiv.xdriver.tail xchip.xdiv.xdriver_base_n xchip.xdiv.xdriver_base_p xchip.xdiv.xdriver_dump
.save xchip.xdiv.xdriver_dump_mid xchip.xdiv.xdriver_rail xchip.xdiv.xdriver_tail xchip.xdiv.xfirst.m_n xchip.xdiv.xfirst.m_p xchip.xdiv.xfirst.xmaster.hold
.save xchip.xdiv.xfirst.xmaster.tail xchip.xdiv.xfirst.xmaster.track xchip.xdiv.xfirst.xslave.hold xchip.xdiv.xfirst.xslave.tail xchip.xdiv.xfirst.xslave.track xchip.xdiv.xfirst_m_n
.save xchip.xdiv.xfirst_m_p xchip.xdiv.xfirst_xmaster_hold xchip.xdiv.xfirst_xmaster_tail xchip.xdiv.xfirst_xmaster_track xchip.xdiv.xfirst_xslave_hold xchip.xdiv.xfirst_xslave_tail
.save xchip.xdiv.xfirst_xslave_track xchip.xdiv.xinput.base_n xchip.xdiv.xinput.base_p xchip.xdiv.xinput.collector xchip.xdiv.xinput_base_n xchip.xdiv.xinput_base_p
.save xchip.xdiv.xinput_collector xchip.xdiv.xsecond.m_n xchip.xdiv.xsecond.m_p xchip.xdiv.xsecond.xmaster.hold xchip.xdiv.xsecond.xmaster.tail xchip.xdiv.xsecond.xmaster.track
.save xchip.xdiv.xsecond.xslave.hold xchip.xdiv.xsecond.xslave.tail xchip.xdiv.xsecond.xslave.track xchip.xdiv.xsecond_m_n xchip.xdiv.xsecond_m_p xchip.xdiv.xsecond_xmaster_hold
.save xchip.xdiv.xsecond_xmaster_tail xchip.xdiv.xsecond_xmaster_track xchip.xdiv.xsecond_xslave_hold xchip.xdiv.xsecond_xslave_tail xchip.xdiv.xsecond_xslave_track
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

* The time step is held to 0.4 ps: at 0.5 ps the run at fast_hot and vtune 1.2 V
* stopped with a time step too small as the TX cascode came out of saturation.
stop after 40000
tran 0.5p 6n 0 0.4p
write chain.raw
.endc

.end
