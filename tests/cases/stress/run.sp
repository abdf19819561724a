* stress flattener case at tt
.include standins.spice
.include cells.spice

* a block defined in the deck itself
.subckt sink out vcc gnd
XQsink out bias emit gnd npn13G2 Nx=2
Remit emit gnd 300
Rbias vcc bias 10k
Rdown bias gnd 10k
.ends sink

Vcc vcc 0 dc 2.5
Vin in 0 dc 1 sin(1 0.4 1e9)
Rload out vcc 1k
Xdut in out vcc gnd amp gain = 2
XSINK out vcc 0 sink

.control
set num_threads=1
stop after 10000
tran 10p 2n
write run.raw
.endc
.end
