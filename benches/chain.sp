Whole Fleqo chain from a supply ramp

.param vtune=0
.param level_p=0 level_n=0

.include ../circuits/fleqo.sp

* supply ramp, with the tune voltage rising alongside
Vcc vcc 0 dc {vdd} pwl(0 0 100p {vdd})
Vtune tune_source 0 dc {vtune} pwl(0 0 100p {vtune})
Rtune tune_source vtune 1k
Ctune vtune 0 5p

Xchip vtune tx_p tx_n out_p out_n vcc 0 fleqo

* transmit chain input, floating 100 ohm
Rtx tx_p tx_n 100

* board input
* The board's DC block is taken as settled: each 50 ohm load returns to its pin's
* own operating-point level, ramped in with the supply.
Rboard_p out_p level_p 50
Rboard_n out_n level_n 50
Vlevel_p level_p 0 pwl(0 0 100p {level_p})
Vlevel_n level_n 0 pwl(0 0 100p {level_n})

* start-up kicks
* Sized from .noise at each node: 16 pA/rtHz at the VCO base over the 250 GHz of a
* 2 ps step, and 42 pA/rtHz at the first master's output over the 100 GHz of a 5 ps step.
Ikick_vco xchip.xcore.base_p 0 dc 0 trrandom(2 2p 0 8u 0)
Ikick_div xchip.xdiv.xfirst.m_p 0 dc 0 trrandom(2 5p 0 14u 0)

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

stop after 40000
tran 0.5p 6n 0 0.5p
write chain.raw
.endc

.end
