Whole Fleqo chain from a supply ramp

.param vtune=0
.param level_p=0 level_n=0

.include ../circuits/fleqo.sp

* supply ramp
Vcc vcc 0 dc {vdd} pwl(0 0 100p {vdd})

* loop-filter stand-in and bond wire
* A PLL can hold vtune anywhere before the supply comes up, so the tune voltage
* is at its setting from t = 0: the operating point charges the stand-in for a
* 1 MHz loop filter (shunt capacitor and zero resistor, with a stiff source in
* place of its large capacitor).
Vtune tune_source 0 dc {vtune}
Rloop tune_source loop 1k
Cloop loop 0 330p
Lbond loop vtune 1n

Xchip vtune tx_p tx_n out_p out_n vcc 0 fleqo

* transmit chain input, floating 100 ohm
Rtx tx_p tx_n 100

* board input
* Each pin has 50 fF of pad and reaches the board through a 1 nH bond wire. The
* board's DC block is taken as settled: each 50 ohm load returns to its pin's
* own operating-point level, ramped in with the supply.
Cpad_p out_p 0 50f
Cpad_n out_n 0 50f
Lbond_p out_p board_p 1n
Lbond_n out_n board_n 1n
Rboard_p board_p level_p 50
Rboard_n board_n level_n 50
Vlevel_p level_p 0 pwl(0 0 100p {level_p})
Vlevel_n level_n 0 pwl(0 0 100p {level_n})

* start-up kicks
* Sized from .noise at each node: 16 pA/rtHz at the VCO base over the 250 GHz of a
* 2 ps step, and 44 pA/rtHz at the first divide-by-two's output over the 100 GHz of a
* 5 ps step. half_p is a net of div4 itself, so it keeps its name once div4 is extracted.
Ikick_vco xchip.xcore.base_p 0 dc 0 trrandom(2 2p 0 8u 0)
Ikick_div xchip.xdiv.half_p 0 dc 0 trrandom(2 5p 0 15u 0)

.control
* pin levels with the loads lifted
alter Rboard_p 1e12
alter Rboard_n 1e12
op
let pin_p = v(out_p)
let pin_n = v(out_n)
alterparam level_p = $&pin_p
alterparam level_n = $&pin_n
reset

* The time step is held to 0.4 ps: at 0.5 ps the run at fast_hot and vtune 1.2 V
* stopped with a time step too small as the TX cascode came out of saturation.
stop after 40000
tran 0.5p 6n 0 0.4p
write chain.raw
.endc

.end
