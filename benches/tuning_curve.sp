VCO tuning curve, vtune 0 to 1.2 V in 0.05 V steps

.param vtune=0

.include vco_loads.sp

Vcc vcc 0 dc {vdd}

* saved vectors, written by make saves
.save tx_p tx_n tap_p tap_n i(vtap_p) i(vtap_n)
.save xcore.tune
* end of saved vectors

.control
* delete all drops the .save lines with the last run's stop, and reset loads them again
* one run a tune point, each written to its own raw file
foreach point 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1 1.05 1.1 1.15 1.2
  alterparam vtune = $point
  delete all
  reset
  stop after 20000
  tran 0.5p 3.5n 0 0.5p
  write tuning_{$point}.raw
end
.endc

.end
