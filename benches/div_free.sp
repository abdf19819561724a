Divide-by-four running free with its input terminated and no signal

.param level_p=0 level_n=0

.include ../circuits/div4.sp

* KLU, as in div_sens
.options klu

* supply ramp
Vcc vcc 0 dc {vdd} pwl(0 0 100p {vdd})

* the tap's 100 ohm source with the VCO off
Rsource_p in_p 0 50
Rsource_n in_n 0 50

Xdut in_p in_n out_p out_n vcc 0 div4

* bond wire and pad to the board
Cpad_p out_p 0 50f
Cpad_n out_n 0 50f
Lbond_p out_p board_p 1n
Lbond_n out_n board_n 1n

* board input
* As in div_sens, both 50 ohm loads return to the pins' common operating-point level.
Rboard_p board_p level_p 50
Rboard_n board_n level_n 50
Vlevel_p level_p 0 pwl(0 0 100p {level_p})
Vlevel_n level_n 0 pwl(0 0 100p {level_n})

* start-up kick
* The same seeded kick on half_p as in div_sens. Without it the balanced divider
* would rest in its metastable state and show no free-running output at all.
Ikick xdut.half_p 0 dc 0 trrandom(2 5p 0 15u 0)

* saved vectors, written by make saves
.save board_p board_n level_p level_n
* end of saved vectors

.control
* pin levels with the loads lifted
alter Rboard_p 1e12
alter Rboard_n 1e12
op
* The latches rest in one state at the operating point, which can hold the pins
* a few hundred millivolts apart under mismatch. A settled DC block carries no
* current, and each pin of a square output averages to the pins' common level.
let pin_level = (v(board_p) + v(board_n)) / 2
alterparam level_p = $&pin_level
alterparam level_n = $&pin_level
reset

stop after 30000
tran 0.5p 5n 0 1p
write div_free.raw
.endc

.end
