Whole Fleqo chain with its supply swept at DC from 0 to its absolute maximum

.param vtune=0

.include ../circuits/fleqo.sp

.options klu

* supply
* A board's supply can rise over milliseconds, so the chain may rest at any level
* on the way up. The DC sweep below replaces this corner value with every level
* from 0 to 2.625 V, the supply's absolute maximum.
Vcc vcc 0 dc {vdd}

* loop-filter stand-in and bond wire, as in the chain bench
Vtune tune_source 0 dc {vtune}
Rloop tune_source loop 1k
Cloop loop 0 330p
Lbond loop vtune 1n

Xchip vtune tx_p tx_n out_p out_n vcc 0 fleqo

* transmit chain input, floating 100 ohm
Rtx tx_p tx_n 100

* board input
* Pad, bond wire and the board's 20 pF DC block into 50 ohm, so no DC leaves the pins.
Cpad_p out_p 0 50f
Cpad_n out_n 0 50f
Lbond_p out_p bond_p 1n
Lbond_n out_n bond_n 1n
Cblock_p bond_p board_p 20p
Cblock_n bond_n board_n 20p
Rboard_p board_p 0 50
Rboard_n board_n 0 50

* saved vectors, written by make saves
.save vcc out_n out_p tx_n tx_p xchip.col_n
.save xchip.col_p xchip.tap_n xchip.tap_p xchip.vbias_cb xchip.vbias_core xchip.vbias_var
.save xchip.xbias.mult xchip.xbuffer.clamp xchip.xbuffer.emit_tap_n xchip.xbuffer.emit_tap_p xchip.xbuffer.emit_tx_n xchip.xbuffer.emit_tx_p
.save xchip.xcore.base_n xchip.xcore.base_p xchip.xcore.emit_n xchip.xcore.emit_p xchip.xcore.gate_n1 xchip.xcore.gate_n2
.save xchip.xcore.gate_n3 xchip.xcore.gate_n4 xchip.xcore.gate_p1 xchip.xcore.gate_p2 xchip.xcore.gate_p3 xchip.xcore.gate_p4
.save xchip.xcore.tune xchip.xdiv.base2_n xchip.xdiv.base2_p xchip.xdiv.bias xchip.xdiv.ck1_n xchip.xdiv.ck1_p
.save xchip.xdiv.ck2_n xchip.xdiv.ck2_p xchip.xdiv.half_n xchip.xdiv.half_p xchip.xdiv.quarter_n xchip.xdiv.quarter_p
.save xchip.xdiv.xdriver.base_n xchip.xdiv.xdriver.base_p xchip.xdiv.xdriver.dump xchip.xdiv.xdriver.dump_mid xchip.xdiv.xdriver.rail xchip.xdiv.xdriver.tail
.save xchip.xdiv.xdriver_base_n xchip.xdiv.xdriver_base_p xchip.xdiv.xdriver_dump xchip.xdiv.xdriver_dump_mid xchip.xdiv.xdriver_rail xchip.xdiv.xdriver_tail
.save xchip.xdiv.xfirst.m_n xchip.xdiv.xfirst.m_p xchip.xdiv.xfirst.xmaster.hold xchip.xdiv.xfirst.xmaster.tail xchip.xdiv.xfirst.xmaster.track xchip.xdiv.xfirst.xslave.hold
.save xchip.xdiv.xfirst.xslave.tail xchip.xdiv.xfirst.xslave.track xchip.xdiv.xfirst_m_n xchip.xdiv.xfirst_m_p xchip.xdiv.xfirst_xmaster_hold xchip.xdiv.xfirst_xmaster_tail
.save xchip.xdiv.xfirst_xmaster_track xchip.xdiv.xfirst_xslave_hold xchip.xdiv.xfirst_xslave_tail xchip.xdiv.xfirst_xslave_track xchip.xdiv.xinput.base_n xchip.xdiv.xinput.base_p
.save xchip.xdiv.xinput.collector xchip.xdiv.xinput_base_n xchip.xdiv.xinput_base_p xchip.xdiv.xinput_collector xchip.xdiv.xsecond.m_n xchip.xdiv.xsecond.m_p
.save xchip.xdiv.xsecond.xmaster.hold xchip.xdiv.xsecond.xmaster.tail xchip.xdiv.xsecond.xmaster.track xchip.xdiv.xsecond.xslave.hold xchip.xdiv.xsecond.xslave.tail xchip.xdiv.xsecond.xslave.track
.save xchip.xdiv.xsecond_m_n xchip.xdiv.xsecond_m_p xchip.xdiv.xsecond_xmaster_hold xchip.xdiv.xsecond_xmaster_tail xchip.xdiv.xsecond_xmaster_track xchip.xdiv.xsecond_xslave_hold
.save xchip.xdiv.xsecond_xslave_tail xchip.xdiv.xsecond_xslave_track
* end of saved vectors

.control
dc Vcc 0 2.625 0.025
write supply_sweep.raw
.endc

.end
