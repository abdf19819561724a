VCO at the tune pin's absolute maximum, 1.31 V

.param vtune=1.31

.include vco_loads.sp

Vcc vcc 0 dc {vdd}

* saved vectors, written by make saves
.save xcore.tune clock_n clock_p col_n col_p tap_n
.save tap_p tx_n tx_p vbias_cb vbias_core vbias_var
.save vcc_vco xbias.mult xbuffer.clamp xbuffer.emit_tap_n xbuffer.emit_tap_p xbuffer.emit_tx_n
.save xbuffer.emit_tx_p xcore.base_n xcore.base_p xcore.emit_n xcore.emit_p xcore.gate_n1
.save xcore.gate_n2 xcore.gate_n3 xcore.gate_n4 xcore.gate_p1 xcore.gate_p2 xcore.gate_p3
.save xcore.gate_p4 xdivider.base_n xdivider.base_p xdivider.collector
* end of saved vectors

.control
stop after 20000
tran 0.5p 3.5n 0 0.5p
write vco_tune_max.raw
.endc

.end
