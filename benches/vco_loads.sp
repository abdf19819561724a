* VCO and buffer with their loads, shared by the VCO testbenches

.include ../circuits/div_input.sp

* loop-filter stand-in and bond wire
* A 1 MHz loop filter's shunt capacitor and zero resistor, with a stiff source
* in place of its large capacitor. The operating point charges it, so the pin
* holds the setting from t = 0.
Vtune tune_source 0 dc {vtune}
Rloop tune_source loop 1k
Cloop loop 0 330p
Lbond loop vtune 1n

* supply current of each block
* The core's current flows on through the buffer's cascode, so one ammeter
* takes both. These 0 V sources stand only in the benches, never in fleqo.
Vsupply_bias vcc vcc_bias dc 0
Vsupply_vco vcc vcc_vco dc 0

Xbias vbias_var vbias_core vbias_cb vcc_bias 0 vco_bias
Xcore vtune col_p col_n vbias_var vbias_core vcc_vco 0 vco_core
Xbuffer col_p col_n tx_p tx_n tap_p tap_n vbias_cb vcc_vco 0 vco_buffer

* transmit chain
* A floating 100 ohm across tx_p and tx_n, whose DC and common mode return
* through the buffer's own load coils to vcc. The series L and C stay
* negligible (1 fH, 1 nF) unless a bench sets a reactance at 25 GHz.
.param tx_ohm=100 tx_henry=1f tx_farad=1n
Rtx tx_p tx_series {tx_ohm}
Ltx tx_series tx_reactive {tx_henry}
Ctx tx_reactive tx_n {tx_farad}

* divider input
* The 0 V sources read the current into the divider for the tap's available power.
Vtap_p tap_p divider_p 0
Vtap_n tap_n divider_n 0
Xdivider divider_p divider_n clock_p clock_n vcc 0 div_input

* start-up kick
* .noise at xcore.base_p gives 16 pA/rtHz from 24 to 30 GHz (18 pA/rtHz at
* 22 GHz), which is 8 uA rms over the 250 GHz that a 2 ps step carries.
Ikick xcore.base_p 0 dc 0 trrandom(2 2p 0 8u 0)
