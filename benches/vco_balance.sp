VCO output balance inside the band

* 0.3 V puts the VCO near 25 GHz at tt, well inside 23.8 to 26.2 GHz
.param vtune=0.3

.include vco_loads.sp

Vcc vcc 0 dc {vdd}

* saved vectors, written by make saves
.save tx_p tx_n
* end of saved vectors

.control
stop after 20000
tran 0.5p 3.5n 0 0.5p
write vco_balance.raw
.endc

.end
