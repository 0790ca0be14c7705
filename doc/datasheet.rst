.. ----------------------------------------------------------------------------
.. datasheet.rst    Turvel programmable-gain ADC driver datasheet
.. ----------------------------------------------------------------------------

==================================================
Turvel two-range programmable-gain ADC driver
==================================================

1 Description
=============

Turvel is a programmable-gain driver for the input of a 100 kS/s SAR ADC on
IHP SG13G2. It amplifies the signal at vin around the 1.2 V reference by 2 or
by 8, chosen by the range pin, and delivers it at res to the ADC's sampling
switch and 4 pF sampling capacitor. Every MOS device is sg13_hv, and the
driver runs from 2.7 V to 3.6 V over -40 C to 85 C.

The op-amp is a PMOS-input folded-cascode stage followed by a class-A
common-source stage with Miller compensation. An rppd string from the op-amp
output to vref sets the gain, and the range switch sits in the tap that feeds
the inverting input, so it carries gate current alone. The output reaches res
through a 4.2 kohm and 20 pF reservoir outside the loop, which supplies the
charge that the sampling capacitor takes when the ADC's switch closes. A
beta-multiplier reference with its own start-up biases both stages. The
enable pin powers the driver down, and the reference then turns every bias
line off while res rests at vref.

The driver has the following features:

- gain of 2 or 8 with a gain error of at most 0.14 %, and at most 0.37 %
  (mean plus three sigma) over the string's mismatch
- power-down to about 1 nA, with res held at vref, and wake-up in 1.8 us
  or less
- range change and overload recovery within one 2.5 us track window
- THD of -83 dBc or better for 1.6 Vpp held samples at gain 8
- settling of a 1.6 V step to 0.1 % in 1.3 us or less
- 8.6 uVrms input noise from 1 Hz to 10 kHz at 85 C, and at most
  196 uVrms of noise held at the sampling capacitor over every band
  (an SNR of 69.2 dB or better for 1.6 Vpp at gain 8)
- an enable input that starts the core exactly once on a slow or rippled
  edge
- 317 uA supply current at 3.3 V
- op-amp core of 23,411 um² in its drawn layout
- hard macro of 262.08 um x 329.28 um (86,298 um²) with its LEF abstract

The block diagram below shows the cells of the driver and the sampling load.

::

                       vbp vbpc vbnc vbn sleep
         bias_ref ──────────┬──────────────┐
      (beta multiplier)     │              │
             ▲              │              │
           enable           │              │
                       ┌────▼─────┐   ┌────▼─────┐ amp    ┌───────────┐  res  ┌──────────┐
     vin ─[1 kohm]────►│+ stage1  │   │ stage2   ├───┬───►│ reservoir ├──────►│ sampler  ├──► held
                       │  folded  ├──►│ CS, Cc,  │   │    │4.2 k, 20 p│       │ TG, 4 pF │
                  ┌───►│- cascode │out1 Rz      │   │    └───────────┘       └────▲─────┘
                  │    └──────────┘   └──────────┘   │                             │
                  │ inn  ┌──────────────────────┐    │                           sample
                  └──────┤ feedback: 8 x Ru,    │◄───┘
         range ─────────►│ taps x2 and x8, TGs  │
                         └──────────┬───────────┘
                                   vref 1.2 V

2 Pins
======

The turvel cell has the pins below, in netlist order. The output follows
v(res) = vref + G (vin - vref), with G = 2 or 8. Section 5.3 gives each pin's
metal and position on the macro's edge.

.. list-table::
   :header-rows: 1
   :widths: 10 14 40 36

   * - Pin
     - Direction
     - Function
     - Level
   * - vdd
     - supply
     - driver supply
     - 2.7 V to 3.6 V
   * - vss
     - supply
     - ground, substrate and rppd bulk
     - 0 V
   * - vin
     - analog input
     - signal input, gate of the op-amp's non-inverting input
     - 0.9 V to 1.5 V at gain 2, 1.1 V to 1.3 V at gain 8
   * - vref
     - analog input
     - reference, bottom of the feedback string
     - 1.2 V from a low-impedance source
   * - range
     - digital input
     - range select, buffered inside the cell
     - low (vss) for gain 2, high (vdd) for gain 8
   * - enable
     - digital input
     - power-down control, through a Schmitt trigger that makes sleep
     - high for on, low for power-down, VT+ at most 0.7 vdd, VT- at least
       0.3 vdd
   * - res
     - analog output
     - reservoir node, to the ADC's sampling switch
     - 0.4 V to 2.0 V

Enable goes to a Schmitt trigger, so a high level needs only to pass VT+ and
a low level to fall below VT- (section 4.6). A level between VT+ and vdd, or
between vss and VT-, leaves one input device of the trigger partly on, which
draws a few microamps. The range pin must swing to the driver's own vdd,
because its buffer is a plain inverter.

The sampler cell stands for the ADC's sampling load, so that every bench loads
res with its real next stage. It is not part of the delivered IP. Its
transmission gate connects res to held while sample is high, and its 4 pF
capacitor holds held once sample falls. Its pins are described in section 9.3.

3 Operating conditions
======================

The driver is specified under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 9 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply voltage, vdd
     - 2.7
     - 3.3
     - 3.6
     - V
     -
   * - Temperature
     - -40
     - 27
     - 85
     - C
     -
   * - Reference, vref
     -
     - 1.2
     -
     - V
     - 10 ohm source in the driver benches
   * - Input range, gain 2
     - 0.9
     -
     - 1.5
     - V
     - vref ± 0.3 V
   * - Input range, gain 8
     - 1.1
     -
     - 1.3
     - V
     - vref ± 0.1 V
   * - Source resistance at vin
     -
     - 1
     -
     - kohm
     - as in the driver benches
   * - Output range at res
     - 0.4
     -
     - 2.0
     - V
     -
   * - Load at res
     -
     - 4
     -
     - pF
     - through the sampling switch, no DC load
   * - Sample rate
     -
     - 100
     -
     - kS/s
     - sample high 2.5 us of each 10 us
   * - range pin
     -
     -
     -
     -
     - static
   * - enable pin, high
     - 0.7 vdd
     -
     - vdd
     - V
     - above VT+ at every corner
   * - enable pin, low
     - 0
     -
     - 0.3 vdd
     - V
     - below VT- at every corner

4 Electrical characteristics
============================

4.1 Corners
-----------

Every figure is simulated at the three corners below. The crossings of these
ranges that the corners do not reach are summarized in section 8.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 20 36

   * - Corner
     - MOS
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors
   * - tt
     - tt
     - 3.3
     - 27
     - typical
   * - slow
     - ss
     - 2.7
     - -40
     - wcs
   * - fast
     - ff
     - 3.6
     - 85
     - bcs

4.2 Driver
----------

The table below gives the driver's figures from the ``signoff run`` of
``signoff/turvel.toml`` in the CI run of 54f8503, every bench at each corner.
Typ is the tt corner.
Min and max are the extremes over the three corners and over the conditions
that a row names, with the corner in parentheses. Every bench simulates the
drawn cells, extracted with their wiring capacitance (section 5). The source column names the part
that sets the figure. The limit column gives the specification's limit. Limits
marked "goal" are the specification's stretch goals, which are printed without
gating sign-off, and limits marked "project" belong to the project's own rows,
kept for cases found during design.

.. list-table::
   :header-rows: 1
   :widths: 22 20 10 8 10 9 6 9 6

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Bench
   * - Gain error, gain 2
     - 1.2 Vpp at res, 5.469 kHz
     - 0.013 (slow)
     - 0.025
     - 0.036 (fast)
     - ≤ 0.5
     - \%
     - extracted
     - driver
   * - Gain error, gain 8
     - 1.6 Vpp at res, 5.469 kHz
     - 0.102 (slow)
     - 0.117
     - 0.138 (fast)
     - ≤ 0.5
     - \%
     - extracted
     - driver
   * - Gain error over mismatch, gain 2
     - dc, 30 samples at tt, worst sample
     -
     - 0.071
     -
     - ≤ 0.5, project
     - \%
     - extracted, mismatch
     - dcgain
   * - Gain error over mismatch, gain 8
     - dc, 30 samples at tt, worst sample
     -
     - 0.334
     -
     - ≤ 0.5, project
     - \%
     - extracted, mismatch
     - dcgain
   * - Phase margin, gain 2
     - full load, sampler tracking
     - 77.9 (fast)
     - 81.5
     - 83.9 (slow)
     - ≥ 55
     - deg
     - extracted
     - loop
   * - Phase margin, gain 8
     - full load, sampler tracking
     - 83.6 (fast)
     - 84.9
     - 85.6 (slow)
     - ≥ 55
     - deg
     - extracted
     - loop
   * - Settling time to 0.1 %
     - 1.6 V step at res, gain 8, worse of rising and falling
     - 0.75 (fast)
     - 0.94
     - 1.24 (slow)
     - ≤ 2
     - us
     - extracted
     - step
   * - THD
     - gain 8, 1.6 Vpp at res, 5.469 kHz
     - -89.1 (tt)
     - -89.1
     - -84.0 (fast)
     - ≤ -66
     - dBc
     - extracted
     - driver
   * - Input noise, 1 Hz to 10 kHz
     - gain 8, 1 kohm source, tt, 27 C
     -
     - 7.6
     -
     - ≤ 25
     - uVrms
     - extracted, .noise
     - noise
   * - Input noise, 1 Hz to 10 kHz
     - gain 8, 1 kohm source, tt, 85 C
     -
     - 8.6
     -
     - ≤ 25
     - uVrms
     - extracted, .noise
     - noise
   * - Held noise, 1 Hz to 1 GHz at held
     - gain 2, sampler tracking, 1 kohm source
     - 57.3 (slow)
     - 67.8
     - 78.0 (fast)
     - ≤ 212, project
     - uVrms
     - extracted, .noise
     - held_noise
   * - Held noise, 1 Hz to 1 GHz at held
     - gain 8, sampler tracking, 1 kohm source
     - 144.7 (slow)
     - 170.6
     - 195.6 (fast)
     - ≤ 212, project
     - uVrms
     - extracted, .noise
     - held_noise
   * - Held noise, 1 Hz to 1 GHz at held
     - gain 2 and gain 8, tt, 85 C
     - 75.1 (gain 2)
     -
     - 189.6 (gain 8)
     - ≤ 212, project
     - uVrms
     - extracted, .noise
     - held_noise
   * - SNR of the held samples
     - full-scale sine, 1.2 Vpp at gain 2, against the held noise
     - 74.7 (fast)
     - 75.9
     - 77.4 (slow)
     -
     - dB
     - extracted, .noise
     - held_noise
   * - SNR of the held samples
     - full-scale sine, 1.6 Vpp at gain 8, against the held noise
     - 69.2 (fast)
     - 70.4
     - 71.8 (slow)
     -
     - dB
     - extracted, .noise
     - held_noise
   * - Folded noise, input-referred, in 10 kHz
     - gain 2, band above fs/2 folded in
     - 14.1 (slow)
     - 16.5
     - 18.8 (fast)
     - ≤ 25, project
     - uVrms
     - extracted, .noise
     - held_noise
   * - Folded noise, input-referred, in 10 kHz
     - gain 8, band above fs/2 folded in
     - 10.0 (slow)
     - 11.6
     - 13.0 (fast)
     - ≤ 25, project
     - uVrms
     - extracted, .noise
     - held_noise
   * - Folded noise, input-referred, in 10 kHz
     - gain 2 and gain 8, tt, 85 C
     - 13.0 (gain 8)
     -
     - 18.4 (gain 2)
     - ≤ 25, project
     - uVrms
     - extracted, .noise
     - held_noise
   * - Input offset, sigma
     - 30 mismatch samples, tt
     -
     - 0.68
     -
     - ≤ 2
     - mV
     - extracted, mismatch
     - offset
   * - Start-up time
     - after vdd passes 2.7 V, 10 us and 1 ms ramps
     - 0 (every corner)
     - 0
     - 0 (every corner)
     - ≤ 20
     - us
     - extracted
     - startup
   * - Supply current
     - tt, input at vref
     -
     - 317
     -
     - ≤ 360
     - uA
     - extracted
     - supply
   * - SFDR
     - gain 2, 1.2 Vpp at res, 5.469 kHz
     - 83.9 (fast)
     - 89.2
     - 89.2 (tt)
     - ≥ 76, goal
     - dB
     - extracted
     - driver
   * - PSRR, input-referred
     - 1 kHz, gain 8
     - 80.6 (fast)
     - 83.3
     - 83.3 (tt)
     - ≥ 60, goal
     - dB
     - extracted
     - psrr
   * - Droop of a held sample
     - 2.0 V held while res falls to 0.4 V
     - 0.53 (slow)
     - 0.58
     - 0.64 (fast)
     - ≤ 2, project
     - mV
     - extracted
     - hold
   * - Reference line regulation
     - 2.7 V to 3.6 V, at -40 C and 85 C
     - 4.1 (fast, 85 C)
     - 5.9 (-40 C)
     - 5.9 (slow, -40 C)
     - ≤ 10, project
     - %/V
     - extracted
     - bias
   * - Range switch on-resistance
     - worst tap, both ranges, at -40 C and 85 C
     - 354 (fast, gain 8, -40 C)
     - 747 (gain 2, 85 C)
     - 1551 (slow, gain 2, 85 C)
     - ≤ 2000, project
     - ohm
     - extracted
     - switch

The string current through the 10 ohm source of vref accounts for about 0.11 %
of the gain-8 error, by calculation. A start-up time of 0 us means that the
core current is within 2 % of its static value by the time the supply passes
2.7 V. The held sample droops by 0.53 mV to 0.64 mV, because the held and res
wires of the drawn sampler couple by 1.5 fF (design notes, section 3.5). The
offset sigma of 30 samples reads 0.68 mV, and the estimate of a sigma from 30
samples has a spread of about 13 %. A run of 300 mismatch samples of the
extracted driver with every cell drawn (``signoff sim signoff/turvel.toml
offset --samples 300 -j 2`` on 55e44b2, 14 min of wall time) gave 0.86 mV,
with a mean of -0.18 mV and samples from -2.29 mV to +2.07 mV, against 0.84 mV
from the 30 samples of the offset row on that op-amp. That run was made on the
earlier, smaller input pair and has not been repeated on the quieter op-amp.
In 10 of its samples ngspice's gmin stepping failed, and in 8 of them source
stepping failed as well, so the operating point came from the transient
fallback. The offset bench reads amp from 15 us to 20 us of its transient, so
the operating point is only its starting state.

In the run of 54f8503 ngspice reached the operating point only through its
transient fallback in one of the 60 mismatch samples of the dc gain bench
(gain 2, sample 30) and in the tt, gain-2 runs of the driver, loop and
held_noise benches, besides the power-down runs of section 4.6. Each of those
transient operating points finished, per the logs, and the figures of those
runs lie among those of the other corners and samples. The dc gain bench
reads res after 10 us of transient at each input level, so the operating
point is only its starting state. On 228a1bd, one ``signoff sim`` at tt of
the gain-8 sine record, then a bench of its own with the 20-period warm-up of
that revision, took 3 min 44 s of wall time and 222 s of CPU time with the
five cells extracted, against 132 s when only the core was drawn.

4.3 Op-amp core
---------------

The drawn op-amp core is judged on its own by ``signoff run
signoff/opamp.toml``, which gave the figures below in the CI run of 54f8503.
The open-loop gain is simulated on the extracted core at the three corners of
section 4.1, with the extracted bias_ref, feedback, reservoir and sampler
cells as its bias and load. At slow ngspice reached the operating point of
that deck only through its transient fallback, which finished. The other
figures are measured on the layout in the same run. The leaf cells are judged
in the same way by their own configurations (section 5).

.. list-table::
   :header-rows: 1
   :widths: 30 24 11 14 11 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
   * - Open-loop gain at 1 Hz with the driver's load (opamp_gain)
     - 107.0 (fast)
     - 112.3
     - 113.4 (slow)
     - ≥ 80
     - dB
   * - DRC with the kit's KLayout deck
     -
     - no error
     -
     - no error
     -
   * - LVS against stage1, stage2 and their dummies
     -
     - 38 devices and 10 ports match
     -
     - match
     -
   * - Largest distance from N+ outside a well to a substrate tie (LU.b, rules)
     -
     - 13.7
     -
     - ≤ 20
     - um
   * - Wide-line spacing faults on Metal1 to Metal5 and TopMetal2 (rules)
     -
     - 0 on every layer
     -
     - 0
     -
   * - Area, 75.8 um x 308.9 um
     -
     - 23,411
     -
     - reported
     - um²
   * - Wiring capacitance
     -
     - 707
     -
     - reported
     - fF

The op-amp core contains the devices below, from ``circuit/stage1.spice``
and ``circuit/stage2.spice``, where the reason for each size stands beside
the device. Every MOS is sg13_hv, and a bias unit is the 2.5 uA of one
bias_ref leg.

.. list-table::
   :header-rows: 1
   :widths: 22 10 22 14 32

   * - Device
     - Type
     - Size
     - Current
     - Purpose
   * - xmtail
     - PMOS
     - 76 um / 2 um
     - 47.5 uA
     - tail, 19 bias units
   * - xmna1 to xmna6, xmpa1 to xmpa6
     - PMOS
     - 6 x 72 um / 0.5 um a side
     - 23.75 uA a side
     - input pair, wide and short for gm1, in two common-centroid rows
   * - xmpd1 to xmpd4
     - PMOS
     - 72 um / 0.5 um
     -
     - pair dummies at the row ends, on tail
   * - xmsk1, xmsk2
     - NMOS
     - 75 um / 4 um
     - 62.5 uA
     - sinks, 25 bias units, 1.32 times the tail, 0.28 V of overdrive
   * - xmnc1, xmnc2
     - NMOS
     - 40 um / 1 um
     - 38.75 uA
     - NMOS cascodes, below bias-unit density for the sinks' room at slow
   * - xmpm1, xmpm2
     - PMOS
     - 62 um / 4 um
     - 38.75 uA
     - mirror, 0.4 V of overdrive for low gm and flicker noise
   * - xmpc1, xmpc2
     - PMOS
     - 31 um / 1 um
     - 38.75 uA
     - wide-swing PMOS cascodes, bias-unit density
   * - xmdrv
     - NMOS
     - 96 um / 1.5 um
     - 150 uA
     - stage-2 driver
   * - xmsrc
     - PMOS
     - 240 um / 2 um
     - 150 uA
     - stage-2 source, 60 bias units, sets the rising slew
   * - xrz
     - rppd
     - 2 um x 7.5 um
     - about 1 kohm
     - Miller zero resistor, above 1/gm2
   * - xcc
     - cap_cmim
     - 62 um x 62 um
     - 5.8 pF
     - Miller capacitor, scaled with gm1 so that the open-loop unity-gain
       frequency stays near 13 MHz at fast
   * - xmclamp
     - NMOS
     - 1 um / 0.45 um
     -
     - holds out1 at vss in power-down

The drawn core adds one dummy at each end of the sink, NMOS cascode, mirror
and PMOS cascode rows (``circuit/opamp.spice``).

4.4 Op-amp model
----------------

The Verilog-A macromodel ``model/opamp.va`` stands in for the op-amp core in
the driver's benches and carries the long records of section 4.5. The model
bench fits it to the extracted core with its real bias at each corner and
compares the two on the THD record. The table below gives the fitted figures
and the comparison from the model bench in the ``signoff run
signoff/turvel.toml`` of 54f8503 (section 4.2), with every cell extracted.
The source of the fitted figures is the extracted core, and the THD pairs name
the model first. At slow the operating points of the transistors' open-loop
decks, in the model and model_fit benches alike, were reached only through
ngspice's transient fallback, and each finished.

.. list-table::
   :header-rows: 1
   :widths: 40 17 17 17 9

   * - Figure
     - tt
     - slow
     - fast
     - Unit
   * - Open-loop gain at 0.1 Hz with the driver's load
     - 112.3
     - 113.4
     - 107.0
     - dB
   * - Dominant pole
     - 35.2
     - 26.2
     - 79.7
     - Hz
   * - Gain-bandwidth product, at 100 kHz
     - 14.6
     - 12.2
     - 17.8
     - MHz
   * - Slew rate, rising
     - 4.8
     - 3.1
     - 7.5
     - V/us
   * - Slew rate, falling
     - 9.7
     - 6.4
     - 14.6
     - V/us
   * - Output swing, open loop
     - 0.009 to 3.28
     - 0.006 to 2.68
     - 0.013 to 3.57
     - V
   * - Systematic input offset
     - 119
     - 67
     - 163
     - uV
   * - Quadratic and cubic terms, k2 and k3
     - -0.061, 0.085
     - -0.047, 0.071
     - -0.044, 0.115
     - 1/V, 1/V²
   * - Output resistance at 100 kHz
     - 818
     - 901
     - 758
     - ohm
   * - Largest static transfer departure, 0.4 V to 2.0 V, input-referred
     - 0.04
     - 0.03
     - 0.08
     - uV
   * - THD of the held samples, model and transistors
     - -88.8, -89.1
     - -86.7, -87.2
     - -83.9, -84.0
     - dBc
   * - Model against transistor THD (limit ≤ 3 dB)
     - 0.33
     - 0.56
     - 0.06
     - dB
   * - THD of res at the sampling instants, model and transistors
     - -118.5, -105.5
     - -119.9, -106.8
     - -116.9, -103.5
     - dBc
   * - CPU time of the record, model and transistors
     - 97, 241
     - 128, 313
     - 91, 295
     - s

The model meets the specification's 3 dB agreement on the held samples at
every corner. Their distortion is set by the sampler, which stays
transistors in both runs. The distortion of res is 12.9 dB to 13.4 dB lower in
the model. Its harmonics are mostly in quadrature in the transistors, so they
come from memory (most likely the level-dependent recovery from the sampling
capacitor's kick), which the model does not have. The fitted open-loop gain is
held to 80 dB by a project row of its own, read from the model_fit bench,
which runs the same characterisation of the transistors without the records.
The model saves a factor of 2.4 to 3.2 in CPU time, and no more, because
bias_ref, feedback and the sampler stay transistors. The CPU times were taken while the rest of the sign-off run shared the
machine's cores. An unloaded run on the earlier revision, whose leaves were
schematics (c710c59), gave 39 s and 108 s at tt.

4.5 Long records and converter linearity
----------------------------------------

The long records run the driver on the fitted model with the transistor
sampler, M = 4096 held samples of J = 127 cycles (3.101 kHz), outside CI
(``make long``). The sine-wave histogram test runs a seeded 12-bit SAR over
0.45 V to 1.95 V behind a static map of the driver taken from the model bench's
records (``make histogram``, section 7.4). The table below gives the main
figures from the runs of the revision that drew the macro, made with the
2 kohm Riso and the earlier op-amp. They have not been made again since the
larger Riso (design notes, section 1.11) or the quieter op-amp with its
4.2 kohm Riso (section 1.14), and stay on that revision until the circuit
stops changing; the 128-sample THD of the driver bench did not move by more
than 0.1 dB at fast through either change. The long records
and the histogram maps of the model come from the model with the extracted
cells, the histogram maps of the transistors from the extracted cells. The
full tables, the runs of the revision that added the model and its first,
failed run of the long records are kept in ``doc/long_records.rst``.

.. list-table::
   :header-rows: 1
   :widths: 40 17 17 17 9

   * - Figure
     - tt
     - slow
     - fast
     - Unit
   * - THD, gain 8, 1.6 Vpp, long record
     - -89.2
     - -90.5
     - -84.0
     - dBc
   * - SINAD, gain 8, 1.6 Vpp, long record
     - 89.1
     - 90.5
     - 84.0
     - dB
   * - SFDR, gain 8, 1.6 Vpp, long record
     - 93.2
     - 92.0
     - 86.1
     - dB
   * - ENOB, gain 8, long record
     - 14.51
     - 14.74
     - 13.66
     -
   * - THD, gain 2, 1.2 Vpp, long record
     - -87.5
     - -92.7
     - -82.7
     - dBc
   * - SFDR, gain 2, 1.2 Vpp, long record
     - 89.4
     - 93.7
     - 84.0
     - dB
   * - INL added by the driver, model map and transistor map
     - 0.143, 0.142
     - 0.084, 0.083
     - 0.280, 0.281
     - LSB
   * - INL of driver and SAR, transistor map
     - 0.308
     - 0.234
     - 0.446
     - LSB

The INL figures hold within 0.005 LSB for the 2^22-sample histogram. One LSB
is 366 uV.

4.6 Power-down, range change and overload
-----------------------------------------

With enable low, bias_ref pulls every gate line of the core, the bias legs and
both stages to the rail that turns its devices off, cuts its start-up pull-up
and holds the sense node low, and stage 2 holds out1 at vss. The op-amp output
is then high-impedance and amp rests at vref through the string, so res holds
1.2 V for the ADC. When enable rises, the start-up kick restarts the core, the
bias lines return and the loop settles res. The enable pin drives a
Schmitt trigger (section 9.4), so a slow or noisy edge restarts the core
exactly once. The range pin may change while the driver runs. The change is
made on a rising edge of sample so that it is complete inside one track
window. An input beyond the
range drives amp to a rail, and the driver recovers within one track window
once the input returns.

The table below gives the figures at each corner from the ``signoff run`` of
``signoff/turvel.toml`` of 54f8503 (powerdown, wake, enable_ramp, range and
overload benches), with every cell extracted. Every time is to res within
1.6 mV (0.1 % of 1.6 V) of its final value.

.. list-table::
   :header-rows: 1
   :widths: 28 30 9 9 9 9 6

   * - Parameter
     - Conditions
     - tt
     - slow
     - fast
     - Limit
     - Unit
   * - Supply current in power-down
     - enable low, mean over 20 us of a transient
     - 1.07
     - 0.87
     - 0.97
     - ≤ 1000
     - nA
   * - Wake time, long power-down
     - gain 8, res at 2.0 V, sampler tracking
     - 1.33
     - 1.69
     - 1.11
     - ≤ 10
     - us
   * - Wake time, long power-down
     - gain 8, res at 0.4 V, sampler tracking
     - 1.34
     - 1.72
     - 1.09
     - ≤ 10
     - us
   * - Wake time, 200 ns power-down
     - gain 8, res at 2.0 V, sampler tracking
     - 1.29
     - 1.61
     - 1.08
     - ≤ 10
     - us
   * - Wake time, 200 ns power-down
     - gain 8, res at 0.4 V, sampler tracking
     - 1.28
     - 1.60
     - 1.07
     - ≤ 10
     - us
   * - res from its target at the end of a wake run
     - worst of the four cases above
     - 1.83
     - 1.35
     - 2.28
     - ≤ 10
     - mV
   * - Kicks of the core
     - enable 0 to vdd and back through 1 kohm, 10 us and 200 us ramps
     - 1
     - 1
     - 1
     - exactly 1
     - \-
   * - Wake time on an enable ramp
     - from sleep crossing half the supply, worse ramp
     - 1.28
     - 1.63
     - 1.05
     - ≤ 10
     - us
   * - res from its target at the end of the on phase
     - either ramp
     - 1.83
     - 1.34
     - 2.28
     - ≤ 10
     - mV
   * - Enable threshold VT+
     - 200 us ramp
     - 1.93
     - 1.63
     - 2.08
     - ≤ 0.7 vdd
     - V
   * - Enable threshold VT-
     - 200 us ramp
     - 1.33
     - 1.08
     - 1.45
     - ≥ 0.3 vdd
     - V
   * - Enable hysteresis, VT+ minus VT-
     - 200 us ramp
     - 0.59
     - 0.55
     - 0.63
     - ≥ 0.2
     - V
   * - Enable hysteresis, VT+ minus VT-
     - 10 us ramp
     - 0.79
     - 0.74
     - 0.83
     - ≥ 0.2
     - V
   * - Kicks of the core, rippled ramps
     - 200 us ramps with 0.18 Vpp at 1 MHz and at 100 kHz
     - 1
     - 1
     - 1
     - exactly 1
     - \-
   * - Lowest core current between the trips
     - every ramp, as a fraction of the on value
     - 0.9997
     - 0.9996
     - 0.9998
     - ≥ 0.9
     - \-
   * - Distance of sleep and awake from their rails
     - every ramp, between the trips
     - 0.03
     - 0.02
     - 0.13
     - ≤ 300
     - mV
   * - Peak supply current on a rising ramp
     - either ramp
     - 317
     - 232
     - 421
     -
     - uA
   * - Peak supply current on a falling ramp
     - either ramp, for about 20 ns at the trip
     - 724
     - 504
     - 874
     -
     - uA
   * - Range change, gain 2 to 8
     - vin at vref + 0.1 V, res 1.4 V to 2.0 V
     - 0.63
     - 0.76
     - 0.51
     - ≤ 2
     - us
   * - Range change, gain 8 to 2
     - vin at vref + 0.1 V, res 2.0 V to 1.4 V
     - 0.63
     - 0.77
     - 0.51
     - ≤ 2
     - us
   * - Largest excursion of inn
     - either range change
     - 224
     - 230
     - 219
     -
     - mV
   * - Excursion of inn outside both taps
     - either range change
     - 9.5
     - 2.6
     - 8.5
     -
     - mV
   * - Overload recovery from the upper rail
     - vin from vref + 0.35 V to vref + 0.1 V, gain 8
     - 0.77
     - 0.92
     - 0.60
     - ≤ 2
     - us
   * - Overload recovery from the lower rail
     - vin from vref - 0.35 V to vref - 0.1 V, gain 8
     - 1.28
     - 1.34
     - 1.12
     - ≤ 2
     - us
   * - Distance of amp from its rail in overload
     - worse of both rails, after 20 us
     - 23
     - 16
     - 27
     - ≤ 300
     - mV

The power-down current is leakage alone, about a thousandth of its limit. A
long power-down starts the run from the power-down operating point, and the
short one is a 200 ns low pulse on enable from a running driver. The long one
takes up to 0.12 us more (slow, res at 0.4 V). As the bias lines return, the
loop overshoots before res settles. In the run of 54f8503 ngspice reached the
power-down operating point only through its transient fallback in the
powerdown and enable_ramp benches at tt and slow and in three of the six long
power-down runs of the wake bench (both at slow, and tt with res at 2.0 V),
while gmin stepping reached it at fast. The fallback is most likely needed
because the inner nodes of the off core are held by leakage alone. Each of
those transient operating points finished, per the logs, and each run starts
from the end of its pseudo-transient. The wake time is measured with the
sampler tracking, because with the clock running the figure would follow the
clock phase. A driver that wakes during a hold also meets a kick of about
133 mV at the next track edge (0.8 V from vref, shared by 20 pF and 4 pF), which
that track window must absorb.

The enable ramp bench drives enable from 0 to vdd through 1 kohm, holds it,
ramps it back to 0 and holds it again, with the supply steady, the sampler
tracking and gain 8 toward res = 2.0 V. A kick is counted each time the
voltage across the core resistor rises through half its on value, so a core
that never starts reads 0 and one that restarts on the falling ramp reads 2.
The thresholds are read where sleep crosses half the supply. On the 10 us
ramp the trigger's own delay adds about 0.2 V to the hysteresis, so the
200 us ramp gives the static figure. The sag and the distance from the rails
are taken from 10 us after the rising trip to 0.2 us before the falling one.
On the rising ramp the peak supply current is the driver's own on current,
with no spike from the start-up. At the falling trip the pull switches snap
on together and charge the bias lines to their rails, which draws about 5 pC
above the on current within 20 ns at fast.

The excursion of inn during a range change is the step of inn to the new
tap's voltage as the switches change over, which the loop then removes
(75 mV when the gain rises, 300 mV less the loop's response when it falls).
The range buffer breaks one switch device as it makes the other, so for a
fraction of a nanosecond no switch conducts and inn floats on its
capacitance. The second figure is how far inn leaves the span of the two tap
voltages, which a float kicked by the switch gates would show and a loop
transient alone would not. It reaches 9.5 mV at tt, and the range-change
times above include its effect on res. The overload figures show that amp
reached within 27 mV of the rail it was driven to, so both recoveries start
from saturation.

4.7 Gain error over mismatch
----------------------------

The gain is set by the ratio of the string units, whose own mismatch is the
largest part of the gain error's spread. The table below gives the dc gain
error of 30 mismatch samples at tt from the ``signoff run`` of
``signoff/turvel.toml`` of 54f8503, beside the nominal figure from ``signoff
sim`` of the dcgain bench without mismatch (``--samples 0``) on fa496e2, both
with every cell extracted. The nominal figure comes from the earlier op-amp
and has not been simulated again on the quieter one. The macro's own dc gain
rows of 54f8503, extracted with wire resistance and without mismatch, read
-0.0053 % and -0.110 % at tt (section 5.3). Every sample draws the mismatch
of the MOS devices, the rppd units and the MIM capacitors. The mean signed
error is negative, because the string current through the 10 ohm source of
vref lowers the gain.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Range
     - Nominal
     - Mean
     - Sigma
     - Worst
     - Mean + 3 sigma
     - Limit
   * - Gain 2 (\%)
     - -0.016
     - -0.012
     - 0.025
     - 0.071
     - 0.088
     - ≤ 0.5
   * - Gain 8 (\%)
     - -0.111
     - -0.113
     - 0.084
     - 0.334
     - 0.366
     - ≤ 0.5

The mean and the sigma are those of the signed error, and mean plus three
sigma is taken away from zero. The rows ``gain_mismatch`` (every sample),
``gain_mismatch_3sigma`` (magnitudes) and ``gain_mismatch_signed_3sigma``
(signed, within ±0.5 %) hold these figures. With the earlier units of 2 um by
61.64 um the signed mean plus three sigma at gain 8 was 0.50 %. The drawn
string adds no figure of its own here, because ngspice draws mismatch from
the kit's model alone and knows nothing of the gradients that the common
centroid of the drawn string cancels.

4.8 Noise at the converter
--------------------------

The ADC's sampling capacitor holds the noise of every band that reaches it,
and sampling at 100 kS/s folds all of it into the first Nyquist zone, 0 to
50 kHz, where no digital filter can part it from the signal. The held_noise
bench therefore integrates the noise at held, with the sampler tracking and
the 1 kohm source, over three bands: to 10 kHz (N10k), to 50 kHz (N50k) and
to 1 GHz (N1G). The held noise is N1G. The SNR is that of the range's
full-scale sine (1.6 Vpp at gain 8, 1.2 Vpp at gain 2) against it. The folded
noise is sqrt(N10k² + (N1G² - N50k²) x 2 x 10 kHz / 100 kHz) / G, referred to
the input, which spreads the noise above fs/2 evenly over the first zone and
keeps the fifth of it that falls in a 10 kHz band, where G is the gain from
vin to held at 1 kHz that the same run measures. The rows
``held_noise_gain`` and ``held_noise_gain_hot`` hold that gain within 1 % of
the range's gain (-0.01 % to -0.12 % in every run), so that a driver that has
lost its gain cannot pass on the small noise of a dead output. Each figure is a
``.noise`` estimate of the continuous-time driver, because ngspice has no
periodic noise analysis, from the ``signoff run`` of ``signoff/turvel.toml``
of 54f8503 with every cell extracted.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - Gain 2, held (uVrms)
     - Gain 2, SNR (dB)
     - Gain 2, folded (uVrms)
     - Gain 8, held (uVrms)
     - Gain 8, SNR (dB)
     - Gain 8, folded (uVrms)
   * - tt, 27 C
     - 67.8
     - 75.9
     - 16.5
     - 170.6
     - 70.4
     - 11.6
   * - tt, 85 C
     - 75.1
     - 75.0
     - 18.4
     - 189.6
     - 69.5
     - 13.0
   * - slow
     - 57.3
     - 77.4
     - 14.1
     - 144.7
     - 71.8
     - 10.0
   * - fast
     - 78.0
     - 74.7
     - 18.8
     - 195.6
     - 69.2
     - 13.0
   * - Limit
     - ≤ 212
     -
     - ≤ 25
     - ≤ 212
     -
     - ≤ 25

The rows ``held_noise`` and ``folded_noise`` hold these figures at every
corner, and ``held_noise_hot`` and ``folded_noise_hot`` at tt and 85 C. The
limit of the held noise is twice the quantisation noise of a 12-bit
converter over 0.45 V to 1.95 V (106 uVrms). At gain 8 and tt the driver
holds 1.6 times that quantisation noise. By calculation, the converter would
see an SNR of 69.0 dB (11.2 bits) for the 1.6 Vpp sine, and 68.4 dB
(11.1 bits) for a sine over its whole 1.5 V span, where the converter alone
would give 74.0 dB. At fast these are 68.1 dB and 67.6 dB. The converter
step of ``make thd`` (``python3 -m turvel.converter``), run on the gain-8
records of the driver bench and the held noise of the same run (distortion
included), prints a SINAD of 70.3 dB (11.4 bits) with the held noise and
69.0 dB (11.2 bits) with the quantisation noise as well at tt, 71.7 dB
(11.6 bits) and 69.9 dB (11.3 bits) at slow, and 69.1 dB (11.2 bits) and
68.0 dB (11.0 bits) at fast. The folded noise is below the 25 uVrms of the
specification's noise row in both ranges, although it is 1.5 to 2.2 times
the row's own 1 Hz to 10 kHz figure at the same temperature.

Nearly all of the held noise lies above 50 kHz. It is the driver's white
noise over the noise bandwidth of the loop and the reservoir in cascade. At
fast and gain 8 the string seen from the tap holds 36 % of its power, the
input pair 24 %, the sinks 19 % and the PMOS mirror 8 % (``make held_shares
CORNER=fast`` on 1d94a7a, schematic). Riso (4.2 kohm) puts the reservoir's
corner at 1.6 MHz, near the gain-8 loop's crossover, so the loop and the
reservoir set that bandwidth together. kT/C of the 4 pF sampling capacitor (32 uV) is a small part of
it. ``make held_shares CORNER=fast`` prints each device group's share over
the whole band and above fs/2.

The SINAD and ENOB of the gain-8 sine record come from a noiseless transient
record and are distortion alone (89.1 dB and 14.5 bits at tt, 14.2 bits at
slow, 84.0 dB and 13.7 bits at fast, from the converter step on the run of
54f8503). ``make thd`` adds the held noise of the same corner and
prints the SINAD and ENOB that the converter would see, with and without its
own quantisation noise.

5 Layout
========

Every cell is drawn from the kit's PCells by its own short klayout.db script
under ``layout/``, which places one device at a time and draws its own
straight wires. The scripts share only the layer table and the drawing
primitives of ``layout/canvas.py``. Every bench of sign-off simulates the
extracted cells with their wiring capacitance, and each cell is judged alone
by its own configuration under ``signoff/``, which runs DRC, LVS, the kit
rules that the project measures itself (LU.b and the wide-line spacing) and
one row on the cell alone. The table below gives the area and the extracted
wiring of each cell (the capacitors, and for feedback the resistors, of the
netlist that its configuration extracts), from the ``signoff run`` of each
configuration in the CI run of 54f8503.

.. list-table::
   :header-rows: 1
   :widths: 16 22 14 14 34

   * - Cell
     - Size
     - Area
     - Wiring
     - Row on the cell alone
   * - opamp
     - 75.80 x 308.85 um
     - 23,411 um²
     - 707 fF
     - open-loop gain with the driver's load
   * - bias_ref
     - 57.56 x 91.30 um
     - 5,255 um²
     - 353 fF
     - line regulation
   * - feedback
     - 89.46 x 132.88 um
     - 11,887 um²
     - 635 fF, 162 resistors
     - gain-8 ratio with wire resistance
   * - reservoir
     - 133.98 x 120.66 um
     - 16,166 um²
     - 76 fF
     - settling of res after a sample kick
   * - sampler
     - 54.83 x 81.03 um
     - 4,443 um²
     - 50 fF
     - hold droop as res falls
   * - turvel (macro)
     - 262.08 x 329.28 um
     - 86,298 um²
     - with wire resistance
     - dc gain error in each range

5.1 Op-amp core
---------------

The op-amp core is drawn from the kit's PCells by ``layout/opamp.py`` as one
column of device rows, whose size is given in section 4.3. The Miller
capacitor sits at the top, with its top plate on TopMetal1 (zero) and its
bottom plate on Metal5 (amp). Below it come the stage-2 driver with Rz beside
it, the stage-2 source, the PMOS cascodes and mirror, the NMOS cascodes and
sinks, the input pair in two common-centroid rows and the tail at the bottom.
The PMOS rows and the stage-2 source share one well. The tail stands 4 um from
the pair, because the nBuLay of their ties are on different nets and must be
3.2 um apart (NBL.c).

Each row ends in a dummy unit, and substrate ties run along the long side of
every NMOS row for LU.b. The nets run on Metal3 trunk tracks on both sides of
the column, and nets that never overlap in height share a track. The fingers
are few and wide, because every finger is a device of its own in the
extracted netlist. The extracted core holds 109 devices with its dummies.

.. figure:: opamp_layout.png
   :height: 600px
   :alt: Drawn op-amp core

   Drawn op-amp core, made by ``layout/plot.py`` from the GDS that
   ``layout/opamp.py`` writes.

5.2 Leaf cells
--------------

The feedback string is one row of 18 rppd bars of 4 um x 61.64 um, a dummy at
each end and the two halves of every unit placed symmetrically about the
row's centre, so that both the 1 : 7 and the 4 : 4 ratios are immune to a
linear gradient. Unit 8 takes the outer pair and unit 1 the inner pair. The
taps join neighbouring bars at the top, and the mid links between halves run
along the bottom on 2 um Metal2 and Metal3 tracks, all of the same length.
Clead stands above units 8 to 5, and the two transmission gates and the range
buffer sit at the inn end, with inn rising on Metal4 between the gates, clear
of range and the select lines. Extracted with its wire resistance, the string
keeps the gain-8 ratio within 0.00021 % of eight and the gain-2 ratio within
0.0014 % of two at every corner (feedback's own configuration, 54f8503).

In bias_ref the K = 4 NMOS pair is one row of five 10 um x 2 um units, B B A B
B, with a dummy at each end, and the core resistor lies below it. The PMOS
mirror is interdigitated as A B B A of 4 um halves with dummies, in one n-well
with the bias legs' PMOS. The long lift resistors are straight rppd bars in
series (design notes, section 3.7). The Schmitt trigger, its buffer, the
inverter for awake and the pull switches sit in the top rows, at the end away
from the core, with the buffer's PMOS beside the start-up devices.

The reservoir is a 2 x 2 array of the four 5 pF cap_cmim with res on the top
plates, joined on TopMetal1, and vss on a Metal5 sheet under the bottom
plates. Riso (1.23 um x 19.8 um) lies beside the array. A full-scale step at
fast puts 0.56 V across it at the peak, about 0.13 mA or 0.11 mA per um of
width at its nominal resistance (a copy of the step deck of the CI run of
54f8503 that also reads the voltage across Riso, extracted cells), and each
of its heads has contacts and via arrays rated above that current.

The sampler holds its transmission gate, the half-size dummies and the clock
inverters in two rows below the 4 pF cap_cmim, with held kept short. The
switch PMOS has an n-well and tie of its own, apart from its dummy's.

.. figure:: leaves_layout.png
   :width: 100%
   :alt: Drawn leaf cells

   bias_ref, feedback, the reservoir and the sampler, left to right at one
   scale, made by ``layout/plot.py`` from the GDS that their scripts write.

5.3 Macro
---------

The turvel macro is the hard block that a chip places. ``layout/turvel.py``
reads the GDS of the four delivered leaves, places them as instances, draws
the wires between them on straight metal and writes both
``build/gds/turvel.gds`` and its LEF abstract, ``build/lef/turvel.lef``. The
sampler is the ADC's and is not part of the macro. The macro measures
262.08 um x 329.28 um (86,298 um², aspect 0.80) in the CI run of 54f8503,
against 56,719 um² for the four leaves alone, and both sides are multiples of
3.36 um, so that a flipped macro keeps its pins on the routing tracks.

The core stands as one column on the right. The feedback string, bias_ref
and the reservoir stack in a second column on the left. The string and
bias_ref are turned by 90 degrees so that their ports face the core, and the
reservoir is mirrored so that Riso faces it. A channel of about 28 um between
the columns carries the inter-cell wires:

- amp on a 4 um Metal5 spine from the string's top to Riso and onto the
  bottom plate of the core's Miller capacitor, with two more links to the
  core's amp trunk;
- inn straight across on Metal4 from the string's switches to the core's inn
  trunk, 31 um, with a vss line on either side;
- the bias lines on Metal3 tracks, vss on a 2 um track between vbn and vbnc,
  vbpc and sleep, with vbp, vbpc and sleep crossing the core on Metal4 to its
  far side;
- vref on one 6 um Metal2 riser from its pin to the string, with no via.

A vss ring along the edge and a vdd ring 1 um inside it, each 3 um wide on
Metal4 and Metal5 joined by Via4 arrays, carry the supplies. vdd reaches the
top and bottom edges on two 6 um TopMetal1 tabs across the vss ring. Every
signal pin sits on Metal2 or Metal3 at an edge, passes under the rings, and
has its centre on a multiple of 3.36 um, which is on the 0.42 um and 0.48 um
routing pitches. The pins are given in the table below, with
positions from the macro's lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 30 30

   * - Pin
     - Metal
     - Edge
     - Centre
     - Width
   * - vdd
     - TopMetal1, and Metal4 and Metal5 of the inner ring
     - top and bottom
     - x = 211.68 um
     - 6 um, ring 3 um
   * - vss
     - Metal4 and Metal5 of the outer ring
     - all four
     - ring
     - 3 um
   * - vin
     - Metal3
     - right
     - y = 70.56 um
     - 0.7 um
   * - vref
     - Metal2
     - bottom
     - x = 154.56 um
     - 6 um
   * - range
     - Metal3
     - bottom
     - x = 164.64 um
     - 0.7 um
   * - enable
     - Metal3
     - left
     - y = 137.76 um
     - 0.7 um
   * - res
     - Metal3
     - left
     - y = 255.36 um
     - 3 um

The LEF holds the size, the pins on their own metals and obstructions over
everything else. On Metal2 and Metal3 the obstruction leaves a notch 0.3 um
wider than each pin on either side, so that a router reaches every pin from
outside. On Metal4, Metal5 and TopMetal1 it stops at the inner ring, so that a
chip's supply grid can drop vias onto both rings from above. The layout
script refuses to write a LEF whose signal pin is off the pitch, narrower
than a minimum wire, away from the edge or under an obstruction on its own
layer. OpenROAD's detailed router was given the LEF with the macro on the
routing grid in an empty die and each signal pin tied to a die pin
(``make access``, outside CI, on 4f13e19, whose layout scripts are those of
54f8503). It found 86 planar access points and no via access point on the
macro's pins and none of the five signal pins without one, and it routed the
five nets with no violation. The supplies were not routed in that run.
TopMetal2 carries no metal of the macro and is left open in the LEF for the
chip's supply straps. No chip signal should cross the core or the string on
it, because the LEF does not forbid that.

The vref route is 11.5 squares of Metal2, about 1.18 ohm at the kit's highest
sheet resistance of 0.103 ohm per square, within the 4 ohm budget. At about
-0.011 % of gain-8 error per ohm it accounts for about -0.013 % of the gain-8
error, by calculation, against the -0.11 % that the bench's own 10 ohm
reference source gives.

The macro is judged by ``signoff/macro.toml``, whose cells are turvel and the
sampler, both from their layouts, because the gain deck loads res with the
sampler. It runs DRC, LVS of the whole macro against ``circuit/turvel.spice``
and its children (119 devices and 7 ports after parallel devices are merged),
extraction with wire resistance (2,131 fF and 2,322 resistors of wiring), the
LEF check, the kit rules that the project measures, and one row on the macro
alone: the dc gain error in each range, from ``bench/dcgain.sp``. Its
``signoff run`` in the CI run of 54f8503 gave SIGNOFF PASS with the figures
below, signed, from the extracted layout. Magic's resistance extraction splits
the nets a little differently on each run, so the figures move by up to
0.0002 % between runs. Every simulation of the macro has a 1 Tohm shunt at every node
(ngspice's rshunt), because the extracted substrate paths under the string, of
hundreds of kilohms to gigohms, left the operating point badly conditioned
(design notes, section 3.10). Two planted faults, an inn link that misses the
core's trunk and a LEF without its TopMetal1 obstruction, fail LVS and the LEF
check.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - dc gain error, gain 2
     - magnitude ≤ 0.5 %
     - -0.0053 %
     - -0.0051 %
     - -0.0057 %
   * - dc gain error, gain 8
     - magnitude ≤ 0.5 %
     - -0.110 %
     - -0.101 %
     - -0.121 %
   * - LU.b, worst distance to a substrate tie
     - ≤ 20 um
     - 14.6 um
     -
     -

.. figure:: turvel_layout.png
   :height: 600px
   :alt: Drawn turvel macro

   The turvel macro, made by ``layout/plot.py`` from the GDS that
   ``layout/turvel.py`` writes. The reservoir is at the top left, bias_ref
   below it and the feedback string at the bottom left, the core on the
   right.

6 Typical performance
=====================

The plots below are made by ``doc/plots.py`` (``make plots``) from ``signoff
sim`` runs at tt with every cell extracted, on the cells and decks of
be587af. The step and noise plots come from copies of the run decks that also
write the waveform and the density, and each copy must print the figures of
its run.

.. figure:: thd_spectrum.png
   :alt: Spectrum of the held samples at gain 8

   Spectrum of the held samples at gain 8, 1.6 Vpp at 5.469 kHz. Bench
   driver at gain 8, corner tt, extracted cells.

.. figure:: loop_gain.png
   :alt: Loop gain at gain 2 and gain 8

   Loop gain and phase in both ranges with full load. Bench loop, corner tt,
   extracted cells.

.. figure:: step_response.png
   :alt: 1.6 V step at res

   The 1.6 V step at res at gain 8 (top) and its error against the final value
   in each track window (bottom). Bench step, corner tt, extracted cells.

.. figure:: noise_density.png
   :alt: Input-referred noise density

   Input-referred noise density at gain 8 with the 1 kohm source, at 27 C and
   85 C. Bench noise, corner tt, extracted cells, ``.noise`` estimate.

7 Test methods
==============

7.1 Sine records
----------------

The driver bench records the held samples of a coherent sine in each range,
and the THD and SFDR rows read its gain-8 and gain-2 records. The input
carries J = 7 cycles in M = 128 samples at fs = 100 kS/s, so the tone is at
5.469 kHz. The record starts after 5 clock periods, and each sample is read
5 us after the sampler opens. The input amplitude is 0.1 V at
gain 8 (1.6 Vpp at res) and 0.3 V at gain 2 (1.2 Vpp at res).

The fundamental comes from the three-parameter least-squares sine fit at the
known frequency of IEEE Std 1241 (IEEE Standard for Terminology and Test
Methods for Analog-to-Digital Converters). SINAD comes from the
residual of that fit, and ENOB is (SINAD - 1.76 dB) / 6.02 dB. THD is the root
sum of harmonics 2 to 10, each read at the DFT bin that it folds to. SFDR is
the ratio of the fundamental to the largest other bin up to fs/2, DC
excluded. A harmonic above the tenth therefore shows in SFDR and SINAD but not
in THD. The gain is the fitted amplitude of the held record over that of the
input record.

A record is refused, and its row then fails, when J and M share a factor,
when a harmonic folds onto DC, the fundamental or fs/2, or when the record's
own four-parameter fit finds a cycle count more than 0.001 away from J. The
last case stops the leakage of a record that is not coherent from being
reported as distortion.

7.2 Other benches
-----------------

The other benches measure their figures as given below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Bench
     - Method
   * - loop
     - Voltage and current injection between the feedback tap and the
       op-amp's inverting input, combined into the loop gain, 1 kHz to 1 GHz.
       The phase margin is read at the 0 dB crossing.
   * - step
     - The input steps by 0.2 V at 20 us and back at 40 us, each on a rising
       edge of sample. The settling time is the last instant inside the 2.5 us
       track window at which res lies more than 1.6 mV from its final value.
   * - noise
     - ``.noise`` from 1 Hz to 10 kHz with the output at res, referred to the
       source behind the 1 kohm resistor, with the sampler held in track.
       ngspice has no periodic noise analysis, so the figure is an estimate of
       the continuous-time driver and leaves out the noise that sampling folds
       into the held value.
   * - held_noise
     - ``.noise`` at held with the sampler tracking and the 1 kohm source,
       integrated to 10 kHz, 50 kHz and 1 GHz in three analyses of one deck,
       in each range. The bench prints the held noise (to 1 GHz), the SNR of
       the range's full-scale sine and the folded input noise of section 4.8.
   * - offset
     - 30 mismatch samples with fixed seeds at tt. Each prints its signed
       offset, (v(amp) - vref) / 8 averaged from 15 us to 20 us with vin at
       vref, and the row takes the sigma of the signed values.
   * - startup
     - vdd ramps from 0 V in 10 us and in 1 ms. The core current is compared
       with its static value at the same supply from a ``.dc`` sweep, and the
       time runs from the instant vdd passes 2.7 V to the last exit from a 2 %
       band, floored at zero.
   * - supply
     - Mean current of vdd from 20 us to 70 us with the clock running. The
       sampler runs from the ADC's own supply and is not counted.
   * - psrr
     - Gain from vin to res over gain from vdd to res, at 1 kHz.
   * - hold
     - A 2.0 V sample is held while the input falls so that res reaches
       0.4 V. The droop is the change of held from 50 ns to 5 us after the
       sampler opens.
   * - bias
     - The reference alone, with enable on vdd through 1 kohm, swept from
       2.7 V to 3.6 V. The figure is the change of the core current relative
       to its value at 2.7 V, per volt.
   * - dcgain
     - The input steps from vref - d to vref + d (d = 75 mV at gain 8,
       300 mV at gain 2) with the sampler tracking. The gain is the change of
       res over the change of vin at the pin, each read after 10 us, and the
       bench prints its error from 2 or 8 signed and as a magnitude.
   * - powerdown
     - Enable held low through 1 kohm. The figure is the mean current of vdd
       from 20 us to 40 us of a transient, with the clock running.
   * - wake
     - Enable rises at 20 us after a 200 ns low pulse, or from the power-down
       operating point, with vin set for res at 0.4 V or 2.0 V at gain 8 and
       the sampler tracking. The figure is the last instant up to 60 us at
       which res lies more than 1.6 mV from its value at 59.9 us, counted
       from enable crossing half the supply.
   * - enable_ramp
     - Enable ramps from 0 to vdd through 1 kohm over 10 us or 200 us,
       starting at 5 us, holds for 40 us, ramps back to 0 over the same time
       and holds for 20 us, with the supply steady, vin set for res at 2.0 V
       at gain 8 and the sampler tracking. A kick is a rise of the voltage
       across the core resistor through half its on value. The wake time
       runs from sleep crossing half the supply on the rising ramp to the
       last instant that res lies more than 1.6 mV from its value at the end
       of the on phase, and the thresholds are the enable voltages where
       sleep crosses half the supply. The rippled runs add a 0.18 Vpp sine of
       1 MHz or 100 kHz to enable over both 200 us ramps, zero at each
       ramp's ends. The core sag is the lowest core voltage from 10 us after
       the rising trip to 0.2 us before the falling trip, as a fraction of
       its on value, and the creep is the largest distance of sleep from vss
       and of its complement from vdd in the same window.
   * - range
     - vin at vref + 0.1 V, range rising at 20 us and falling at 40 us, each
       on a rising edge of sample, judged inside its track window like the
       step. The bench also prints the largest excursion of inn from its
       final value and the largest excursion outside the span of tap1 and
       tap4.
   * - overload
     - vin at vref + 0.35 V from 10 us to 30 us and at vref - 0.35 V from
       50 us to 70 us, returning to vref ± 0.1 V on a rising edge of sample,
       judged inside its track window like the step. The rail gap is the
       distance of amp from vdd or vss just before the input returns.
   * - switch
     - The feedback cell alone, with a unit AC current into inn at 1 Hz,
       worst over the tap voltages of the output range.
   * - opamp_gain
     - A unity-gain follower at 1.2 V, closed at DC alone through 1 Gohm and
       1 F, with bias_ref and with the feedback cell at gain 8, the reservoir
       and the tracking sampler as load, all extracted. The figure is the
       AC gain at 1 Hz.

7.3 Model bench
---------------

The model bench runs at every corner on the extracted core, with bias_ref,
feedback, the reservoir and the sampler extracted as well. It first sweeps the
op-amp open loop, with both inputs driven and the feedback string, reservoir
and tracking sampler as its load. Three dc sweeps narrow onto the span where
amp runs from 0.3 V to 2.1 V, and the input voltage is fitted over 0.4 V to
2.0 V as vid = vos + (u + k2 u² + k3 u³) / a0, with u = amp - 1.2 V. The ac
response around that operating point gives the pole and the gain-bandwidth
product (the gain times the frequency at 100 kHz), and a current into amp the
output resistance. A 0.3 V differential overdrive gives the slew rates
between 0.8 V and 1.6 V.

The model has a tanh input stage with one limit for each direction, an
integrating node whose load carries the fitted polynomial, a swing clamp that
bends only within 20 mV of the measured rails, and the output resistance.
Because the polynomial loads the integrating node, the static transfer is the
transistors' and, above the dominant pole, the integrator sets amp as the
Miller loop does in the transistors. The bench characterises the model with
the same decks, scales its gain-bandwidth product and slew rates once by the
ratio of the two readings, and then runs the THD record of section 7.1 on the
model and on the transistors. Any failed simulation stops the bench with no
figure.

7.4 Sine-wave histogram
-----------------------

A 12-bit histogram needs millions of samples, far more than a transient can
give, so the histogram test runs in Python on a static map of the driver. The
map is the Chebyshev series whose terms are the offset, the fundamental and
the signed in-phase amplitudes of harmonics 2 to 10 of a held record, which
is exact for a static nonlinearity. The quadrature parts of the harmonics are
memory and are left out. The map drives a behavioural 12-bit SAR with a
seeded capacitor mismatch of 1 % per unit over a range of 0.45 V to 1.95 V,
so the 0.4 V to 2.0 V held swing overdrives both ends.

The test follows the sine-wave histogram method of IEEE Std 1241 and of the
lecture Introduction to ADC testing II: Basic standardized test methods
(histogram test with a sine wave). The record holds M = 2^22 samples of
J = 1021 cycles. The transition levels are T[k] = C - A cos(pi CH[k-1] / M),
with C and A taken from the counts of the end codes, so the INL is
terminal-based. With a noise-free drive every count is within one sample of
its expected value, which bounds every INL and DNL figure within
3 pi A / M, or 0.005 LSB at this length. The test reports the INL and DNL of
the driver and SAR together, of the SAR alone behind an ideal driver, and the
INL that the driver adds.

8 Corner crossings
==================

The supply, temperature and process ranges also cross in ways that the three
corners do not reach. Five crossings are run outside CI by ``make
crossings``, which is ``signoff run bench/crossings/crossings.toml``: ss at
2.7 V and 85 C, ff at 2.7 V and 85 C, ff at 3.6 V and -40 C, ss with bcs
passives and ff with wcs passives. At each of them the block benches of
bias_ref, the op-amp, feedback and the sampler and the loop, step,
power-down, wake, held_noise and enable_ramp decks run with every cell
extracted, except that the op-amp block bench places both stages from their
schematics so that its device probes reach them. Each bench's working
criteria are rows of that configuration with absolute limits. The last run,
on bde9c0b, gave SIGNOFF PASS: every judged figure met its limit and no run
failed. The sampler block bench's tracking time, which had missed its
working criterion of 1250 ns through the slower reservoir of the earlier
revisions (design notes, section 1.13), read 1208.9 ns at worst (ff with wcs
passives). The lowest phase margin was 77.8 deg (ss with bcs passives,
gain 2), the longest settling 1.11 us (ff with wcs passives), the largest
power-down current 1.2 nA (ff at 3.6 V and -40 C), the longest wake 1.49 us
(ff with wcs passives) and the largest held noise 194.8 uVrms (ss at 2.7 V
and 85 C, gain 8). The op-amp's sinks carried at least 1.24 times the tail
and kept at least 115 mV above Vdsat, and its NMOS cascodes at least 133 mV
(design notes, section 1.14). Every enable ramp, plain and rippled, started
the core exactly once. The gain-2 feedback response at 20 MHz reached
+0.44 dB at ff with wcs passives and -0.41 dB at ss with bcs passives,
against ±0.5 dB, once the lead capacitor was set for the larger input pair
and the drawn string (design notes, sections 1.10 and 1.14). The full
tables are in
``doc/crossings.rst``.

Two cases were found at the crossings and mended before that run. At ff,
3.6 V and -40 C the reference's start-up kick stayed on once the core ran, so
the start-up pull-down was strengthened. At ss, 2.7 V and 85 C the gain-2
range switch reached 2.2 kohm, so both range switches were widened. The
reference line regulation row (bias) of section 4.2 keeps the first case and
the range switch row (switch) the second, each at -40 C and 85 C.

9 Application information
=========================

9.1 Gain and range selection
----------------------------

Eight equal 8 kohm rppd units run from amp to vref. The midpoint, four units
above vref, gives gain 2 and the first tap gives gain 8. Because inn drives a
MOS gate alone, the selected transmission gate carries no DC current, and the
gain is set by the unit ratio alone. The range pin is buffered by two
inverters inside the cell, and the pin and its complement drive the two
transmission gates, so that exactly one gate is on in each range. The range
may change while the driver runs, on a rising edge of sample, and res settles
within 0.77 us at worst (section 4.6).

The units are 4 um by 123.28 um, four times the area that their ratio needs,
so that the string's own mismatch keeps the gain error within 0.5 % over
mismatch (section 4.7).

A 0.78 pF lead capacitor across the top four units cancels the pole that the
capacitance at inn forms with the resistance behind the gain-2 tap, which
would otherwise sit at about 16 MHz (schematic, before the string was drawn).
The capacitor matches the gate and the switches, wires and string at inn
together, as extracted from the drawn cell (design notes, section 1.10). In gain 8 it still bypasses the
top four units, so the feedback factor rises above about 10 MHz. The gain-8
phase margin of section 4.2 includes this.

vref carries the string current, so it must be driven from a low-impedance
source.

The feedback and reservoir cells contain the devices below. Resistances are
at res_typ and 27 C, every rppd bulk is on vss, and every MOS is sg13_hv.

.. list-table::
   :header-rows: 1
   :widths: 24 14 24 12 26

   * - Device
     - Type
     - Size
     - Value
     - Purpose
   * - xunit1a to xunit8b
     - rppd
     - 4 um x 61.64 um
     - 4.01 kohm
     - string units, each as two series halves about the row's centre
   * - xlead
     - cap_cmim
     - 22.8 um x 22.8 um
     - 0.78 pF
     - lead capacitor, bottom plate on amp
   * - xgain2n, xgain8n
     - NMOS
     - 4 um / 0.45 um
     -
     - range switches
   * - xgain2p, xgain8p
     - PMOS
     - 9 um / 0.4 um
     -
     - range switches
   * - xbuffer1n, xbuffer2n
     - NMOS
     - 1 um / 0.45 um
     -
     - range buffer
   * - xbuffer1p, xbuffer2p
     - PMOS
     - 2 um / 0.4 um
     -
     - range buffer
   * - xriso
     - rppd
     - 1.23 um x 19.8 um
     - 4.2 kohm
     - Riso, sets the noise bandwidth at held, about 0.11 mA per um at the step's peak
   * - xcres1 to xcres4
     - cap_cmim
     - 57.7 um x 57.7 um
     - 5.0 pF each
     - Cres, 20 pF in total

The lead capacitor's bottom plate is on amp, which the op-amp drives at low
impedance, because on the midpoint its parasitic would load the gain-2 tap.
The range switches were first sized at ss, 2.7 V and -40 C, where a 6 um
PMOS with a 3 um NMOS gave 1.62 kohm at worst. Up to about 1.2 V the PMOS is
nearly off there and the NMOS carries the tap alone. The crossings then showed
ss, 2.7 V and 85 C to be worse, because mobility falls faster than the
threshold, and both devices were widened by half. The two gates add about
15 fF to 22 fF at inn.

The block bench of the string and reservoir gives the figures below at tt,
from the tt corner of the ``make crossings`` run on bde9c0b, with both cells
extracted.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Unit
   * - Tap ratio error, gain 2, amp 0.6 V to 1.8 V
     - 0.00005
     - \%
   * - Tap ratio error, gain 8, amp 0.4 V to 2.0 V
     - 0.00011
     - \%
   * - String current, amp at 2.0 V
     - 12.5
     - uA
   * - Worst switch on-resistance, gain 2 (at the 1.5 V tap)
     - 614
     - ohm
   * - Worst switch on-resistance, gain 8 (at the 1.3 V tap)
     - 596
     - ohm
   * - Gain-2 feedback deviation at 20 MHz
     - +0.06
     - dB
   * - Gain-8 feedback deviation at 20 MHz
     - +2.03
     - dB
   * - Reservoir time constant
     - 101
     - ns
   * - Reservoir settling to 0.1 % after a 1.6 V step at amp
     - 700
     - ns

The lead capacitor follows the MIM corners while the gate load at inn does
not. At the crossings of section 8 the gain-2 feedback response at 20 MHz
ranged from -0.41 dB (ss with bcs passives) to +0.44 dB (ff with wcs
passives).

9.2 Output reservoir
--------------------

Riso runs from amp to res, and Cres holds res. Cres is split into four MIM
devices, because the kit allows at most 8 pF a device. When the ADC's switch
closes, Cres supplies the charge that the 4 pF sampling capacitor takes, and
Riso keeps that capacitive load off the op-amp output. Riso and the two
capacitors also set the bandwidth of the noise that the ADC holds, with a
corner at 1.6 MHz, near the gain-8 loop's crossover, and res follows amp
with a time constant of 101 ns at tt (124 ns with wcs passives, ``make
crossings`` on bde9c0b), which the kick, the step and the recoveries
include. The reservoir is outside the loop, so res must carry no DC load. A
DC current of 1 uA would move res by 4.2 mV.

During the 1.6 V steps the rppd model of Riso warns that the voltage across it
exceeds its vmax.

9.3 Sampling load
-----------------

The sampler cell models the ADC's sampling switch and capacitor. A CMOS
transmission gate connects res to held, and a 4 pF cap_cmim holds held
against vss. The switch is closed while sample is high (2.5 us of every
10 us at 100 kS/s) and opens on the falling edge of sample. The cell has the
pins below, in netlist order.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - the ADC's supply, for the clock buffer and the PMOS well
   * - vss
     - supply
     - ground, NMOS bulk and hold capacitor bottom plate
   * - res
     - input
     - reservoir node, 0.4 V to 2.0 V
   * - sample
     - input
     - high to track, low to hold
   * - held
     - output
     - held sample to the ADC

The cell contains the devices below. Every MOS is sg13_hv at its minimum
length.

.. list-table::
   :header-rows: 1
   :widths: 14 10 34 42

   * - Device
     - Type
     - Size
     - Purpose
   * - xm1, xm2
     - NMOS, PMOS
     - 2 um and 4 um
     - input inverter, restores the pin edge
   * - xm3, xm4
     - NMOS, PMOS
     - 1 um and 2 um
     - NMOS gate driver
   * - xm5, xm6
     - NMOS, PMOS
     - 0.5 um and 1 um
     - always-on pass gate to the PMOS gate
   * - xm7
     - NMOS
     - 4 um (2 x 2 um)
     - switch, low end of the swing
   * - xm8
     - PMOS
     - 12 um (2 x 6 um)
     - switch, high end of the swing
   * - xm9, xm10
     - NMOS, PMOS
     - 2 um and 6 um
     - dummies, one finger of each switch device
   * - xc1
     - cap_cmim
     - 51.6 um x 51.6 um
     - 4.00 pF sampling capacitor

The sample pin is buffered inside the cell. A first inverter restores the
edge, a second drives the NMOS gate, and an always-on pass gate of the same
delay drives the PMOS gate, so that both switch gates cross mid-supply at
nearly the same instant. The PMOS well is tied to vdd and never to res, so the
PMOS sees body effect and its width is set at the slow corner near the top of
the swing, where the NMOS is already off. At 1.7 V a 10 um PMOS gave 1.48 kohm
and a 12 um PMOS 1.25 kohm, and 12 um was kept for margin. With the well on
res, a 2.0 V sample held while res falls to 0.4 V forward-biases the held-side
junction and discharges held to about 1.07 V at tt, which the hold row
catches. Two half-size dummies on held, each driven by the opposite gate, take
up the channel charge that the switch leaves as it opens. Without them the
pedestal moved by about 3.6 mV over the swing and the THD at gain 8 was
-64.8 dBc. The channel charge depends on the signal, because the NMOS charge
dominates at the low end and the PMOS charge at the high end, so sizing alone
cannot cancel it over the swing.

The block bench of the sampler gives the figures below (``make blocks`` at
commit d81dbf0, schematic, corners of section 4.1).

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14 12

   * - Figure
     - tt
     - slow
     - fast
     - Unit
   * - Worst on-resistance, res 0.4 V to 2.0 V
     - 601
     - 1171
     - 566
     - ohm
   * - Tracking of a 1.6 V step to 0.1 mV
     - 477
     - 573
     - 391
     - ns
   * - Pedestal at 0.4 V
     - +0.038
     - +0.048
     - +0.010
     - mV
   * - Pedestal at 1.2 V
     - +0.080
     - +0.090
     - +0.058
     - mV
   * - Pedestal at 2.0 V
     - -0.018
     - +0.046
     - -0.181
     - mV
   * - Droop while res falls from 2.0 V to 0.4 V
     - 0
     - 0
     - 0.007
     - mV
   * - Gate skew at opening
     - -20
     - +30
     - -40
     - ps

On the extracted sampler at tt, from the ``make crossings`` run on bde9c0b,
the same bench reads 601 ohm, 992 ns (through the 4.2 kohm reservoir, while
the table's tracking times were taken through the 2 kohm Riso of d81dbf0;
design notes, sections 1.13 and 1.14), pedestals of +0.062 mV, +0.091 mV and
+0.013 mV at 0.4 V, 1.2 V and 2.0 V, a droop of 0.58 mV (design notes,
section 3.5) and a gate skew of -20 ps.

The dummies cancel well only while about half of each channel's charge leaves
toward held, which holds with the sub-ns gate edges of this buffer. Much
slower gate edges send more charge back to res, and the dummies then
overcompensate. With 10 um long buffer devices the pedestal moved by about
1.4 mV over the swing at tt. During the hold both dummies are on, so their gate
capacitance of about 15 fF couples held to the switch gates, which sit on the
rails. Ripple on the sampler's supply therefore reaches held at about 0.4 %
of its amplitude. The leakage of held grows with temperature, so the droop is
largest at the fast corner.

9.4 Power-down
--------------

The enable pin drives only a Schmitt trigger in bias_ref. Its output, trip,
passes through two inverters to make sleep, and one inverter on sleep makes
its complement, awake. The trigger's feedback pair takes its gates from
sleep, so the loop snaps as soon as trip reaches the first inverter's
threshold, and sleep and awake stay at their rails until then. The switches
below pull each line to the rail that turns its devices off. Every switch
takes its gate from sleep or awake, so all of them change state at the one
threshold of the trigger, and its hysteresis keeps a slow or noisy enable edge
from restarting the core more than once. The start-up pull-up is cut by a
series switch and the sense node is held low, so that the kick neither fights
the pgate pull-up nor draws current. Stage 2 holds out1 at vss, so the driver
transistor is off and the reference source feeds no current into it. Every
device is sg13_hv.

.. list-table::
   :header-rows: 1
   :widths: 18 10 16 18 38

   * - Device
     - Type
     - Size
     - Gate
     - Function
   * - xmstn1, xmstn2
     - NMOS
     - 0.5 / 20, 1 / 2 um
     - enable
     - trigger pull-down, output edge
   * - xmstn3
     - NMOS
     - 0.3 / 20 um
     - sleep
     - trigger feedback, sets VT+
   * - xmstp1, xmstp2
     - PMOS
     - 1 / 20, 2 / 2 um
     - enable
     - trigger pull-up, output edge
   * - xmstp3
     - PMOS
     - 0.3 / 20 um
     - sleep
     - trigger feedback, sets VT-
   * - xmrdn, xmrdp
     - inverter
     - 0.5 / 10, 0.5 / 5 um
     - trip
     - weak first stage of the buffer
   * - xmsln, xmslp
     - inverter
     - 1 / 0.45, 2 / 0.4 um
     - ready
     - makes sleep
   * - xmawn, xmawp
     - inverter
     - 1 / 0.45, 2 / 0.4 um
     - sleep
     - makes awake
   * - xmoffng
     - NMOS
     - 1 / 0.45 um
     - sleep
     - ngate to vss, core NMOS off
   * - xmoffpg
     - PMOS
     - 2 / 0.4 um
     - awake
     - pgate to vdd, core PMOS off
   * - xmoffbp
     - PMOS
     - 4 / 0.4 um
     - awake
     - vbp to vdd, tail and stage-2 source off
   * - xmoffpc
     - PMOS
     - 2 / 0.4 um
     - awake
     - vbpc to vdd, PMOS cascodes off
   * - xmoffbn
     - NMOS
     - 2 / 0.45 um
     - sleep
     - vbn to vss, sinks off
   * - xmoffnc
     - NMOS
     - 1 / 0.45 um
     - sleep
     - vbnc to vss, NMOS cascodes off
   * - xmscut
     - PMOS
     - 1 / 0.4 um
     - sleep
     - opens the start-up pull-up
   * - xmshold
     - NMOS
     - 1 / 0.45 um
     - sleep
     - sense to vss, kick off
   * - xmclamp (stage 2)
     - NMOS
     - 1 / 0.45 um
     - sleep
     - out1 to vss, driver off

The trigger's input and feedback devices are 20 um long and the first
inverter of its buffer is weak, so that the crowbar current stays within
3.3 uA while the pin lingers near a threshold (design notes, sections 1.9
and 1.11). Its thresholds and hysteresis are given in
section 4.6.

A deck that runs the op-amp without the top cell must connect its sleep port
to bias_ref's sleep, never to a supply, because a high sleep holds out1 at
vss. The fault startup_pullup_uncut wires the pull-up straight to vdd. It then
draws about 1.15 uA at tt and 1.26 uA at fast in power-down, and the row
powerdown_current fails.

10 Open items
=============

The sign-off pending list holds only two tool rows. The kit's DRC deck checks
LU.b and the spacing beside wide lines more loosely than their rules, so the
project's own measurement of both stands in as rows of every drawn cell's
configuration (section 5). Every row of the specification is met at every
corner, and every part of it is built. The checks that are not made,
and the figures that the model does not reproduce, are listed below.

- LVS drops shorted dummies, so the dummies of the drawn cells are listed in
  their schematics or described in their scripts but not checked.
- The model does not reproduce the distortion of res at the sampling
  instants (section 4.4). No row holds it.
- Noise is a ``.noise`` estimate of the continuous-time driver with the
  sampler tracking. The held and folded noise spread everything above fs/2
  evenly over the first Nyquist zone. No periodic noise analysis checks
  either estimate.
- The wires between the cells inside the macro (the amp spine, the inn link,
  the bias tracks and the vref riser) are extracted only in the macro's
  configuration, whose one row is the dc gain. The transient rows of
  ``signoff/turvel.toml`` simulate the extracted cells joined by ideal wires.
- Antenna rules are not run on the cells or the macro.
- The mismatch samples draw the kit's device mismatch alone. The gradients
  that the common-centroid string and the interdigitated mirror cancel are
  not simulated.
- The wake time is measured with the sampler tracking. A driver that wakes
  during a hold with the clock running also meets the 133 mV kick of the next
  track edge, which no row times.
- The range change and the wake are judged on the settling of res. During a
  range change inn leaves the span of the two tap voltages by up to 9.5 mV
  for a few nanoseconds (section 4.6), which no row limits.
