VCO power-up with the bias held back, 100 ps supply ramp

* The capacitors below are the bench's, not the product's. They slow every
* bias net so that vcc is up for a few ns before the bias arrives, as a slow
* reference would leave it. The post script measures each net's rise and
* fails when one is not late or has not arrived by the end of the run.
.param vtune=0.6
.param c_late_var=12p c_late_core=3p c_late_cb=30p

.include vco_loads.sp

Vcc vcc 0 pwl(0 0 100p {vdd})

Clate_var vbias_var 0 {c_late_var}
Clate_core vbias_core 0 {c_late_core}
Clate_cb vbias_cb 0 {c_late_cb}

* saved vectors, written by make saves
.save vbias_var vbias_core vbias_cb clock_n clock_p col_n
.save col_p tap_n tap_p tx_n tx_p vcc_vco
.save xbias.mult xbuffer.clamp xbuffer.emit_tap_n xbuffer.emit_tap_p xbuffer.emit_tx_n xbuffer.emit_tx_p
.save xcore.base_n xcore.base_p xcore.emit_n xcore.emit_p xcore.gate_n1 xcore.gate_n2
.save xcore.gate_n3 xcore.gate_n4 xcore.gate_p1 xcore.gate_p2 xcore.gate_p3 xcore.gate_p4
.save xcore.tune xdivider.base_n xdivider.base_p xdivider.collector
* end of saved vectors

.control
stop after 80000
tran 0.5p 12n 0 0.5p
write vco_late_bias.raw
.endc

.end
