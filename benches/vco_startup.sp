VCO start-up after the supply ramp

* The low end of the tuning range starts slowest.
.param vtune=0

.include vco_loads.sp

Vcc vcc 0 pwl(0 0 100p {vdd})

* saved vectors, written by make saves
.save tx_p tx_n
* end of saved vectors

.control
stop after 30000
tran 0.5p 4n 0 0.5p
write vco_startup.raw
.endc

.end
