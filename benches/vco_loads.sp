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

Xbias vbias_var vbias_core vbias_cb vcc 0 vco_bias
Xcore vtune col_p col_n vbias_var vbias_core vcc 0 vco_core
Xbuffer col_p col_n tx_p tx_n tap_p tap_n vbias_cb vcc 0 vco_buffer

* loads
* The transmit chain is a floating 100 ohm across tx_p and tx_n. Its DC and
* common mode return through the buffer's own load coils to vcc.
Rtx tx_p tx_n 100
Xdivider tap_p tap_n clock_p clock_n vcc 0 div_input

* start-up kick
* .noise at xcore.base_p gives 16 pA/rtHz from 24 to 30 GHz (18 pA/rtHz at
* 22 GHz), which is 8 uA rms over the 250 GHz that a 2 ps step carries.
Ikick xcore.base_p 0 dc 0 trrandom(2 2p 0 8u 0)
