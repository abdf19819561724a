VCO phase-noise estimate at 1 MHz from 25 GHz: Leeson, control-path FM, supply and bias-node terms

* This deck holds the circuit only. The command bench (fleqo.benches.vco_noise)
* adds a gate current source for every varactor slice that it finds in the
* netlist and one into each bias node of the core (vbias_core and vbias_cb),
* the weighted control voltage and the analyses, and runs it at the tune
* points that it searches for.
*
* ngspice has no periodic noise analysis, so the figures are an estimate. The
* transients give the frequency, the tank swing, KVCO, each slice's share of
* KVCO, each bias node's frequency slope and the pushing. The .ac and .noise
* runs use the DC operating point at the same tune voltage, which stands in
* for the oscillating one because the
* tail is resistor-fed and its mean current moves by 10 to 30% once the core
* oscillates (the post script prints both). A linear analysis at that point
* sees the core pair fully on, where the oscillator only conducts near the top
* of each swing, so the transistor share is pessimistic. No flicker corner is
* included, because .noise near 25 GHz can't show how much 1/f noise the core
* upconverts. The base-current 1/f corner is printed beside the figure instead.
*
* The supply term assumes 20 nV/rtHz on vcc at 1 MHz, a plain LDO, times the
* pushing measured here at vcc 2% either side of the corner's supply.

.param vtune=0.3
.param supply_scale=1

.include vco_loads.sp

Vcc vcc 0 dc {vdd * supply_scale}

* test current across the tank, into base_p
Itank xcore.base_n xcore.base_p dc 0 ac 1

.end
