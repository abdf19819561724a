Fleqo datasheet
===============

Fleqo is a 24 GHz local-oscillator source for a radar sensor chip in IHP SG13G2. A
differential Colpitts VCO, tuned by MOS varactors from one tune pin, drives the
transmit chain through a common-base cascode. The cascode is split, and 22% of its
current (two of nine emitter units a side) goes to a tap that feeds a static
divide-by-four. The divider's 6 GHz output leaves through a 50 ohm driver for the
board's PLL synthesizer, which closes the loop through the tune pin.

The VCO's bias block, vco_bias, sets the varactor gate level from a diode-connected
npn13G2, the core base from a Vbe multiplier, and the CB base from the top of the
multiplier's resistor string. Each side's varactor is split into four slices whose
gates sit on four taps of a ladder from the gate reference, each fed through a
centre-tapped coil. The slices switch at different tune voltages, so that the local
KVCO at 25 GHz can stay under 9 GHz/V (row kvco), and the gates see almost no supply
or resistor noise at 1 MHz.

The gate reference, a diode behind 330 ohm, moves by about 2% of a supply step. The
CB base is different, and follows vcc with a gain of 0.95 by design. The TX
collectors sit near vcc through their load coil, so a CB base that held still would
put the whole supply range across the cascode. With the base following vcc, that
range falls on the bias string instead. The frequency shift that the CB base brings
through the collector node is part of the measured pushing (Pushing).

::

             +-------------------------------------------------------------------+
             |  fleqo                                                            |
             |                                                                   |
             |               vco_bias: vbias_var, vbias_core, vbias_cb           |
             |                                                                   |
    vtune ---+--[33 ohm]--+--> vco_core ===> vco_buffer =========================+===> tx_p, tx_n
             |            |    Colpitts,     split common-base  ||               |     100 ohm differential
             |        [4.4 pF] tail R,       cascode            || tap_p, tap_n  |
             |            |    4 varactor                       ||               |
             |           gnd   slices a side                    \/               |
             |            div4: div_input --> div2 --> div2 --> out_driver ======+===> out_p, out_n
             |                  100 ohm       ECL      ECL      50 ohm           |     50 ohm a side
             |                                                                   |
             +-------------------------------------------------------------------+
                vcc 2.5 V, gnd

The divider (div4) is drawn, and every divider figure below was simulated on its
extracted layout. The VCO's bias, core and buffer are not drawn yet. Their figures come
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
     - Tune voltage from the PLL's loop filter, 0 to 1.2 V, absolute maximum 1.31 V.
       The frequency rises with vtune. On chip the pin passes 33 ohm of rppd into
       4.4 pF of cmim at the varactors.
   * - tx_p, tx_n
     - output
     - VCO output to the transmit chain, into 100 ohm differential. These are the
       collectors of the TX cascode, returned to vcc through an on-chip
       centre-tapped coil and a 5.6 ohm feed, so they sit about 0.1 V below vcc. The
       load must float between them or be AC-coupled.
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
     - 1.31
     - V, set by the sg13_lv limit of 1.32 V from the varactors' source and drain to the substrate

The varactors' source and drain sit at the tune node inside vco_core, so the tune pin
has no more headroom than the lv MOS itself. Once the VCO runs, the tune node also
carries 2 to 7 mV of ripple at twice the VCO frequency (the varactors' common-mode
current in the 4.4 pF). With the pin at 1.32 V the source and drain then reach 1.3209
to 1.3221 V, over the limit, and a larger capacitor only shrinks the excess. At
1.31 V the largest is 1.312 V (design notes, Tune pin at 1.32 V), so the absolute
maximum is 1.31 V.

There is no clamp on chip. A clamp that leaks under 1 uA at 1.2 V at fast_hot would
still have to hold 1.31 V against a rail at slow_cold, which needs four decades of
current within about 0.1 V, and no junction clamp gives that across the corners. The
board must keep vtune at or below 1.31 V by itself, either with a charge pump supplied
at or below 1.3 V or with an external clamp where the charge pump runs from a higher
rail. Note that a charge pump out of lock drives the pin to its own rail, and a 2.5 V
rail puts about 1.85 V from the varactors' source and drain to their gates.

The vco_tune_max bench holds the tune pin at 1.31 V at every corner and checks every
device against its limit (results, measured column empty as below):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - At vtune = 1.31 V, worst corner
     - Measured
     - Limit
     - Row
   * - Largest varactor voltage, V
     - 1.3121 (fast_cold)
     - at most 1.32
     - tune_max_varactor
   * - Largest voltage across any sg13_lv device, V
     - 1.3121 (fast_cold)
     - at most 1.32
     - tune_max_vmos
   * - Largest npn13G2 collector-emitter voltage, V
     - 1.5347 (fast_hot)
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
     - The sign-off run of .ci/run on commit f982bea, in which every row was met (its fleqo fault check ended on a full disk): ``signoff run`` on
       ``signoff/fleqo.toml`` and on ``signoff/div4.toml``, whose tables are in
       ``doc/results``. Figures that a bench prints beside its rows (tail current,
       pushing's tune point, the phase-noise contributors) are from the same runs'
       logs.
   * - tuning
     - ``make tuning-curve`` on commit f982bea: the schematic VCO from 0 to 1.2 V in
       0.05 V steps at tt, slow_hot and fast_cold (``doc/tuning_curve.csv``).
   * - sensitivity
     - ``make sensitivity-curve`` on commit 94c6cd5, whose div4 and div_sens are those
       of f982bea, in a clean clone whose only local change was the tuning curve
       that ``make tuning-curve`` had written there just before: the bisection search
       on the extracted div4 from 10 to 50 GHz at tt and slow_hot
       (``doc/sensitivity_curve.csv``).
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
     - 21.74 (slow_hot)
     - 22.41
     - 23.13 (fast_cold)
     - at most 23.8, and 23.33 (project)
     - results
   * - Highest frequency (vtune 1.2 V), GHz
     - 26.81 (slow_hot)
     - 28.24
     - 29.61 (fast_cold)
     - at least 26.2, and 26.72 (project)
     - results
   * - Local KVCO where the tuning curve crosses 25 GHz, GHz/V
     - 7.72 (slow_cold)
     - 7.73
     - 8.65 (fast_hot)
     - at most 9 (project)
     - results
   * - Largest over least local KVCO from 23.8 to 26.2 GHz
     - 1.14 (fast_cold)
     - 1.17
     - 1.67 (slow_hot)
     - at most 3 (project)
     - results
   * - KVCO, steepest over 0.05 V steps, GHz/V
     - 8.61 (slow_hot)
     - 8.83
     - 9.35 (fast_cold)
     -
     - tuning
   * - TX power into 100 ohm differential, least over the ten tune points, dBm
     - 3.84 (slow_hot)
     - 5.96
     - 7.52 (fast_cold)
     - at least +2, and +3 (project)
     - results, tuning
   * - Tap's available power at the divider, least over the tune points, dBm
     - -3.90 (slow_hot)
     - -1.97
     - 0.22 (fast_hot)
     - at least -5 (project)
     - results
   * - Core tail current per side, oscillating at vtune 0.6 V, mA
     - 9.3 (slow_cold)
     - 10.9
     - 12.9 (fast_hot)
     -
     - results
   * - TX outputs from antiphase, 20 mismatch runs at tt, degrees
     - 0.034 (tt)
     -
     - 0.491 (tt)
     - at most 3
     - results
   * - Time to 90% of the final amplitude after a 100 ps supply ramp, vtune 0 V, ns
     - 2.38 (slow_cold)
     -
     - 2.66 (slow_hot)
     - at most 3, slow corners
     - results
   * - Least core collector-emitter voltage, settled, V
     - 0.586 (slow_cold)
     - 0.635
     - 0.693 (fast_hot)
     - at least 0.4 (project)
     - results
   * - Largest core base-collector voltage, settled, V
     - 0.214 (fast_hot)
     - 0.326
     - 0.416 (slow_cold)
     - at most 0.56 (project)
     - results
   * - Largest npn13G2 collector-emitter voltage, V
     - 1.259 (slow_hot)
     - 1.348
     - 1.534 (fast_hot)
     - at most 1.6
     - results
   * - Largest varactor voltage, V
     - 1.201 (slow_hot)
     - 1.202
     - 1.288 (fast_cold)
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
     - 3.9997 (slow_cold)
     - 4.0000 to 4.0003
     - 4.0003 (fast_hot)
     - 3.99 to 4.01
     - results
   * - Division ratio, 20 mismatch runs at tt
     - 3.9996 (tt)
     -
     - 4.0005 (tt)
     - 3.99 to 4.01
     - results
   * - Output swing per side at the board's 50 ohm, behind 1 nH and 50 fF, mVpp
     - 284 (slow_hot)
     - 345 to 346
     - 408 (fast_cold)
     - at least 250
     - results
   * - Latch output common mode from its input's, mV
     - 0.17 (fast_cold)
     - 0.43 to 0.43
     - 1.02 (slow_hot)
     - at most 50 (project)
     - results
   * - Largest npn13G2 collector-emitter voltage, V
     - 1.368 (slow_hot)
     - 1.491 to 1.502
     - 1.579 (slow_cold)
     - at most 1.6
     - results
   * - Least NMOS tail drain-source voltage, V
     - 0.340 (slow_cold)
     - 0.530 to 0.531
     - 0.746 (fast_hot)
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
     - 3.9992 (slow_hot)
     - 4.0001 to 4.0001
     - 4.0001 (slow_cold)
     - 3.99 to 4.01
     - results
   * - VCO frequency at vtune 0 V, GHz
     - 21.73 (slow_hot)
     - 22.42
     - 23.13 (fast_cold)
     -
     - results
   * - VCO frequency at vtune 1.2 V, GHz
     - 26.83 (slow_hot)
     - 28.25
     - 29.62 (fast_cold)
     -
     - results
   * - Supply power, mW
     - 134.3 (slow_cold)
     - 171.0 to 173.8
     - 220.5 (fast_hot)
     - at most 200, tt
     - results
   * - Largest npn13G2 collector-emitter voltage, V
     - 1.394 (slow_hot)
     - 1.479 to 1.479
     - 1.567 (slow_cold)
     - at most 1.6
     - results
   * - Largest varactor voltage, V
     - 0.957 (slow_hot)
     - 1.020 to 1.212
     - 1.299 (fast_cold)
     - at most 1.32
     - results
   * - Settled ripple at the varactors, peak to peak, mV
     - 2.1 (slow_hot)
     - 3.5 to 5.1
     - 6.5 (fast_cold)
     - at most 40 (project)
     - results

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
     - 8.32
     - 8.61
     - 7.82
   * - 0.2
     - 8.31
     - 7.86
     - 8.29
   * - 0.3
     - 7.93
     - 7.27
     - 8.62
   * - 0.4
     - 7.93
     - 8.00
     - 7.82
   * - 0.5
     - 8.83
     - 7.60
     - 9.35
   * - 0.6
     - 6.36
     - 4.42
     - 7.87
   * - 0.8
     - 1.74
     - 0.47
     - 3.48
   * - 1.0
     - 0.42
     - 0.32
     - 0.64
   * - 1.2
     - 0.43
     - 0.33
     - 0.53

Inside 23.8 to 26.2 GHz the local KVCO at 25 GHz must stay at or below 9 GHz/V and
the ratio of the largest to the least local KVCO at or below 3 (rows kvco and
kvco_ratio, vco_band at every corner, results).

Pushing
-------

Pushing is the VCO's frequency change per volt of vcc. It matters because supply
noise reaches the carrier through it as FM, just as tune noise does through KVCO.
The vco_pushing bench runs the VCO at vcc +-2% at vtune 0.1 to 0.6 V, keeps the
points whose frequency lies inside 23.8 to 26.2 GHz and prints the largest slope in
magnitude with its tune point (row pushing, at most 0.4 GHz/V, results).

.. list-table:: Pushing, worst tune point inside the band (results)
   :header-rows: 1

   * - Corner
     - Pushing, GHz/V
     - At vtune, V
   * - tt
     - +0.018
     - 0.4
   * - slow_cold
     - +0.104
     - 0.3
   * - slow_hot
     - +0.183
     - 0.5
   * - fast_cold
     - -0.060
     - 0.3
   * - fast_hot
     - -0.055
     - 0.4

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

Each interface's need is set against the worst figure measured for it. The measured
and margin columns come from the results run.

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
     - 173.8 mW (tt, vtune 1.2 V)
     - 26.2 mW
     - schematic VCO, extracted div4, results
   * - VCO to the transmit chain, 100 ohm differential
     - at least +2 dBm, and +3 dBm (project)
     - +3.84 dBm (slow_hot)
     - 1.84 dB, and 0.84 dB over +3 dBm
     - schematic, results
   * - Tap to divider, as available power from 100 ohm, against the project's level
     - at least -5 dBm (project)
     - -3.90 dBm (slow_hot)
     - 1.10 dB
     - schematic, results
   * - Tap to divider, as available power from 100 ohm, against the divider's threshold S(f)
     - S(f) at 23.8, 25 and 26.2 GHz at the same corner
     - -3.90 dBm against -19.5 dBm at 26.2 GHz (slow_hot)
     - 15.6 dB
     - extracted div4 (model bench), schematic VCO, results
   * - Divider to the board, 50 ohm a side behind 1 nH and 50 fF
     - at least 250 mVpp a side
     - 283.9 mVpp (slow_hot, 26.2 GHz)
     - 33.9 mV
     - extracted, results
   * - Tune pin, settled ripple at the varactors
     - at most 40 mV peak to peak (project)
     - 6.8 mV (fast_cold, vco_band)
     - 33.2 mV
     - schematic VCO, extracted div4, results

The tap's figure is the available power of a 100 ohm source that would give the same
differential voltage at the divider's pins, which is how the divider's sensitivity
is defined. The divider's input is not a plain 100 ohm, because 0.2 pF sits in
series with each 50 ohm termination (about 51 - j33 ohm a side), so the older figure
of the pin voltage squared over 2 x 100 ohm read 1.4 to 1.9 dB high. Taken that way,
the first design's slow_hot tap of -5.15 dBm was about -6.3 dBm available, below the
specified -6 dBm. The revision asks for at least -5 dBm at every corner (row tap,
figure p_tap_avail_dbm of vco_band).

The divider's threshold is the lowest input level from which it divides by four and
stays locked to its input. The model bench searches it at 25 GHz by bisection from
-64 to 0 dBm to 1 dB, and at 23.8 and 26.2 GHz from a bracket of +-12 dB around the
25 GHz result to 1.5 dB.

Tune pin
--------

The tune pin takes 0 to 1.2 V in operation and must never exceed 1.31 V (Absolute
maximum ratings). Inside vco_core it passes 33 ohm of rppd into 4.4 pF of cmim at the
varactors, which hold the varactors' source and drain and damp the 1 nH bond wire
(damping ratio 1.1, corner 1.1 GHz). The corner is far above any PLL loop bandwidth,
so the board needs only its own loop filter. The series resistor is kept small because
its thermal noise frequency-modulates the VCO, and 33 ohm still damps the bond wire.
The board must keep the pin at or below 1.31 V at all times,
either with a charge pump supplied at or below 1.3 V or with an external clamp.

Every VCO testbench and the chain feed the pin through a 1 nH bond wire from a
stand-in for a 1 MHz loop filter (1 kohm into 330 pF, charged by the operating point),
so the pin holds its setting from power-up.

Once the VCO runs, the tune node carries a ripple at twice the VCO frequency, which is
the varactors' common-mode current in the 4.4 pF (rows tune_ripple_band and
tune_ripple_chain, at most 40 mV peak to peak). It distorts the carrier rather than
making a spur (design notes, Tune port). The board must not add a slow
ripple of its own, because any voltage on vtune moves the frequency by KVCO, up to
about 9 MHz for each millivolt near 25 GHz at the kvco row's limit of 9 GHz/V.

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

The drawn divider is 28,417 um2. It is DRC clean and matches its schematic in LVS with
100 devices (design notes, Divider layout).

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
     - -0.096%
     - -0.079%
     - +0.120%
     - 1.9%
   * - slow_cold
     - +0.026%
     - -0.220%
     - +0.306%
     - 2.2%
   * - slow_hot
     - -0.062%
     - -0.209%
     - +0.094%
     - 2.2%
   * - fast_cold
     - -0.146%
     - +0.023%
     - +0.094%
     - 2.6%
   * - fast_hot
     - -0.319%
     - -0.206%
     - -0.074%
     - 2.0%

The specification's limit on the frequency is 1.5% (row model_frequency).

.. list-table:: Divider threshold S(f) that the model holds, dBm available from 100 ohm (results)
   :header-rows: 1

   * - Corner
     - 23.8 GHz
     - 25 GHz
     - 26.2 GHz
   * - tt
     - -47.5
     - -37
     - -31
   * - slow_cold
     - -31
     - -28
     - -25
   * - slow_hot
     - -24
     - -21
     - -19.5
   * - fast_cold
     - -33.5
     - -38
     - -45.5
   * - fast_hot
     - -32.5
     - -37
     - -47.5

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
       1 MHz. Every part on that voltage counts: the series tune resistor, each
       slice's coil feed and the resistors across it, the gate ladder and the gate
       reference in vco_bias.
   * - Supply
     - The same FM expression with the pushing in place of KVCO and 20 nV/sqrt(Hz)
       on vcc at 1 MHz, a plain LDO. The pushing comes from two transients at vcc
       2% either side at the same tune voltage.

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
     - -97.4 dBc/Hz
     - -100.4
     - -100.4
     - -132.4
     - 7.72 GHz/V
     - 10.6
   * - slow_cold
     - -97.6 dBc/Hz
     - -99.3
     - -102.6
     - -118.7
     - 7.71 GHz/V
     - 10.3
   * - slow_hot
     - -95.4 dBc/Hz
     - -96.8
     - -101.2
     - -112.8
     - 8.24 GHz/V
     - 10.4
   * - fast_cold
     - -98.0 dBc/Hz
     - -103.0
     - -99.7
     - -123.2
     - 8.50 GHz/V
     - 10.6
   * - fast_hot
     - -96.5 dBc/Hz
     - -101.1
     - -98.4
     - -126.0
     - 8.76 GHz/V
     - 10.8

The stretch goal is -95 dBc/Hz at every corner, planned as -98.5 dBc/Hz for the
Leeson term and -98.5 dBc/Hz for the control path and the supply together. The
first design's estimate was -83.1 to -85.0 dBc/Hz (commit 04cf98e), set by the FM
noise of its varactor gate bias divider. The stretch goal gates nothing. The design
notes (Phase-noise estimate, and VCO revision) give the budget of each part.

Limitations
-----------

The VCO and buffer figures hold for the schematic only. The coils are lumped models,
the coupling of 0.7 in the TX coil and the gate feeds is an estimate for a symmetric
centre-tapped spiral, and the base coil must be drawn as two spirals.
