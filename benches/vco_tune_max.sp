VCO at the tune pin's absolute maximum, 1.31 V

.param vtune=1.31

.include vco_loads.sp

Vcc vcc 0 dc {vdd}

.control
stop after 20000
tran 0.5p 3.5n 0 0.5p
write vco_tune_max.raw
.endc

.end
