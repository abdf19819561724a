VCO phase-noise estimate at 1 MHz from 25 GHz, Leeson and tune-path FM terms from .noise

* ngspice has no periodic noise analysis, so the figures of this bench are an
* estimate. The transients give the frequency, the tank swing and KVCO. The
* .ac and .noise runs use the DC operating point at the same tune voltage,
* which stands in for the oscillating one because the tail is resistor-fed and
* its mean current moves by 10 to 30% once the core oscillates (the post
* script prints both). A linear analysis at that point sees the core pair fully
* on, where the oscillator only conducts near the top of each swing, so the
* transistor share is pessimistic. No flicker corner is included, because
* .noise near 25 GHz can't show how much 1/f noise the core upconverts. The
* post script prints the base-current 1/f corner beside the figure instead.

.param vtune=0.3

.include vco_loads.sp

Vcc vcc 0 dc {vdd}

* test current across the tank, into base_p
Itank xcore.base_n xcore.base_p dc 0 ac 1

* mean varactor gate
* Each varactor follows tune minus its gate, so the control voltage for the FM
* term is v(xcore.tune) minus the mean of the two gates.
Egate_p gate_half 0 xcore.gate_p 0 0.5
Egate_n gate_mean gate_half xcore.gate_n 0 0.5

.control
* search pair
* The 25 GHz point is found on the chord of these two points, which lie on the
* steep part of the curve at tt and bracket 25 GHz there.
alterparam vtune = 0.3
reset
save v(tx_p) v(tx_n)
stop after 20000
tran 0.5p 3.5n 0 0.5p
meas tran search_low_first when v(tx_p)=v(tx_n) rise=1 td=2.7n > /dev/null
meas tran search_low_last when v(tx_p)=v(tx_n) rise=17 td=2.7n > /dev/null
let search_low_ghz = 16 / (search_low_last - search_low_first) / 1e9
set search_low = "$&search_low_ghz"

alterparam vtune = 0.5
reset
save v(tx_p) v(tx_n)
stop after 20000
tran 0.5p 3.5n 0 0.5p
meas tran search_high_first when v(tx_p)=v(tx_n) rise=1 td=2.7n > /dev/null
meas tran search_high_last when v(tx_p)=v(tx_n) rise=17 td=2.7n > /dev/null
let search_high_ghz = 16 / (search_high_last - search_high_first) / 1e9
set search_high = "$&search_high_ghz"

* tune point for 25 GHz, inside the band bench's range
let setting = 0.3 + 0.2 * (25 - $search_low) / ($search_high - $search_low)
if setting < 0.05
  let setting = 0.05
end
if setting > 1.15
  let setting = 1.15
end
let below = setting - 0.05
let above = setting + 0.05
set setting = "$&setting"
set below = "$&below"
set above = "$&above"

* pair around 25 GHz
alterparam vtune = $below
reset
save v(tx_p) v(tx_n) v(xcore.base_p) v(xcore.base_n) v(xcore.tune) v(xcore.emit_p) v(xcore.emit_n)
stop after 20000
tran 0.5p 3.5n 0 0.5p
write vco_noise_below.raw

alterparam vtune = $above
reset
save v(tx_p) v(tx_n) v(xcore.base_p) v(xcore.base_n) v(xcore.tune) v(xcore.emit_p) v(xcore.emit_n)
stop after 20000
tran 0.5p 3.5n 0 0.5p
write vco_noise_above.raw

* small-signal runs at the point itself
* The noise plots are written as ascii, because their per-device vectors
* carry spaces in their names.
alterparam vtune = $setting
reset
set filetype=ascii

op
write vco_noise_op.raw

ac lin 101 20g 30g
write vco_noise_ac.raw v(xcore.base_p) v(xcore.base_n)

noise v(xcore.base_p, xcore.base_n) Itank lin 41 20g 30g 1
setplot previous
write vco_noise_tank.raw

noise v(xcore.tune, gate_mean) Itank lin 2 1meg 1.01meg 1
setplot previous
write vco_noise_fm.raw
.endc

.end
