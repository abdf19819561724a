VCO output balance at mid tune

.param vtune=0.6

.include vco_loads.sp

Vcc vcc 0 dc {vdd}

.control
save v(tx_p) v(tx_n)
stop after 20000
tran 0.5p 3.5n 0 0.5p
write vco_balance.raw
.endc

.end
