* pair extracted
.include cells.spice
Vcc vcc 0 dc 2.5
Vin_p in_p 0 dc 1.2 sin(1.2 0.1 1e9)
Vin_n in_n 0 dc 1.2
Rload_p out_p vcc 1k
Rload_n out_n vcc 1k
Xdut in_p in_n out_p out_n vcc 0 pair
Ikick xdut.xleft_tail 0 dc 0 trrandom(2 5p 0 1u 0)
.control
tran 1p 1n
.endc
.end
