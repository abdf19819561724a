VCO tuning range, drive and device stress over vtune

.param vtune=0

.include vco_loads.sp

Vcc vcc 0 dc {vdd}

* saved vectors, written by make saves
.save tx_p tx_n tap_p tap_n i(vtap_p) i(vtap_n)
.save xcore.tune i(vsupply_bias) i(vsupply_vco) clock_n clock_p col_n
.save col_p vbias_cb vbias_core vbias_var vcc_vco xbias.mult
.save xbuffer.clamp xbuffer.emit_tap_n xbuffer.emit_tap_p xbuffer.emit_tx_n xbuffer.emit_tx_p xcore.base_n
.save xcore.base_p xcore.emit_n xcore.emit_p xcore.gate_n1 xcore.gate_n2 xcore.gate_n3
.save xcore.gate_n4 xcore.gate_p1 xcore.gate_p2 xcore.gate_p3 xcore.gate_p4 xdivider.base_n
.save xdivider.base_p xdivider.collector
* end of saved vectors

.control
* delete all drops the .save lines with the last run's stop, and reset loads them again
* one run a tune point, each written to its own raw file
foreach point 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.9 1.2
  alterparam vtune = $point
  delete all
  reset
  stop after 20000
  tran 0.5p 3.5n 0 0.5p
  write vco_band_{$point}.raw
end
.endc

.end
