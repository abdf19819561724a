* Fleqo top level: VCO, buffer and divide-by-four

.include vco_bias.sp
.include vco_core.sp
.include vco_buffer.sp
.include div4.sp

.subckt fleqo vtune tx_p tx_n out_p out_n vcc gnd

Xbias vbias_var vbias_core vbias_cb vcc gnd vco_bias
Xcore vtune col_p col_n vbias_var vbias_core vcc gnd vco_core
Xbuffer col_p col_n tx_p tx_n tap_p tap_n vbias_cb vcc gnd vco_buffer
Xdiv tap_p tap_n out_p out_n vcc gnd div4

* wire estimates
Cwtap_p tap_p gnd 10f   $ wire estimate, buffer to divider input
Cwtap_n tap_n gnd 10f   $ wire estimate, buffer to divider input

.ends fleqo
