VCO frequency pushing, vcc 2% above and below the corner's supply across the steep part of the tuning curve

.param vtune=0.3
.param supply_scale=1

.include vco_loads.sp

Vcc vcc 0 dc {vdd * supply_scale}

* saved vectors, written by make saves
.save tx_p tx_n vcc
* end of saved vectors

.control
* delete all drops the .save lines with the last run's stop, and reset loads them again
* The band lies between vtune 0 and about 0.7 V at every corner. The post
* script counts the points whose frequency falls inside 23.8 to 26.2 GHz.
foreach point 0.1 0.2 0.3 0.4 0.5 0.6
  foreach scale 0.98 1.02
    alterparam vtune = $point
    alterparam supply_scale = $scale
    delete all
    reset
    stop after 20000
    tran 0.5p 3.5n 0 0.5p
    write vco_pushing_{$point}_{$scale}.raw
  end
end
.endc

.end
