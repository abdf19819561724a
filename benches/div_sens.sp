Divide-by-four sensitivity from a 100 ohm sine source

.param fin=25e9 pin_dbm=-6
.param level_p=0 level_n=0

.include ../circuits/div4.sp

* supply ramp
Vcc vcc 0 dc {vdd} pwl(0 0 100p {vdd})

* 100 ohm differential source
* Each side carries half of the open-circuit amplitude 2*sqrt(2*P*100).
Vsource_p source_p 0 sin(0 {sqrt(0.2*10**(pin_dbm/10))} {fin})
Vsource_n source_n 0 sin(0 {-sqrt(0.2*10**(pin_dbm/10))} {fin})
Rsource_p source_p in_p 50
Rsource_n source_n in_n 50

Xdut in_p in_n out_p out_n vcc 0 div4

* board input
* Each pin has 50 fF of pad and reaches the board through a 1 nH bond wire. The
* board's DC block is taken as settled, so each 50 ohm load returns to its pin's
* own operating-point level, ramped in with the supply. A real cap here would still
* be charging, and its droop would add to the swing.
Cpad_p out_p 0 50f
Cpad_n out_n 0 50f
Lbond_p out_p board_p 1n
Lbond_n out_n board_n 1n
Rboard_p board_p level_p 50
Rboard_n board_n level_n 50
Vlevel_p level_p 0 pwl(0 0 100p {level_p})
Vlevel_n level_n 0 pwl(0 0 100p {level_n})

* start-up kick
* half_p keeps its name in the extracted div4, where an inner net would not.
* .noise at xdut.half_p gives 44 pA/rtHz (1 to 16 GHz, tt), which is 15 uA rms
* over the 100 GHz that a 5 ps step carries. The kick keeps the start from
* resting on round-off.
Ikick xdut.half_p 0 dc 0 trrandom(2 5p 0 15u 0)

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

stop after 20000
tran 0.5p 3n 0 1p
write div_sens.raw
.endc

.end
