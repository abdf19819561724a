VCO tuning range, drive and device stress over vtune

.param vtune=0

.include vco_loads.sp

Vcc vcc 0 dc {vdd}

.control
* one run a tune point, each written to its own raw file
foreach point 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.9 1.2
  alterparam vtune = $point
  reset
  delete all
  stop after 20000
  tran 0.5p 3.5n 0 0.5p
  write vco_band_{$point}.raw
end
.endc

.end
