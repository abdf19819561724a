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
multiplier's resistor string. An RC from vcc, 0.87 pF behind 430 ohm, lifts the core
base within about 0.4 ns of the supply ramp, so that the oscillation can grow early.
Each side's varactor is split into four slices whose gates sit on four taps of a
ladder from the gate reference, each fed through a centre-tapped coil. The slices
switch at different tune voltages, so that the local KVCO at 25 GHz can stay under 9
GHz/V (row kvco), and the gates see almost no supply or resistor noise at 1 MHz.

The gate reference, a diode-connected npn13G2 of Nx = 3 behind 415 ohm, moves by
about 2% of a supply step. The CB base is different, and follows vcc with a gain of
0.95 by design. The TX collectors sit near vcc through their load coil, so a CB base
that held still would put the whole supply range across the cascode. With the base
following vcc, that range falls on the bias string instead. The frequency shift that
the CB base brings through the collector node is part of the measured pushing
(Pushing).

The core is off for most of each cycle, so its collector nodes stand on a floor in
vco_buffer. A 2 kohm bleed to gnd (0.75 mA a side) keeps the CB pair conducting while
the core is off. A follower from vcc with its base at 0.8 vcc holds each collector
node near 1.2 V while the bias is not up, and it is off in normal running. An RC load
on each node (231 ohm into 0.5 pF to vcc and 0.5 pF to gnd) gives it about 208 ohm at
25 GHz without any DC current.

::

             +-------------------------------------------------------------------+
             |  fleqo                                                            |
             |                                                                   |
             |               vco_bias: vbias_var, vbias_core, vbias_cb           |
             |                                                                   |
    vtune ---+-[16.5 ohm]-+--> vco_core ===> vco_buffer =========================+===> tx_p, tx_n
             |            |    Colpitts,     split common-base  ||               |     100 ohm differential
             |       [17.5 pF] tail R,       cascode            || tap_p, tap_n  |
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
       The frequency rises with vtune. On chip the pin passes 16.5 ohm of rppd into
       17.5 pF of cmim at the varactors.
   * - tx_p, tx_n
     - output
     - VCO output to the transmit chain, into 100 ohm differential. These are the
       collectors of the TX cascode, returned to vcc through an on-chip
       centre-tapped coil and a 5.6 ohm feed, so they sit about 0.1 V below vcc. The
       load must float between them or be AC-coupled.
   * - out_p, out_n
     - output
     - Divided output, a quarter of the VCO frequency, from a CML pair with 50 ohm
       back-termination on each side and a snubber across the pins (50 ohm a side
       into 50 fF) that damps the first step of each edge. Each side drives 50 ohm
       through a DC block. Two dump transistors on the pins carry the driver's tail
       while vcc is below about 2.1 V.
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

The supply may rise at any rate, and fleqo may rest at any level on the way up.
The supply_sweep bench sweeps vcc at DC from 0 to 2.625 V in 25 mV steps at vtune 0
and 1.2 V, and every device holds its limit at every corner (rows vce_supply_sweep,
varactor_supply_sweep and vmos_supply_sweep, results). The largest npn13G2
collector-emitter voltage over the sweep is 1.400 V (slow_cold, vcc 2.15 V), and the
largest varactor and lv MOS voltage 1.200 V, from the varactors' source and drain to
the substrate at vtune 1.2 V.

The varactors' source and drain sit at the tune node inside vco_core, so the tune pin
has no more headroom than the lv MOS itself. Once the VCO runs, the tune node also
carries a ripple at twice the VCO frequency (the varactors' common-mode current in the
17.5 pF), 0.6 to 1.8 mV peak to peak over the corners in the results run. Any ripple
takes a pin at 1.32 V over the limit, and a larger capacitor only shrinks the excess
(design notes, Tune pin at 1.32 V). At 1.31 V every device stays under 1.32 V (table
below), so the absolute maximum is 1.31 V.

There is no clamp on chip. A clamp that leaks under 1 uA at 1.2 V at fast_hot would
still have to hold 1.31 V against a rail at slow_cold, which needs four decades of
current within about 0.1 V, and no junction clamp gives that across the corners. The
board must keep vtune at or below 1.31 V by itself, either with a charge pump supplied
at or below 1.3 V or with an external clamp where the charge pump runs from a higher
rail. Note that a charge pump out of lock drives the pin to its own rail, and a 2.5 V
rail puts about 1.85 V from the varactors' source and drain to their gates.

The vco_tune_max bench holds the tune pin at 1.31 V at every corner and checks every
device against its limit (results):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - At vtune = 1.31 V, worst corner
     - Measured
     - Limit
     - Row
   * - Largest varactor voltage, V
     - 1.3106 (fast_cold)
     - at most 1.32
     - tune_max_varactor
   * - Largest voltage across any sg13_lv device, V
     - 1.3106 (fast_cold)
     - at most 1.32
     - tune_max_vmos
   * - Largest npn13G2 collector-emitter voltage, V
     - 1.5588 (fast_hot)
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
     - The sign-off run of .ci/run on commit 2636ae9, in a clean clone with an empty
       home directory: ``signoff run`` on ``signoff/fleqo.toml``, in which all 55 rows
       were met and both circuit faults were caught, and on ``signoff/div4.toml``, which
       passed DRC and LVS and caught its layout fault. Its tables are in
       ``doc/results``. Figures that a bench prints beside its rows (block currents,
       tail current, pushing's tune point, the phase-noise terms) are from the same
       runs' logs.
   * - tuning
     - ``make tuning-curve`` on commit e332c53 in a clean clone: the schematic VCO from
       0 to 1.2 V in 0.05 V steps at tt, slow_hot and fast_cold
       (``doc/tuning_curve.csv``).
   * - sensitivity
     - ``make sensitivity-curve`` on commit 2636ae9 in a clean clone: the bisection
       search on the extracted div4 from 10 to 50 GHz at tt and slow_hot
       (``doc/sensitivity_curve.csv``). The file marks the commit with local changes,
       which were the output-waveform and layout plots that other targets redrew in
       the same clone while it ran.
   * - div-free
     - ``make div-free`` on commit 2636ae9 in a clean clone: ``signoff sim`` of div_free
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
     - 21.72 (slow_hot)
     - 22.40
     - 23.11 (fast_cold)
     - at most 23.8, and 23.33 (project)
     - results
   * - Highest frequency (vtune 1.2 V), GHz
     - 26.77 (slow_hot)
     - 28.21
     - 29.59 (fast_cold)
     - at least 26.2, and 26.72 (project)
     - results
   * - Local KVCO where the tuning curve crosses 25 GHz, GHz/V
     - 7.68 (tt)
     - 7.68
     - 8.60 (fast_hot)
     - at most 9 (project)
     - results
   * - Largest over least local KVCO from 23.8 to 26.2 GHz
     - 1.14 (fast_cold)
     - 1.17
     - 1.73 (slow_hot)
     - at most 3 (project)
     - results
   * - KVCO, steepest over 0.05 V steps, GHz/V
     - 8.60 (slow_hot)
     - 8.83
     - 9.35 (fast_cold)
     -
     - tuning
   * - TX power into 100 ohm differential, least over the ten tune points, dBm
     - 3.82 (slow_hot)
     - 5.96
     - 7.56 (fast_hot)
     - at least +2, and +3 (project)
     - results
   * - Tap's available power at the divider, least over the tune points, dBm
     - -3.95 (slow_cold)
     - -2.02
     - 0.22 (fast_hot)
     - at least -5 (project)
     - results
   * - Core tail current per side, oscillating, at the 25 GHz tune point, mA
     - 9.0 (slow_cold)
     - 10.7
     - 12.7 (fast_hot)
     -
     - results
   * - TX outputs from antiphase, 20 mismatch runs at tt, vtune 0.3 V, degrees
     - 0.010 (tt)
     -
     - 0.179 (tt)
     - at most 3
     - results
   * - Time to 90% of the final amplitude after a 100 ps supply ramp, vtune 0 V, worst
       of 40 seeded realisations of the start-up kick at slow_hot and 20 at slow_cold, ns
     - 2.31 (slow_cold)
     -
     - 2.76 (slow_hot)
     - at most 3, slow corners
     - results
   * - The same, median of those realisations, ns
     - 1.98 (slow_cold)
     -
     - 2.32 (slow_hot)
     -
     - results
   * - Least core collector-emitter voltage, settled, V
     - 0.606 (slow_cold)
     - 0.644
     - 0.691 (fast_hot)
     - at least 0.4 (project)
     - results
   * - Largest core base-collector voltage, settled, V
     - 0.216 (fast_hot)
     - 0.318
     - 0.393 (slow_cold)
     - at most 0.56 (project)
     - results
   * - Largest npn13G2 collector-emitter voltage, V
     - 1.262 (slow_hot)
     - 1.364
     - 1.558 (fast_hot)
     - at most 1.6
     - results
   * - Largest varactor voltage, V
     - 1.200 (slow_hot)
     - 1.200
     - 1.284 (fast_cold)
     - at most 1.32
     - results
   * - TX cascode's largest collector-emitter voltage into VSWR 1.5 at four phases, V
     - 1.314 (slow_cold)
     -
     - 1.540 (fast_cold)
     - at most 1.6, cold corners
     - results
   * - Largest npn13G2 collector-emitter voltage in a 100 ps supply ramp with the bias held back, V
     -
     -
     - 1.516 (fast_hot)
     - at most 1.6, fast_hot
     - results

Each power-up starts the VCO from its own noise, so the start-up rows read 40 seeded
realisations of the start-up kick at slow_hot and 20 at slow_cold (bench
vco_startup_seeds, rows startup_seeds_hot and startup_seeds_cold). The specification's
start-up row reads the single realisation of vco_startup, 1.91 ns at slow_cold and
2.15 ns at slow_hot in the same run.

Divider, extracted layout, from a 100 ohm differential sine source at -6 dBm, with each
output behind 1 nH and 50 fF into the board's 50 ohm:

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
     - 3.99992 (slow_cold)
     - 4.00025 to 4.00033
     - 4.00034 (fast_hot)
     - 3.99 to 4.01
     - results
   * - Division ratio, 20 mismatch runs at tt
     - 3.99967 (tt)
     -
     - 4.00064 (tt)
     - 3.99 to 4.01
     - results
   * - Output swing per side at the board's 50 ohm, mVpp
     - 272 (slow_hot)
     - 349 to 350
     - 413 (fast_cold)
     - at least 250
     - results
   * - Latch output common mode from its input's, mV
     - 0.25 (fast_cold)
     - 0.65 to 0.65
     - 1.53 (slow_hot)
     - at most 50 (project)
     - results
   * - Largest npn13G2 collector-emitter voltage, V
     - 1.319 (fast_hot)
     - 1.443 to 1.451
     - 1.549 (slow_cold)
     - at most 1.6
     - results
   * - Largest npn13G2 collector-emitter voltage from a 0 dBm tap at 23.8 and 26.2 GHz, V
     - 1.334 (fast_hot)
     - 1.455 to 1.456
     - 1.552 (slow_cold)
     - at most 1.6
     - results
   * - The same, 20 mismatch runs at slow_cold and 23.8 GHz, V
     - 1.538 (slow_cold)
     -
     - 1.567 (slow_cold)
     - at most 1.6
     - results
   * - Least NMOS tail drain-source voltage, V
     - 0.369 (slow_cold)
     - 0.561 to 0.561
     - 0.778 (fast_hot)
     - at least 0.25 (project)
     - results
   * - Output pair's least collector-emitter voltage, settled, V
     - 0.692 (fast_hot)
     - 0.894 to 0.901
     - 1.095 (slow_cold)
     - at least 0.6 (project)
     - results
   * - The same, 20 mismatch runs at fast_hot and 26.2 GHz, V
     - 0.653 (fast_hot)
     -
     - 0.707 (fast_hot)
     - at least 0.6 (project)
     - results
   * - Output pair's largest base-collector voltage, settled, V
     - -0.137 (slow_cold)
     - 0.022 to 0.029
     - 0.182 (fast_hot)
     - at most 0.3 (project)
     - results
   * - The same, 20 mismatch runs at fast_hot and 26.2 GHz, V
     - 0.172 (fast_hot)
     -
     - 0.213 (fast_hot)
     - at most 0.3 (project)
     - results

Division ratios are given to five decimals, as the results run prints them.

Whole chain, schematic VCO driving the extracted divider from a 100 ps supply ramp, at
vtune 0 and 1.2 V, and in the last row with vcc swept at DC instead:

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
     - 4.00003 (slow_hot)
     - 4.00008 to 4.00009
     - 4.00012 (slow_cold)
     - 3.99 to 4.01
     - results
   * - VCO frequency at vtune 0 V, GHz
     - 21.72 (slow_hot)
     - 22.40
     - 23.11 (fast_cold)
     -
     - results
   * - VCO frequency at vtune 1.2 V, GHz
     - 26.79 (slow_hot)
     - 28.23
     - 29.60 (fast_cold)
     -
     - results
   * - Supply power, mW
     - 113.9 (slow_cold)
     - 145.8 to 148.5
     - 189.0 (fast_hot)
     - at most 200 at tt, and 150 at tt (project)
     - results
   * - Largest npn13G2 collector-emitter voltage, V
     - 1.370 (slow_hot)
     - 1.439 to 1.439
     - 1.558 (fast_hot)
     - at most 1.6
     - results
   * - Largest varactor voltage, V
     - 0.955 (slow_hot)
     - 1.017 to 1.204
     - 1.291 (fast_cold)
     - at most 1.32
     - results
   * - Settled ripple at the varactors, peak to peak, mV
     - 0.55 (slow_hot)
     - 0.93 to 1.32
     - 1.66 (fast_cold)
     - at most 40 (project)
     - results
   * - Largest npn13G2 collector-emitter voltage with vcc swept at DC from 0 to 2.625 V, V
     - 1.273 (fast_hot)
     - 1.340
     - 1.400 (slow_cold)
     - at most 1.6
     - results

The power rows (power and power_vcc) are checked at tt only. The chain prints the
supply power at the other corners too, and those figures are given for reference.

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
     - 8.31
     - 8.60
     - 7.84
   * - 0.2
     - 8.28
     - 7.83
     - 8.29
   * - 0.3
     - 7.90
     - 7.24
     - 8.59
   * - 0.4
     - 7.89
     - 7.96
     - 7.77
   * - 0.5
     - 8.83
     - 7.60
     - 9.35
   * - 0.6
     - 6.37
     - 4.42
     - 7.90
   * - 0.8
     - 1.73
     - 0.46
     - 3.48
   * - 1.0
     - 0.42
     - 0.32
     - 0.63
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
     - -0.048
     - 0.2
   * - slow_cold
     - -0.054
     - 0.5
   * - slow_hot
     - +0.118
     - 0.3
   * - fast_cold
     - -0.098
     - 0.3
   * - fast_hot
     - -0.089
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
     - 6.15
     - 343, 344
     - 181, 182
   * - slow_cold
     - 5.49
     - 286, 287
     - 151, 152
   * - slow_hot
     - 5.18
     - 277, 278
     - 145, 146
   * - fast_cold
     - 7.17
     - 406, 408
     - 213, 215
   * - fast_hot
     - 6.92
     - 395, 397
     - 207, 208

The band divided by four is 5.95 to 6.55 GHz. The free-running output lies inside it
at tt, 0.37 GHz above it at fast_hot and 0.62 GHz above it at fast_cold, with nearly
the full swing of a divided output. A PLL that counts its input before the VCO has
started therefore sees a strong signal at or close to its target, and its lock
detector must not be trusted until the VCO runs.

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
     - at most 200 mW at tt, and 150 mW on vcc at tt (project)
     - 148.5 mW (tt, vtune 1.2 V)
     - 51.5 mW, and 1.5 mW under 150 mW
     - schematic VCO, extracted div4, results
   * - VCO to the transmit chain, 100 ohm differential
     - at least +2 dBm, and +3 dBm (project)
     - +3.82 dBm (slow_hot)
     - 1.82 dB, and 0.82 dB over +3 dBm
     - schematic, results
   * - Tap to divider, as available power from 100 ohm, against the project's level
     - at least -5 dBm (project)
     - -3.95 dBm (slow_cold)
     - 1.05 dB
     - schematic, results
   * - Tap to divider, as available power from 100 ohm, against the divider's threshold S(f)
     - S(f) at 23.8, 25 and 26.2 GHz at the same corner
     - -3.95 dBm against -20 dBm at 26.2 GHz (slow_hot)
     - 16.1 dB
     - extracted div4 (model bench), schematic VCO, results
   * - Divider to the board, 50 ohm a side behind 1 nH and 50 fF
     - at least 250 mVpp a side
     - 271.8 mVpp (slow_hot, 26.2 GHz)
     - 21.8 mV
     - extracted, results
   * - Tune pin, settled ripple at the varactors
     - at most 40 mV peak to peak (project)
     - 1.8 mV (fast_cold, vco_band)
     - 38.2 mV
     - schematic VCO, results

The supply figure is the power on vcc, which is fleqo's only supply pin today. A
frequency tripler is planned next, and it will take its own supply and 45 mW of the
specification's 200 mW. The row power sums every supply pin of fleqo, so it will
count the tripler as well, while the row power_vcc holds the VCO, its bias and
buffer and the divider on vcc to 150 mW at tt. Both read 148.5 mW now.

The table splits the supply current at tt by block. The first three lines are
measured in the results run. vco_core and vco_buffer share one figure, because the
core's current flows on through the cascode and the bench reads it once.

.. list-table:: Power by block at tt, vcc 2.5 V
   :header-rows: 1
   :widths: 24 12 12 52

   * - Block
     - Current, mA
     - Power, mW
     - Source and run
   * - vco_bias
     - 5.95
     - 14.9
     - measured, i_bias_ma of vco_band at tt and vtune 1.2 V, schematic, results
   * - vco_core and vco_buffer
     - 23.52
     - 58.8
     - measured, i_vco_ma of the same run, schematic, results
   * - div4
     - 29.85
     - 74.6
     - measured, i_divider_ma of div_sens at tt, 25 GHz and -6 dBm, extracted, results
   * - Sum
     - 59.32
     - 148.3
     - against 148.5 mW for the whole chain at tt and vtune 1.2 V (row power, results)

Inside div4 the current divides as below. These are design values, set by each
stage's resistors and reference, and were not measured on their own. Their sum,
29.7 mA, is within 0.2 mA of the measured figure.

.. list-table:: div4 current by stage at tt, design values
   :header-rows: 1
   :widths: 60 20 20

   * - Stage
     - Current, mA
     - Power, mW
   * - Input followers and their tap
     - about 3.5
     - 8.8
   * - First div2
     - 4.95
     - 12.4
   * - Second div2 (1.0 mA a latch)
     - 1.97
     - 4.9
   * - Second-stage clock followers
     - 1.4
     - 3.5
   * - Output driver: tail 12.7, followers 3.0, reference 0.93, dump multiplier 0.18
     - 16.9
     - 42.2
   * - Latch bias reference and replica
     - 1.0
     - 2.5

The output driver takes more than half of the divider. Its tail sets the swing at the
board, and its reference follows the supply and the rppd corner, so the tail has
little room to come down before the swing at slow_hot does (design notes, Divider on
less current).

The tap's figure is the available power of a 100 ohm source that would give the same
differential voltage at the divider's pins, which is how the divider's sensitivity
is defined. The divider's input is not a plain 100 ohm, because 0.2 pF sits in
series with each 50 ohm termination (about 51 - j33 ohm a side), so the older figure
of the pin voltage squared over 2 x 100 ohm read 1.4 to 1.9 dB high. Taken that way,
the first design's slow_hot tap of -5.15 dBm was about -6.3 dBm available, below the
specified -6 dBm. The revision asks for at least -5 dBm at every corner (row tap,
figure p_tap_avail_dbm of vco_band).

The divider's threshold is the lowest input level from which it divides by four and
stays locked to its input. The model bench searches it at 25 GHz by bisection to
1 dB from a bracket of -46 to -14 dBm, which moves when the threshold lies outside
it, and at 23.8 and 26.2 GHz from a bracket of +-12 dB around the 25 GHz result to
1.5 dB.

The sensitivity run searches the same threshold over a wider range, from -64 to 0 dBm
to 1 dB at each frequency. An entry of none means that the divider did not divide at
any level up to 0 dBm.

.. list-table:: Divider threshold against input frequency, dBm available from 100 ohm (sensitivity)
   :header-rows: 1

   * - Input, GHz
     - tt
     - slow_hot
   * - 10
     - -17
     - -16
   * - 15
     - -21
     - -22
   * - 20
     - -28
     - -36
   * - 23.8
     - -42
     - -26
   * - 25
     - -48
     - -23
   * - 26.2
     - -37
     - -20
   * - 30
     - -26
     - -15
   * - 35
     - -19
     - -6
   * - 40
     - -15
     - none
   * - 45
     - -10
     - none
   * - 50
     - none
     - none

Across 23.8 to 26.2 GHz the divider divides from -37 dBm at tt and from -20 dBm at
slow_hot, 31 and 14 dB under the specification's -6 dBm. The lowest threshold lies
near four times the free-running frequency (Divider without input), 24.6 GHz at tt
and 20.7 GHz at slow_hot, where a static divider needs the least drive. At slow_hot
it divides up to 35 GHz, from -6 dBm there, and not at 40 GHz or above.

Tune pin
--------

The tune pin takes 0 to 1.2 V in operation and must never exceed 1.31 V (Absolute
maximum ratings). Inside vco_core it passes 16.5 ohm of rppd into 17.5 pF of cmim at
the varactors, which hold the varactors' source and drain and damp the 1 nH bond wire
(damping ratio 1.1, RC corner 550 MHz). The corner is far above any PLL loop
bandwidth, so the board needs only its own loop filter. The series resistor is kept
small because its thermal noise frequency-modulates the VCO, and the capacitor is
sized so that 16.5 ohm still damps the bond wire. The board must keep the pin at or
below 1.31 V at all times, either with a charge pump supplied at or below 1.3 V or
with an external clamp.

Every VCO testbench and the chain feed the pin through a 1 nH bond wire from a
stand-in for a 1 MHz loop filter (1 kohm into 330 pF, charged by the operating point),
so the pin holds its setting from power-up.

Once the VCO runs, the tune node carries a ripple at twice the VCO frequency, which is
the varactors' common-mode current in the 17.5 pF (rows tune_ripple_band and
tune_ripple_chain, at most 40 mV peak to peak). It distorts the carrier rather than
making a spur (design notes, Tune port). The board must not add a slow
ripple of its own, because any voltage on vtune moves the frequency by KVCO, up to
about 9 MHz for each millivolt near 25 GHz at the kvco row's limit of 9 GHz/V.

Plots
-----

.. figure:: tuning_curve.png

   VCO frequency, TX drive and KVCO against vtune, from ``make tuning-curve`` on the
   schematic VCO (tuning run).

.. figure:: sensitivity_curve.png

   Divider threshold against input frequency, from ``make sensitivity-curve`` on the
   extracted div4 (sensitivity run).

.. figure:: output_waveform.png

   Voltage across each board 50 ohm load, behind the 1 nH bond wire and 50 fF pad, at
   tt, 25 GHz in, -6 dBm, from ``make output-waveform`` (``signoff sim`` of div_sens on
   the extracted div4, commit 2636ae9). Both board loads return to the pins' common
   operating-point level, as through a settled DC block. The swing is 349 and
   350 mVpp a side.

.. figure:: div4_layout.png

   The drawn div4, from ``make layout-png``. The signal runs from in_p and in_n on the
   left to out_p and out_n on the right.

The drawn divider is 28,417 um2. It passes signoff's DRC and matches its schematic in
LVS with 109 devices and 6 ports (results). signoff's DRC does not report the kit's
wide-line space rules (M1.e, and Mn.e on Metal2 to Metal5); ``tests/test_layout_rules.py``
checks them on the GDS in ``make test``, and the divider meets them (results). The design notes
(Divider layout) describe how it is drawn.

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
     - -0.097%
     - -0.078%
     - +0.120%
     - 1.8%
   * - slow_cold
     - +0.028%
     - -0.216%
     - +0.311%
     - 2.2%
   * - slow_hot
     - -0.055%
     - -0.207%
     - +0.101%
     - 2.2%
   * - fast_cold
     - -0.151%
     - +0.019%
     - +0.081%
     - 2.9%
   * - fast_hot
     - -0.307%
     - -0.199%
     - -0.080%
     - 2.0%

The specification's limit on the frequency is 1.5% (row model_frequency).

.. list-table:: Divider threshold S(f) that the model holds, dBm available from 100 ohm (results)
   :header-rows: 1

   * - Corner
     - 23.8 GHz
     - 25 GHz
     - 26.2 GHz
   * - tt
     - -42.25
     - -48.25
     - -36.25
   * - slow_cold
     - -35.5
     - -31
     - -26.5
   * - slow_hot
     - -26
     - -23
     - -20
   * - fast_cold
     - -31
     - -34
     - -37
   * - fast_hot
     - -29
     - -32
     - -36.5

Rows model_threshold_low, model_threshold and model_threshold_high hold each of the
three at or below -6 dBm.

Phase noise
-----------

Phase noise is an estimate from .noise. ngspice has no periodic noise analysis and
its devices are silent in a transient, so the vco_noise testbench finds the tune
voltage for 25 GHz and adds five terms there, each worked out from small-signal runs
and transients:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Term
     - How it is found
   * - Leeson
     - Q and the noise factor from .ac and .noise of the tank at its operating point,
       the carrier from a transient, and Leeson's expression.
   * - Control path (pn_fm_dbc)
     - The FM term KVCO²·S_v/(2 fm²), where S_v is the noise on the varactors'
       control voltage (tune against the mean of the gates) from one .noise at
       1 MHz. Every part on that voltage counts: the series tune resistor, each
       slice's coil feed and the resistors across it, the gate ladder and the gate
       reference in vco_bias. The bench's loop-filter stand-in belongs to the PLL and
       is left out.
   * - Core bias and CB bias
     - The same FM expression for vbias_core and for vbias_cb. A small DC current
       injected into each node in a transient gives the frequency's slope against
       that node's voltage (both injections are solved together, because each moves
       the other node a little through the string). The term is K²·S_v/(2 fm²) with
       that slope as K and the node's own noise density at 1 MHz from .noise as S_v.
   * - Supply
     - The same FM expression with the pushing in place of KVCO and 20 nV/sqrt(Hz)
       on vcc at 1 MHz, a plain LDO. The pushing comes from two transients at vcc
       2% either side at the same tune voltage.

.. list-table:: Phase-noise estimate from .noise at 1 MHz from 25 GHz, schematic VCO, dBc/Hz (results)
   :header-rows: 1

   * - Corner
     - Total
     - Leeson
     - Control path
     - Core bias
     - CB bias
     - Supply
     - KVCO, GHz/V
     - Loaded Q
   * - tt
     - -97.5
     - -100.4
     - -100.8
     - -114.2
     - -138.5
     - -128.3
     - 7.67
     - 10.6
   * - slow_cold
     - -97.5
     - -99.1
     - -102.8
     - -119.3
     - -135.4
     - -139.8
     - 7.72
     - 10.3
   * - slow_hot
     - -95.4
     - -96.7
     - -101.4
     - -113.3
     - -129.9
     - -118.2
     - 8.24
     - 10.4
   * - fast_cold
     - -98.0
     - -102.9
     - -100.0
     - -112.5
     - -150.0
     - -118.1
     - 8.49
     - 10.6
   * - fast_hot
     - -96.6
     - -101.2
     - -98.7
     - -112.2
     - -144.9
     - -120.6
     - 8.73
     - 10.8

KVCO and the loaded Q are the bench's own, from its pair of runs 0.05 V either side
of the 25 GHz tune voltage (0.25 to 0.42 V over the corners). As an example of a bias
term, at slow_hot vbias_core moves the VCO by -0.79 GHz/V and carries 3.9 nV/sqrt(Hz)
at 1 MHz, which gives -113.3 dBc/Hz. The estimate leaves out flicker noise. The
base-current 1/f corner, printed beside it, is 0.5 to 2.0 MHz, and fully upconverted
it would add 1.7 to 4.7 dB, the most at slow_hot.

The stretch goal is -95 dBc/Hz at every corner, planned as -98.5 dBc/Hz for the
Leeson term and -98.5 dBc/Hz for the control path and the supply together. The
estimate meets it with 0.4 dB to spare at slow_hot, where the Leeson term alone is
-96.7 dBc/Hz. The first design's estimate was -83.1 to -85.0 dBc/Hz (commit 04cf98e), set by the FM noise of
its varactor gate bias divider. The stretch goal gates nothing. The design notes
(Phase-noise estimate, VCO revision, and Headroom for the tripler) give the budget of
each part.

Limitations
-----------

The VCO and buffer figures hold for the schematic only. The coils are lumped models,
the coupling of 0.7 in the TX coil and the gate feeds is an estimate for a symmetric
centre-tapped spiral, and the base coil must be drawn as two spirals.
