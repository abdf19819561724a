VCO tuning range, drive and device stress over vtune

.param vtune=0

.include ../circuits/div_input.sp

Vcc vcc 0 dc {vdd}

* tuning voltage, through a loop-filter stand-in
Vtune tune_source 0 dc {vtune}
Rtune tune_source vtune 1k
Ctune vtune 0 5p

Xcore vtune col_p col_n vcc 0 vco_core
Xbuffer col_p col_n tx_p tx_n tap_p tap_n vcc 0 vco_buffer

* loads
* The transmit chain is a floating 100 ohm across tx_p and tx_n. Its DC and
* common mode return through the buffer's own load coils to vcc.
Rtx tx_p tx_n 100
Xdivider tap_p tap_n clock_p clock_n vcc 0 div_input

* start-up kick
* .noise at xcore.base_p gives 16 pA/rtHz from 24 to 30 GHz (18 pA/rtHz at
* 22 GHz), which is 8 uA rms over the 250 GHz that a 2 ps step carries.
Ikick xcore.base_p 0 dc 0 trrandom(2 2p 0 8u 0)

.control
* one run a tune point, each written to its own raw file
foreach point 0 0.3 0.6 0.9 1.2
  alterparam vtune = $point
  reset
  delete all
  stop after 20000
  tran 0.5p 3.5n 0 0.5p
  write vco_band_{$point}.raw
end
.endc

.end
