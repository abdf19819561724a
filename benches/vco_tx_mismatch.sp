VCO into a TX load of VSWR 1.5 at four phases

* Each reactance is an ideal L or C sized for 40 ohm at 25 GHz (255 pH, 159 fF),
* in series with 100 ohm. The resistive phases keep vco_loads.sp's negligible L and C.
* Every run holds its time step to 0.4 ps. At 0.5 ps the run at +j40 ohm,
* vtune 1.2 V and fast_cold stopped with a time step too small as the cascode
* came out of saturation at the crest of its swing.
.param vtune=0

.include vco_loads.sp

Vcc vcc 0 dc {vdd}

* saved vectors, written by make saves
.save tx_n tx_p vbias_cb xbuffer.emit_tx_n xbuffer.emit_tx_p
* end of saved vectors

.control
* delete all drops the .save lines with the last run's stop, and reset loads them again
foreach point 0 0.6 1.2
  alterparam vtune = $point

  alterparam tx_ohm = 67
  alterparam tx_henry = 1f
  alterparam tx_farad = 1n
  delete all
  reset
  stop after 20000
  tran 0.5p 3.5n 0 0.4p
  write vco_tx_mismatch_67_{$point}.raw

  alterparam tx_ohm = 150
  delete all
  reset
  stop after 20000
  tran 0.5p 3.5n 0 0.4p
  write vco_tx_mismatch_150_{$point}.raw

  alterparam tx_ohm = 100
  alterparam tx_henry = 254.6p
  delete all
  reset
  stop after 20000
  tran 0.5p 3.5n 0 0.4p
  write vco_tx_mismatch_plus40_{$point}.raw

  alterparam tx_henry = 1f
  alterparam tx_farad = 159.2f
  delete all
  reset
  stop after 20000
  tran 0.5p 3.5n 0 0.4p
  write vco_tx_mismatch_minus40_{$point}.raw
end
.endc

.end
