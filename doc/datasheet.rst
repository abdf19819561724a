Fleqo datasheet
===============

Fleqo is a 24 GHz local-oscillator source for a radar sensor chip in IHP SG13G2. A
differential Colpitts VCO, tuned by MOS varactors from one tune pin, drives the
transmit chain through a common-base cascode. The cascode is split, and a fifth of its
current goes to a tap that feeds a static divide-by-four. The divider's 6 GHz output
leaves through a 50 ohm driver for the board's PLL synthesizer, which closes the loop
through the tune pin.

::

             +-------------------------------------------------------------------+
             |  fleqo                                                            |
             |                                                                   |
    vtune ---+--[93 ohm]--+--> vco_core ===> vco_buffer =========================+===> tx_p, tx_n
             |            |    Colpitts,     split common-base  ||               |     100 ohm differential
             |        [4.4 pF] tail R,       cascode            || tap_p, tap_n  |
             |            |    varactors                        ||               |
             |           gnd                                    \/               |
             |            div4: div_input --> div2 --> div2 --> out_driver ======+===> out_p, out_n
             |                  100 ohm       ECL      ECL      50 ohm           |     50 ohm a side
             |                                                                   |
             +-------------------------------------------------------------------+
                vcc 2.5 V, gnd

The divider (div4) is drawn, and every divider figure below was simulated on its
extracted layout. The VCO core and its buffer are not drawn yet. Their figures come
from the schematic, with the coils as lumped models with a Q of 15 at 25 GHz.

Pins
----

These are the pins of the top subcircuit, fleqo.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Type
     - Description
   * - vtune
     - input
     - Tune voltage from the PLL's loop filter, 0 to 1.2 V. The frequency rises with
       vtune. On chip the pin passes 93 ohm of rppd into 4.4 pF of cmim at the
       varactors.
   * - tx_p, tx_n
     - output
     - VCO output to the transmit chain, into 100 ohm differential. These are the
       collectors of the TX cascode, returned to vcc through an on-chip
       centre-tapped coil, so they sit at vcc. The load must float between them or
       be AC-coupled.
   * - out_p, out_n
     - output
     - Divided output, a quarter of the VCO frequency, from a CML pair with 50 ohm
       back-termination on each side. Each side drives 50 ohm through a DC block.
   * - vcc
     - supply
     - 2.5 V.
   * - gnd
     - ground
     - Ground and substrate.

Absolute maximum ratings
------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - Parameter
     - Min
     - Max
     - Unit and note
   * - Supply, vcc
     - 0
     - 2.625
     - V
   * - Tune pin, vtune, at any time, power-up and loss of lock included
     - 0
     - 1.32
     - V, the sg13_lv limit of the varactors' source and drain to the substrate

The varactors' source and drain sit at the tune pin's DC level, so the tune pin has
no more headroom than the lv MOS itself. There is no clamp on chip. A clamp that leaks
under 1 uA at 1.2 V at fast_hot would still have to hold 1.32 V against a rail at
slow_cold, which needs four decades of current within 0.12 V, and no junction clamp
gives that across the corners. The board must therefore keep vtune at or below
1.32 V by itself, for example with a charge pump supplied at or below 1.3 V, or with
an external clamp where the charge pump runs from a higher rail. Note that a charge
pump out of lock drives the pin to its own rail, and a 2.5 V rail puts about 1.85 V
from the varactors' source and drain to their gates.

The vco_tune_max bench holds vtune at 1.32 V at every corner and checks every device
against its limit (results):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - At vtune = 1.32 V, worst corner
     - Measured
     - Limit
     - Row
   * - Largest varactor voltage, V
     -
     - at most 1.32
     - tune_max_varactor
   * - Largest voltage across any sg13_lv device, V
     -
     - at most 1.32
     - tune_max_vmos
   * - Largest npn13G2 collector-emitter voltage, V
     -
     - at most 1.6
     - tune_max_vce

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vcc
     - 2.375
     - 2.5
     - 2.625
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Tune voltage, vtune
     - 0
     -
     - 1.2
     - V
   * - TX load, floating across tx_p and tx_n
     -
     - 100
     -
     - ohm
   * - Output load on out_p and on out_n, through a DC block
     -
     - 50
     -
     - ohm
   * - Input level at the divider, from the tap
     - -6
     -
     -
     - dBm

Every figure is taken at five corners, which span the supply and temperature ranges
above together with the kit's process corners:

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 35

   * - Corner
     - MOS
     - vcc (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 2.5
     - 27
     - typical
   * - slow_cold
     - ss
     - 2.375
     - -20
     - wcs
   * - slow_hot
     - ss
     - 2.375
     - 85
     - wcs
   * - fast_cold
     - ff
     - 2.625
     - -20
     - bcs
   * - fast_hot
     - ff
     - 2.625
     - 85
     - bcs

Electrical characteristics
--------------------------

Min and Max are the least and greatest value over the five corners, with the corner
in brackets, and Typ is the tt value. Where a row holds several settings (tune points
or input frequencies), each column gives the span over them. The Limit column names
the specification's limit, or the project's own where it says so. The runs are:

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Run
     - What was run
   * - results
     - ``make results`` on commit 04cf98e: ``signoff run`` on ``signoff/fleqo.toml``
       and on ``signoff/div4.toml``, whose tables are in ``doc/results``. Figures that
       a bench prints beside its rows (KVCO, tap power, tail current) are from the
       same runs' logs.
   * - tuning
     - ``make tuning-curve``: the schematic VCO from 0 to 1.2 V in 0.05 V steps at tt,
       slow_hot and fast_cold (``doc/tuning_curve.csv``).
   * - sensitivity
     - ``make sensitivity-curve``: the bisection search on the extracted div4 from
       10 to 50 GHz at tt and slow_hot (``doc/sensitivity_curve.csv``).
   * - div-free
     - ``make div-free`` on commit 13dc501: ``signoff sim`` of div_free
       (``benches/curves.toml``) on the extracted div4 at the five corners.

VCO and buffer, schematic:

.. list-table::
   :header-rows: 1
   :widths: 30 15 12 15 14 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Run
   * - Lowest frequency (vtune 0 V), GHz
     - 21.65 (slow_hot)
     - 22.51
     - 23.34 (fast_cold)
     - at most 23.8
     - results
   * - Highest frequency (vtune 1.2 V), GHz
     - 26.71 (slow_hot)
     - 28.08
     - 29.09 (fast_cold)
     - at least 26.2
     - results
   * - KVCO, steepest over 0.05 V steps, GHz/V
     - 13.9 (fast_cold)
     - 14.7
     - 15.7 (slow_hot)
     -
     - tuning
   * - TX power into 100 ohm differential, least over the five tune points, dBm
     - +2.60 (slow_hot), +2.55 over 25 tune points
     - +5.18
     - +7.13 (fast_cold)
     - at least +2
     - results, tuning
   * - Tap's available power at the divider, least over the tune points, dBm
     -
     -
     -
     - at least -5 (project)
     - results
   * - Core tail current per side, oscillating at vtune 0.6 V, mA
     - 6.81 (slow_hot)
     - 8.92
     - 11.51 (fast_cold)
     -
     - results
   * - TX outputs from antiphase, 20 mismatch runs at tt, degrees
     -
     - 1.24 (worst run)
     -
     - at most 3
     - results
   * - Time to 90% of the final amplitude after a 100 ps supply ramp, vtune 0 V, ns
     - 1.87 (slow_cold)
     -
     - 2.12 (slow_hot)
     - at most 3, slow corners
     - results
   * - Largest npn13G2 collector-emitter voltage, V
     - 1.20 (slow_hot)
     - 1.32
     - 1.51 (fast_cold)
     - at most 1.6
     - results
   * - Largest varactor voltage, V
     - 1.20
     - 1.20
     - 1.20
     - at most 1.32
     - results

Divider, extracted layout, from a 100 ohm differential sine source at -6 dBm:

.. list-table::
   :header-rows: 1
   :widths: 30 15 12 15 14 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Run
   * - Division ratio at 23.8, 25.0 and 26.2 GHz
     - 3.9998
     - 4.0000 to 4.0004
     - 4.0004
     - 3.99 to 4.01
     - results
   * - Division ratio, 20 mismatch runs at tt
     - 3.9997
     -
     - 4.0005
     - 3.99 to 4.01
     - results
   * - Output swing per side into 50 ohm, mVpp
     - 301.0 (slow_hot)
     - 368.7 to 373.1
     - 441.0 (fast_cold)
     - at least 250
     - results
   * - Latch output common mode from its input's, mV
     -
     - 0.43
     - 1.0 (slow_hot), 6.0 over 20 mismatch runs
     - at most 50 (project)
     - results
   * - Largest npn13G2 collector-emitter voltage, V
     - 1.24
     - 1.37
     - 1.48 (slow_cold), 1.49 from 0 dBm
     - at most 1.6
     - results
   * - Least NMOS tail drain-source voltage, V
     - 0.34 (slow_cold)
     - 0.53
     -
     - at least 0.25 (project)
     - results

Whole chain, schematic VCO driving the extracted divider from a 100 ps supply ramp, at
vtune 0 and 1.2 V:

.. list-table::
   :header-rows: 1
   :widths: 30 15 12 15 14 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Run
   * - Division ratio
     - 3.9997 (slow_hot)
     - 4.0000 and 4.0003
     - 4.0003
     - 3.99 to 4.01
     - results
   * - VCO frequency at vtune 0 V, GHz
     - 21.61
     -
     - 23.33
     -
     - results
   * - VCO frequency at vtune 1.2 V, GHz
     - 26.73
     - 28.09
     - 29.09
     -
     - results
   * - Supply power, mW
     -
     - 136.5 and 138.4
     -
     - at most 200, tt
     - results
   * - Largest npn13G2 collector-emitter voltage, V
     - 1.30 (slow_hot)
     - 1.40 and 1.36
     - 1.54 (fast_cold)
     - at most 1.6
     - results
   * - Largest varactor voltage, V
     - 0.80 (slow_hot)
     - 0.88 and 1.22
     - 1.28 (fast_cold)
     - at most 1.32
     - results
   * - Settled ripple at the varactors, peak to peak, mV
     - 5.0 (slow_hot)
     - 19.5 and 6.7
     - 23.2 (fast_cold)
     - at most 40 (project)
     - results

The output frequency is a quarter of the VCO frequency, so 5.40 to 7.27 GHz over the
corners and the tune range. At 138.4 mW the chain draws 55.4 mA from 2.5 V.

Tuning gain
-----------

The PLL's loop gain holds KVCO, and the loop must stay stable wherever the curve
leaves it. The table gives the local KVCO from neighbouring 0.05 V points of the
tuning curve at tt and at the two corners that set the band's edges, slow_hot (the
lowest top edge) and fast_cold (the highest bottom edge). The PLL compares the divided
output, so its phase detector sees a quarter of these figures in hertz per volt.

.. list-table:: Local KVCO against vtune, GHz/V (tuning)
   :header-rows: 1

   * - vtune, V
     - tt
     - slow_hot
     - fast_cold
   * - 0.1
     -
     -
     -
   * - 0.2
     -
     -
     -
   * - 0.3
     -
     -
     -
   * - 0.4
     -
     -
     -
   * - 0.5
     -
     -
     -
   * - 0.6
     -
     -
     -
   * - 0.8
     -
     -
     -
   * - 1.0
     -
     -
     -
   * - 1.2
     -
     -
     -

Inside 23.8 to 26.2 GHz the local KVCO at 25 GHz must stay at or below 9 GHz/V and
the ratio of the largest to the least local KVCO at or below 3 (rows kvco and
kvco_ratio, vco_band at every corner, results).

Pushing
-------

Pushing is the VCO's frequency change per volt of vcc. It matters because supply
noise reaches the carrier through it as FM, just as tune noise does through KVCO.
The vco_pushing bench runs the VCO at vcc +-2% at each tune point inside the band and
prints the largest slope in magnitude (row pushing, at most 0.4 GHz/V, results).

.. list-table:: Pushing, worst tune point inside the band (results)
   :header-rows: 1

   * - Corner
     - Pushing, GHz/V
     - At vtune, V
   * - tt
     -
     -
   * - slow_cold
     -
     -
   * - slow_hot
     -
     -
   * - fast_cold
     -
     -
   * - fast_hot
     -
     -

As an example, 0.4 GHz/V with 20 nV/sqrt(Hz) on vcc at 1 MHz, a plain LDO, gives a
supply term of -105 dBc/Hz at 1 MHz from the carrier. The first design pushed
-3.1 GHz/V at vtune 0.3 V at tt, because its varactor gate bias was a divider of vcc.

Divider without input
---------------------

While the VCO is off, the divider runs free and the board's PLL sees its output.
The div_free bench holds the extracted div4 with its inputs terminated by the tap's
100 ohm at 0 V and no signal, with the same start-up kick as div_sens, and takes each
output through 1 nH of bond wire and 50 fF of pad into the board's 50 ohm. Figures are
taken from 2 to 5 ns after a 100 ps supply ramp.

.. list-table:: Free-running output at the board's 50 ohm (div-free)
   :header-rows: 1

   * - Corner
     - Frequency, GHz
     - Swing per side, mVpp (p, n)
     - Fundamental per side, mV peak (p, n)
   * - tt
     - 5.88
     - 335, 334
     - 191, 192
   * - slow_cold
     - 5.26
     - 280, 279
     - 161, 161
   * - slow_hot
     - 4.98
     - 273, 273
     - 156, 156
   * - fast_cold
     - 6.78
     - 398, 397
     - 225, 225
   * - fast_hot
     - 6.60
     - 388, 388
     - 219, 219

The band divided by four is 5.95 to 6.55 GHz. The free-running output lies 70 MHz
below it at tt and 50 MHz above it at fast_hot, with nearly the full swing of a
divided output. A PLL that counts its input before the VCO has started therefore
sees a strong signal close to its target, and its lock detector must not be trusted
until the VCO runs.

Power budget
------------

Each interface's need is set against the worst figure measured for it.

.. list-table::
   :header-rows: 1
   :widths: 22 22 22 12 22

   * - Interface
     - Needed
     - Measured, worst
     - Margin
     - Source and run
   * - Supply
     - at most 200 mW at tt
     - 138.4 mW (tt, vtune 1.2 V)
     - 61.6 mW
     - schematic VCO, extracted div4, results
   * - VCO to the transmit chain, 100 ohm differential
     - at least +2 dBm
     - +2.60 dBm (slow_hot)
     - 0.60 dB
     - schematic, results
   * - Tap to divider, as available power from 100 ohm, against the project's level
     - at least -5 dBm (project)
     -
     -
     - schematic, results
   * - Tap to divider, as available power from 100 ohm, against the divider's threshold S(f)
     - S(f) at 23.8, 25 and 26.2 GHz, highest over the corners
     -
     -
     - extracted div4 (model bench), schematic VCO, results
   * - Divider to the board, 50 ohm a side
     - at least 250 mVpp a side
     - 301.0 mVpp (slow_hot)
     - 51 mV (1.6 dB)
     - extracted, results
   * - Tune pin, settled ripple at the varactors
     - at most 40 mV peak to peak (project)
     - 23.2 mV (chain, fast_cold, vtune 0 V)
     - 16.8 mV
     - schematic VCO, extracted div4, results

The tap's figure is the available power of a 100 ohm source that would give the same
differential voltage at the divider's pins, which is how the divider's sensitivity
is defined. The divider's input is not a plain 100 ohm, because 0.2 pF sits in
series with each 50 ohm termination (about 51 - j33 ohm a side), so the older figure
of the pin voltage squared over 2 x 100 ohm read 1.4 to 1.9 dB high. Taken that way,
the first design's slow_hot tap of -5.15 dBm was about -6.3 dBm available, below the
specified -6 dBm. The revision asks for at least -5 dBm at every corner.

The divider's threshold is the lowest input level from which it divides by four and
stays locked to its input. The model bench searches it at 25 GHz by bisection from
-64 to 0 dBm to 1 dB, and at 23.8 and 26.2 GHz from a bracket of +-12 dB around the
25 GHz result to 1.5 dB. At tt the first design divided from -48, -37 and -32 dBm at
23.8, 25.0 and 26.2 GHz, and at slow_hot from -24, -21 and -19 dBm (sensitivity).

Tune pin
--------

The tune pin takes 0 to 1.2 V. Inside vco_core it passes 93 ohm of rppd into 4.4 pF of
cmim at the varactors, which hold the varactors' source and drain and damp the 1 nH
bond wire (damping ratio 3.1, corner 390 MHz). The corner is far above any PLL loop
bandwidth, so the board needs only its own loop filter. The varactor channels add 80
to 360 fF each over the tune range by their design values, so the loop filter sees
about 4.6 to 5.1 pF behind 93 ohm. The series resistor is kept under 100 ohm because
its thermal noise frequency-modulates the VCO.

Every VCO testbench and the chain feed the pin through a 1 nH bond wire from a
stand-in for a 1 MHz loop filter (1 kohm into 330 pF, charged by the operating point),
so the pin holds its setting from power-up. With that source the tune voltage at the
varactors sits 0.14 mV from its setting in the chain at tt and 1.2 V (results).

Once the VCO runs, the tune node carries a ripple at twice the VCO frequency, which is
the varactors' common-mode current in the 4.4 pF. It is 5.0 to 23.2 mV peak to peak
over the corners, largest at vtune 0 V (results). It distorts the carrier rather than
making a spur, and averaged over each VCO period it is under 0.4 mV (design notes, Tune
port). The board must not add a slow ripple of its own, because any voltage on vtune
moves the frequency by KVCO, up to 15.7 MHz for each millivolt (15.7 GHz/V at
slow_hot and 0.3 V, tuning).

Plots
-----

.. figure:: tuning_curve.png

   VCO frequency, TX drive and KVCO against vtune, from ``make tuning-curve`` on the
   schematic VCO.

.. figure:: sensitivity_curve.png

   Divider threshold against input frequency, from ``make sensitivity-curve`` on the
   extracted div4.

.. figure:: output_waveform.png

   Voltage across each 50 ohm load at tt, 25 GHz in, -6 dBm, from ``make
   output-waveform`` (``signoff sim`` of div_sens on the extracted div4). Each load
   returns to its pin's operating-point level, as through a settled DC block.

.. figure:: div4_layout.png

   The drawn div4, from ``make layout-png``. The signal runs from in_p and in_n on the
   left to out_p and out_n on the right.

The drawn divider is 28,417 um2 with 942 fF of extracted wiring. It is DRC clean and
matches its schematic in LVS with 100 devices (results).

Model
-----

A real-number SystemVerilog model, ``model/fleqo_model.sv``, stands in for the
transistors in a system testbench, for records too long for ngspice such as a PLL's
acquisition. It gives the VCO's frequency, its TX amplitude and the tap's available
power against vtune, and a divide-by-four that counts only while the tap's power is
at or above the divider's threshold S(f) at the VCO's frequency. The frequency is the
tank equation f = 1/(2π·sqrt(L·(C0 + Σ Cc_k·Cv_k/(Cc_k + Cv_k)))), summed over the
varactor slices (up to four), where Cc_k is a slice's coupling capacitor and Cv_k its
C-V averaged over its own RF swing about its own gate level. The amplitudes are
straight lines between vtune 0 and 1.2 V. S(f) is the threshold found at 23.8, 25 and
26.2 GHz at the same corner, linear in dB between those frequencies and held at the
end values outside them. For example, with -48, -37 and -32 dBm at the three
frequencies, S(24.4 GHz) is -42.5 dBm and S(28 GHz) is -32 dBm.

Every parameter comes from the model bench, which simulates the VCO, each varactor slice and
the extracted divider at one corner and fits L and C0 from the runs at vtune 0 and
1.2 V alone. An integrator runs ``make model CORNER=tt`` (any of the five corners),
which runs the model bench through signoff, writes ``build/model/params_tt.txt``,
builds the model with Verilator and prints its frequency, amplitude and division
from 0 to 1.2 V. In a testbench the model reads its parameter file from the plusarg
``+fleqo_params=FILE`` and stops when a parameter is missing.

.. list-table:: Model against the transistor VCO at tune points the fit does not use (results)
   :header-rows: 1

   * - Corner
     - 0.15 V
     - 0.3 V
     - 0.6 V
     - TX amplitude, worst
   * - tt
     - +0.24%
     - -0.26%
     - +0.97%
     - 3.9%
   * - slow_cold
     - -0.02%
     - +1.04%
     - -0.11%
     - 5.2%
   * - slow_hot
     - +0.27%
     - +0.45%
     - +0.05%
     - 4.3%
   * - fast_cold
     - +0.18%
     - -1.13%
     - +0.22%
     - 2.6%
   * - fast_hot
     - +0.14%
     - -0.30%
     - -0.46%
     - 3.4%

The specification's limit on the frequency is 1.5%, and the worst is 1.13% at
fast_cold and 0.3 V, in the steepest part of the tuning curve.

.. list-table:: Divider threshold S(f) that the model holds, dBm available from 100 ohm (results)
   :header-rows: 1

   * - Corner
     - 23.8 GHz
     - 25 GHz
     - 26.2 GHz
   * - tt
     -
     -
     -
   * - slow_cold
     -
     -
     -
   * - slow_hot
     -
     -
     -
   * - fast_cold
     -
     -
     -
   * - fast_hot
     -
     -
     -

Rows model_threshold_low, model_threshold and model_threshold_high hold each of the
three at or below -6 dBm.

Phase noise
-----------

Phase noise is an estimate. ngspice has no periodic noise analysis and its devices
are silent in a transient, so the vco_noise testbench adds three contributors, each
worked out from small-signal runs near 25 GHz:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Contributor
     - How it is found
   * - Leeson
     - Q and the noise factor from .ac and .noise of the tank at its operating point,
       the carrier from a transient, and Leeson's expression.
   * - Control path
     - The FM term KVCO²·S_v/(2 fm²), where S_v is the noise on the varactors'
       control voltage (tune against the mean of the gates) from one .noise at
       1 MHz. Every resistor on that voltage counts: the series tune resistor, the
       gate feed and the source of the gate bias.
   * - Supply
     - The same FM expression with the pushing in place of KVCO and 20 nV/sqrt(Hz)
       on vcc at 1 MHz, a plain LDO.

.. list-table:: Phase-noise estimate at 1 MHz from 25 GHz, schematic VCO (results)
   :header-rows: 1

   * - Corner
     - Estimate
     - Leeson
     - Control path
     - Supply
     - KVCO at 25 GHz
     - Loaded Q
   * - tt
     -
     -
     -
     -
     -
     -
   * - slow_cold
     -
     -
     -
     -
     -
     -
   * - slow_hot
     -
     -
     -
     -
     -
     -
   * - fast_cold
     -
     -
     -
     -
     -
     -
   * - fast_hot
     -
     -
     -
     -
     -
     -

The stretch goal is -95 dBc/Hz at every corner, planned as -98.5 dBc/Hz for the
Leeson term and -98.5 dBc/Hz for the control path and the supply together. The
first design's estimate was -83.1 to -85.0 dBc/Hz (commit 04cf98e), set by the FM
noise of its varactor gate bias divider. The stretch goal gates nothing. The design
notes (Phase-noise estimate) give the budget of each resistor.

Limitations
-----------

The VCO and buffer figures hold for the schematic only. The coils are lumped models,
the TX coil's coupling of 0.7 is an estimate for a symmetric centre-tapped spiral, and
the base coil must be drawn as two spirals. At the fast and cold corners the VCO core
runs into quasi-saturation at the top of each swing, which costs nothing in the rows
above but matters for phase noise.
