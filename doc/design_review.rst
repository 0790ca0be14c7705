.. ----------------------------------------------------------------------------
.. design_review.rst    Faults found in the plan and how they are covered
.. ----------------------------------------------------------------------------

=====================
Turvel design review
=====================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below is a failing case that they
could show by hand calculation. The table gives the case, its severity, the fix
taken into the design and the test or run that now covers it. Runs named
``signoff sim`` use ``signoff/turvel.toml`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The THD budget used the loop gain at the fundamental, so a -35 dBc
       stage-2 third harmonic landed at -74 dBc instead of -84 dBc, and the
       string current and the sampler's body effect added second harmonic.
       About -66 dBc at the slow corner.
     - high
     - Each harmonic is budgeted at its own frequency at the slow corner. Ru
       is 8 kohm, stage 2 runs at 180 uA, the sampler has Ron ≤ 1.5 kohm and
       half-size dummies on the held side.
     - ``thd`` at tt (-87.4 dBc) and at slow (-86.6 dBc), ``signoff sim``.
       The sampler's block bench gives Ron 1.17 kohm at slow.
   * - R2
     - The start-up figure was negative or undefined. At slow with the 1 ms
       ramp vdd reaches 2.7 V only at the end of the ramp, and at fast the
       current tracks vdd, so a fixed final value is missed for 111 us.
     - high
     - The core current is compared with its static value at the same supply
       from a ``.dc`` sweep in the deck, the 2.7 V instant comes from the ramp
       slope, and the figure is floored at zero. A sweep that shows the core
       off at 2.7 V gives no figure, so the row fails.
     - ``startup`` at both ramps and every corner of ``signoff run``.
   * - R3
     - Signed figures against a lone maximum. A gain error of -5 % passed
       while -0.15 % failed, and the supply current read as a negative mean.
     - high
     - Gain error and THD difference are printed as magnitudes, the supply
       current as a positive number and times floored at zero. The offset is
       the exception (R10).
     - ``tests/test_figures.py`` (both orders, both signs) and ``supply``.
   * - R4
     - A step that lands at the start of a hold is pulled down by 267 mV when
       the sampler closes on the old level 7.5 us later, so the step bench
       read about 8 us.
     - medium
     - Each step starts on a rising edge of sample and is judged inside that
       2.5 us track window.
     - ``step`` (worse of rising and falling step).
   * - R5
     - The phase margin budget missed about 10 degrees at gain 2 (input
       capacitance, mirror doublet, reservoir).
     - medium
     - Pair of 160 um² a side and a lead capacitor across the top half of the
       string. Clead became 0.5 pF, because the switches and the string add
       about 0.1 pF at the tap.
     - ``loop`` at gain 2 and 8. Schematic margins 83.5 and 84.7 degrees at
       tt, 84.9 and 84.8 at slow, 80.9 and 84.1 at fast.
   * - R6
     - The settling budget used typical currents. At slow the 30 uA sinks
       starved under the 40 uA tail on a falling step, and the total came to
       1.97 us against 2.0 us.
     - medium
     - Sinks at 1.25 times the tail, stage 2 at 180 uA, budget at slow.
     - ``step`` at slow: 0.99 us (rising step the worse).
   * - R7
     - No headroom under the stage-2 gate at the fast corner, where the sink
       and cascode stack needed 0.81 V with out1 at 0.82 V.
     - medium
     - Sinks at low overdrive (80/2 um), cascode sources set by a resistor
       lift in the bias leg, and a longer driver (96/1 um).
     - ``loop`` prints out1, the cascode and the sink drain voltages at every
       corner. At fast, out1 is 0.77 V with 0.42 V across the NMOS cascode
       and 0.35 V across the sink.
   * - R8
     - A 7.05-cycle record passed the coherence check on J and M and was
       reported as about -41 dBc.
     - medium
     - The record's own cycle count comes from a four-parameter fit, and a
       count more than 0.001 from J is refused.
     - ``tests/test_refusal.py`` (the 7.05-cycle record).
   * - R9
     - The J = 7, M = 128 records make the driver bench cost 240 s a corner,
       so CI on 2 cores could exceed its time.
     - medium
     - Faults aim at short rows, and one THD run was timed on one core.
     - One ``thd`` run at tt took 45 s of one core (ngspice 45, method gear,
       reltol 1e-4).

2 Second review of the plan
===========================

A second reading of the plan and the specification raised the cases below.
Each was run in the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The magnitude rule applied to the offset row folds the 30 samples
       about zero, and the sigma of the magnitudes is 0.60 of the true sigma.
       A true sigma of 3 mV would print as 1.8 mV and pass.
     - high
     - The offset bench prints the signed (v(amp) - vref) / 8 of each sample,
       and sign-off takes the sigma of the signed values.
     - ``offset``, 30 samples at tt: signed values from -1.78 mV to
       +2.43 mV, sigma 1.17 mV.
   * - R11
     - With the sampler's PMOS well on res, a 2.0 V sample held while res
       falls to 0.4 V forward-biases the held-side junction and discharges
       held to about 1 V before it is read.
     - high
     - The PMOS well is tied to vdd and the PMOS is sized for 1.5 kohm at
       slow with its body effect.
     - The sampler's block bench: droop below 1 uV at tt and slow, 7 uV at
       fast. The same test with the well on res gave 937 mV.

3 Review of the model, layout and corner plan
=============================================

The model, layout and corner parts of the plan were read once more against the
first-cut circuit and its results. The table gives each case with the run that
now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - A tanh output limit at the measured swing bends across the whole 0.4 V
       to 2.0 V range and adds about 20 dB of distortion that the
       transistors don't have, so the model and transistor THD would differ
       by about 20 dB at every corner.
     - high
     - The model's clamp is flat inside the swing (softplus, about 20 mV
       wide), and the model bench prints the largest departure of the
       model's static transfer from the transistor sweep.
     - ``signoff sim`` of the model bench at each corner (``make fits``):
       static departure 0.03 uV to 0.09 uV input-referred over 0.4 V to
       2.0 V, and model against transistor THD 0.23 dB (tt), 0.50 dB (slow)
       and 0.04 dB (fast). The same figures gate the model_agreement row of
       ``signoff run``.
   * - R13
     - Once the core is drawn, a patch to stage1 or stage2 changes only the
       LVS reference, and a fault in a schematic block moves the model and
       the transistors together, so model_agreement cannot catch it. The
       held-sample THD is set mostly by the sampler.
     - high
     - The circuit fault goes into bias_ref and fails a project row on a
       model parameter (GBW or A0). The model bench also compares the THD of
       res at the sampling instants.
     - The fault bias_leg_narrow (the vbp leg 0.5 um wide) fails the project
       row model_open_loop_gain (≥ 80 dB), with a fitted gain of 61.6 dB at
       fast, in ``signoff run signoff/turvel.toml --only faults``. The res
       comparison is printed but disagrees by 13.3 dB to 14.9 dB (model
       -119.0 dBc, transistors -104.1 dBc at tt), so it has no row; design
       notes, section 4.5.
   * - R14
     - The rule script could not give its figures. A command bench that
       reads neither $SIGNOFF_HEADER nor $SIGNOFF_NETLIST is refused, a
       figure for a layer with no wide line would be missing, and the kit
       deck's LU.b passes a diffusion if any part of it is near a tie, so a
       45 um NMOS row tied only at its ends passes at about 23 um.
     - medium
     - The rule script prints the worst LU.b distance over every point of
       every N+ area and a count of wide-line spacing faults for each metal,
       0 where a layer has no wide line. Substrate ties run along the long
       side of every NMOS row.
     - ``signoff run signoff/opamp.toml``, rules bench on the drawn core:
       LU.b 16.7 um, every wide-line count 0, every tie wired to vss. Its
       tests read 25 um for an N+ area 25 um from its tie and 23 um for a
       45 um row tied only at its ends.
   * - R15
     - A 12-bit sine histogram needs about 193 k held samples for 30 hits a
       code, about 11 hours of transient with the transistor sampler.
     - medium
     - The histogram runs in Python on a static map from vin to the held
       sample, taken from the model and transistor records, with its record
       length stated for the INL accuracy claimed.
     - ``make histogram``: 2^22 samples a map, every INL and DNL figure
       within 0.005 LSB. The driver adds 0.14 LSB of INL at tt with either
       map of the drawn driver (tests/test_histogram.py holds the
       known-answer cases). The long
       records run as transients on the model (``make long``).
   * - R16
     - Noise (14.9 uVrms at 85 C) and offset (1.17 mV) were short of the
       budget, because the 80/2 um sinks ran near weak inversion with a gm
       above the pair's, and flicker noise covered the whole band.
     - medium
     - ``make shares`` prints each device group's share of the noise and the
       offset. The sinks are 60/4 um at 0.28 V overdrive and the mirror
       48/4 um at 0.40 V, with their drain lifts raised to match.
     - ``make shares`` at tt: sinks 63 nV/rtHz of 88 nV/rtHz at 1 kHz and
       0.63 mV of 0.83 mV. ``signoff run`` on the extracted core: noise
       10.69 uVrms (tt, 85 C), offset sigma 1.04 mV (30 samples), and
       0.93 mV from 300 samples of ``signoff sim``.
   * - R17
     - Supply current had 14 % margin (310 uA) while the loop had 26 degrees
       of phase margin to spare.
     - low
     - Stage 2 runs from 60 bias units instead of 72, and its driver is
       1.5 um long to hold out1 above the fold stack at fast.
     - ``signoff run`` on the extracted core: supply 287.2 uA at tt, phase
       margin at least 72.6 deg, settling at most 1.08 us, THD at most
       -83.2 dBc.
   * - R18
     - The plan's model follows the integrating node with an output
       polynomial. Above the 36 Hz dominant pole that passes the static
       transfer's full distortion to amp, which only the outer loop
       suppresses, while the transistors' second stage sits inside the Miller
       loop. The model gave -73.9 dBc at tt against -87.2 dBc, 13.3 dB apart.
     - high
     - The fitted polynomial loads the integrating node as the input error
       vid = vos + (u + k2 u² + k3 u³) / a0, so the static transfer is kept
       and the integrator sets amp above the pole. The slew rate has a limit
       for each direction.
     - ``signoff sim`` of the model bench at each corner: 0.23 dB, 0.50 dB
       and 0.04 dB between model and transistor THD; design notes, section
       4.1.

4 Review of the modes and gain accuracy
=======================================

The work beyond the specification (gain accuracy over mismatch, power-down,
range change and overload, and the drawn driver) was read against the current
circuits and benches before it was built. R25 is the project's own entry,
found while the mismatch rows were written. Figures come from the ``signoff
run`` of ``signoff/turvel.toml`` on 58dbaca, when these entries were written,
with every cell extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - Once bias_ref and the sampler are drawn, sign-off simulates their
       extraction, so a patch to their schematics no longer moves a figure
       and both circuit faults (bias_leg_narrow, sampler_well_on_res) stop
       failing their rows.
     - high
     - Each circuit fault in a drawn leaf becomes one slip in both the
       schematic and the layout script, built with ``make layout``.
     - Faults ``bias_leg_narrow`` and ``sampler_well_on_res`` in
       ``signoff/turvel.toml``, each a patch to the schematic and the layout
       script together, caught by ``model_open_loop_gain`` and
       ``hold_droop`` (section 5, R28).
   * - R20
     - With the sample clock running, a driver that wakes during a hold
       meets a 133 mV kick at the next track edge, so the wake time follows
       the clock phase and can pass 10 us whatever the driver does.
     - medium
     - The wake bench holds sample high through 1 kohm and judges the last
       instant that res is outside 1.6 mV in a fixed window.
     - Row ``wake`` at every corner, res at 0.4 V and 2.0 V, after a long
       power-down and a 200 ns pulse: 0.89 us to 1.47 us (worst at slow,
       2.0 V, long power-down).
   * - R21
     - An overdrive of vref ± 0.2 V at gain 8 asks for only 2.8 V, which the
       output reaches unsaturated at 3.3 V and 3.6 V, so the recovery row
       would time a plain step.
     - medium
     - The overload bench drives vin to vref ± 0.35 V for 20 us and prints
       the distance of amp from its rail at the end.
     - Rows ``overload_saturated`` (16 mV to 27 mV from the rail) and
       ``overload_recovery`` (1.00 us to 1.11 us) at every corner.
   * - R22
     - A sleep port breaks the model bench, which wrote the op-amp's ports
       from a constant, and four decks that connect bias_ref and the op-amp
       by position. Tying sleep to the supply holds out1 at vss.
     - medium
     - The port lists are fixed, the model takes sleep and ignores it, the
       model bench reads the ports from the netlist's .subckt line, and every
       such deck changed with the ports. Decks that run the op-amp alone take
       sleep from bias_ref.
     - ``tests/test_ports.py`` and rows ``model_agreement`` and
       ``model_open_loop_gain`` at every corner.
   * - R23
     - The range buffer breaks one switch device as it makes the other, so
       for a fraction of a nanosecond inn can float on its capacitance.
     - low
     - None to the circuit. The range bench prints the largest excursion of
       inn from its final value and the largest excursion outside the span
       of the two tap voltages.
     - Row ``range_change`` (0.52 us to 0.77 us). inn moves by up to 236 mV,
       which is the step to the new tap that the loop then removes. It leaves
       the span of the two taps by 4.4 mV (slow) to 12.1 mV (tt).
   * - R24
     - The string unit of 2 um by 61.64 um has a relative sigma of 0.145 %,
       so the gain-8 error's mean plus three sigma is about 0.53 % at tt,
       over the specification's 0.5 %, which the nominal row never sees.
     - high
     - The units are 4 um by 123.28 um (half the sigma) and Clead is 0.65 pF
       for their larger capacitance (0.69 pF once the string was drawn).
     - Rows ``gain_mismatch`` and ``gain_mismatch_3sigma``, 30 samples at
       tt: worst sample 0.28 % and mean plus three sigma 0.32 % at gain 8.
       The phase margin is at least 72.1 deg (fast, gain 2).
   * - R25
     - The 3-sigma row takes the spread of the gain error's magnitude, which
       folds about zero. With the first string it read 0.41 % at gain 8
       where the signed errors gave 0.50 %.
     - medium
     - The dc gain bench prints the signed error as well, and a row holds its
       mean and three sigma within ±0.5 %.
     - Row ``gain_mismatch_signed_3sigma``, 30 samples at tt: -0.32 % to
       +0.05 % over both ranges.

5 Review of the enable input and the drawn leaves
=================================================

The enable input was run with a slow edge before the leaves were drawn, and
the plan for the enable input and the drawn leaves was then read against the
circuits, benches and layout script of the time. Figures come from
``signoff sim`` and ``signoff run`` of the configurations named, on the
extracted cells unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - On a slow enable edge with the supply steady, the start-up kicked the
       core again and again, about every 100 ns, while enable lay between
       the inverter's threshold near mid-supply and vdd less one PMOS
       threshold, where the PMOS pull-ups still held pgate high against the
       kick.
     - high
     - The pin drives only a Schmitt trigger, whose output is sleep, and one
       inverter on sleep drives every PMOS pull switch.
     - Row ``enable_ramp_kicks``, exactly one kick at every corner on ramps
       of 10 us and 200 us. With the old input the same bench counted 58 to
       1143 (design notes, section 1.8).
   * - R27
     - A driver that never wakes leaves res at vref, its own final value, so
       a wake time reads 0, and a trigger sized at one corner can lose its
       hysteresis at another while one clean kick still passes.
     - high
     - Kicks are counted over a rising and a falling ramp and must be
       exactly one. res at the end of the on phase must be within 10 mV of
       its 2.0 V target. The wake clock starts where sleep crosses half the
       supply. The hysteresis and both thresholds have rows.
     - Rows ``wake_final``, ``enable_ramp_final``, ``enable_ramp_wake``,
       ``enable_hysteresis``, ``enable_threshold_high`` and
       ``enable_threshold_low`` at every corner.
   * - R28
     - Once bias_ref and the sampler are drawn, a fault patched into their
       schematics reaches only LVS's reference, and a well fault in a shared
       n-well would move the dummy's body as well. The layout target drew
       only the core.
     - medium
     - Each fault is one slip in the schematic and the layout script, built
       with ``make layout``, which runs every cell's script. The sampler's
       switch PMOS has an n-well and tie of its own.
     - Faults ``bias_leg_narrow``, ``startup_pullup_uncut`` and
       ``sampler_well_on_res`` in ``signoff/turvel.toml``, and the last in
       ``signoff/sampler.toml`` as well, each with LVS still matching.
   * - R29
     - Wire resistance in series with the string is gain error that
       capacitance-only extraction never shows. Links between the split
       halves on minimum Metal1 would move the ratio by +0.3 % to +0.56 %.
     - high
     - The links are 2 um wide on Metal2 and Metal3 with via arrays, and
       every unit has the same mid link. The feedback cell is judged with
       resistance extraction. In the macro, vref runs from its pin to the
       string on one 6 um Metal2 riser with no via, 11.4 squares or about
       1.18 ohm. The macro is judged with resistance extraction and loads
       res with the drawn sampler.
     - Row ``gain8_ratio`` of ``signoff/feedback.toml``, extracted with
       ``rc``: at most 0.00015 % over the corners, against 0.05 %. Row
       ``macro_gain_error`` of ``signoff/macro.toml``, the extracted macro
       with ``rc``: at most 0.0064 % at gain 2 and 0.122 % at gain 8 over
       the corners, against 0.5 %.
   * - R30
     - The op-amp's gain bench and the crossings configuration loaded the
       core with the leaves' schematics, which lose their wire estimates
       once drawn.
     - low
     - Both configurations give every leaf its layout, and the gain bench
       no longer includes their schematics.
     - ``signoff/opamp.toml`` and ``bench/crossings/crossings.toml`` list
       every cell with ``build/gds/{cell}.gds`` and capacitance extraction.

6 Review of what the converter and the chip see
================================================

Two findings came from runs of the signed-off driver at 866e3c9: a ``.noise``
run of the held node with the sampler tracking (R31), and enable ramps with a
ripple added (R32). The plan for what the converter holds, for what a chip
meets and for a second gain bit was then read against the current circuits,
benches and layout scripts. Findings that a later part of the plan covers are
marked open, with that part named. Figures come from the ``signoff run`` of
``signoff/turvel.toml`` on db2cb7e, with every cell extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The noise row integrates res to 10 kHz, but the 4 pF capacitor holds
       every band that reaches it, and sampling folds it all below 50 kHz.
       On 866e3c9, at tt and gain 8, the held node carried 228 uVrms
       (253 uVrms at 85 C), twice the quantisation noise of a 12-bit
       converter over 1.5 V.
     - high
     - Riso raised from 2 kohm to 6.5 kohm, so that the reservoir's corner
       (1.0 MHz) lies below the gain-8 loop's crossover and sets the noise
       bandwidth (design notes, section 1.11). The quieter op-amp of R41
       later held the same noise with Riso at 4.2 kohm.
     - Rows ``held_noise``, ``held_noise_hot``, ``folded_noise`` and
       ``folded_noise_hot`` of the held_noise bench, gains 2 and 8, every
       corner and tt at 85 C, with ``held_noise_gain`` and
       ``held_noise_gain_hot`` holding the same runs' gain within 1 %.
   * - R32
     - Sleep was the Schmitt trigger's own output and crept to within about
       0.1 V of half the supply before the trip, so the NMOS pulls conducted
       early. A 0.18 Vpp, 1 MHz ripple on a 200 us falling enable ramp then
       collapsed the core and restarted it once at tt and twice at fast.
     - medium
     - The pull switches take their gates from lines that change state at
       the trip alone (design notes, section 1.12).
     - Rows ``enable_ripple_kicks``, ``core_sag``, ``core_sag_ripple``,
       ``trigger_creep`` and ``trigger_creep_ripple`` of the enable_ramp
       bench, every corner.
   * - R33
     - A clocked wake row judged against each sample's own final value
       would pass a driver that never wakes, because its samples all rest
       at vref, and two samples would let a 9 us wake pass.
     - high
     - Open, for the clocked wake of the Turvel architecture, section 12.3: samples are
       judged against the always-on held value, with at most one late
       sample where the first window closes 2.5 us or 5 us after enable.
     - Not built yet.
   * - R34
     - A sag window opening at the rising trip reads about 0 on any circuit,
       a 2 MHz ripple of 0.15 Vpp is milder than the case that fails, and a
       plain buffer after the trigger trips on the creep unless its
       threshold lies within about 0.1 V of half the supply.
     - high
     - The sag and creep window runs from 10 us after the rising trip to
       0.2 us before the falling trip, the ripple is 0.18 Vpp at 1 MHz and
       100 kHz, and a row holds the pull gates at their rails.
     - The rows of R32. Before the mend they read a sag of 0 and a creep of
       up to 1.10 V (fast, 1 MHz ripple).
   * - R35
     - The range bench's 1.3 V input asks 2.8 V of res at gain 16, and
       overload at 0.35 V never saturates amp at gains 2 and 4.
     - medium
     - Open, for the second gain bit of the Turvel architecture, section 12.4.
     - Not built yet.
   * - R36
     - With one half bar below the gain-16 tap the gain error's mean plus
       three sigma comes to about 0.53 %, over 0.5 %.
     - high
     - Open, for the second gain bit of the Turvel architecture, section 12.4.
     - Not built yet.
   * - R37
     - Output noise grows as the square root of the gain, so gain 16 holds
       about 313 uV, and the bandwidth is the wrong lever there because it
       doubles a linear settling time that is already long.
     - medium
     - Held noise is a row at gains 2 and 8. The fast corner was analysed
       before any change (design notes, section 1.11). Gains 4 and 16 are
       open, for the Turvel architecture, section 12.4, judged on folded noise.
     - Rows of R31 at gains 2 and 8. Gains 4 and 16 not built yet.
   * - R38
     - The added sine records and the macro's transient rows would take CI
       past 30 minutes.
     - medium
     - Open, for the Turvel architecture, sections 12.3 and 12.4.
     - Not built yet.
   * - R39
     - Enable falling as a track window ends makes each duty-cycled sample
       rest on a race between the sampler's clock and the power-down path.
     - low
     - Open, for the duty-cycled bench of the Turvel architecture, section 12.3: enable
       stays high 0.5 us past each window.
     - Not built yet.
   * - R40
     - Pins that end on gates alone (range, enable) can fail the chip's
       antenna check, and the LEF gives no antenna areas.
     - low
     - Open, for the Turvel architecture, section 12.3: an antenna diode on each such
       pin and antenna areas on every LEF pin.
     - Not built yet.

7 Review of the quieter op-amp
==============================

Two findings came from the review of eeca916: its clean-clone CI run, the
Riso sweep of the design notes and a run of the held-noise shares at fast on
its schematic (R41, R42). R43 to R47 came from a review of the plan's fix by
hand calculation, against the specification, the whole plan and the current
circuits, benches and design notes. Figures come from the
``signoff run`` of ``signoff/turvel.toml`` in the clean-clone CI run named in
the README, with every cell extracted, unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R41
     - The held noise was bought with every transient margin. With Riso at
       6.5 kohm the step at slow settled in 1.37 us, overload recovered in
       1.69 us of 2 us, wake took 2.05 us and a sample kick 1.55 us of the
       2.5 us track window, and the sampler's tracking criterion of 1250 ns
       was missed at tt (1526 ns) and ff_wcs (1861.5 ns).
     - high
     - A quieter op-amp: the pair widened and shortened with its current
       (six units of 72/0.5 um a side on a 47.5 uA tail), sinks of 62.5 uA,
       Cc scaled with gm1 at fast, and Riso down to 4.2 kohm (design notes,
       section 1.14).
     - Rows held_noise, held_noise_hot, settling, overload_recovery, wake,
       range_change and kick_settle of the reservoir's configuration, and
       the sampler's tracking criterion at every crossing (``make
       crossings``).
   * - R42
     - The driver, thd and sfdr benches ran the same sine deck, so six of
       the eighteen records of a CI run repeated the function rows' records,
       and CI took 31 min 1 s on eeca916.
     - medium
     - The locked THD and SFDR rows read driver.thd_dbc at gain 8 and
       driver.sfdr_db at gain 2. The driver bench's post prints sfdr_db, and
       the thd and sfdr benches are gone.
     - Rows thd and sfdr, the known-answer tests of the driver post
       (``tests/test_post.py``), and the CI time in the README.
   * - R43
     - Sinks at a larger overdrive leave the fold stack at fast: about
       0.58 V of overdrive there with the NMOS cascode's 0.22 V comes to
       0.80 V against out1 at 0.79 V.
     - high
     - The sinks stay at 0.28 V of overdrive (bias-unit density), the noise
       is taken from the pair, and the NMOS cascodes run below bias-unit
       density so that the sinks keep 0.1 V at ss_bcs.
     - The op-amp block bench's sink, NMOS cascode and stack margins, held
       at 100 mV or more at every crossing (``make crossings``).
   * - R44
     - The pair ran near an inversion coefficient of 1, so 1.5 times the
       tail current alone buys about 1.33 times gm1.
     - high
     - The pair grew from 4 x 50/0.8 um to 6 x 72/0.5 um a side, which
       raises its gm/Id at tt from 17 to 21 per volt, with Clead centred
       again for the larger input capacitance (0.69 pF to 0.78 pF).
     - gm1 at every crossing (op-amp block bench), the phase margin rows,
       and the feedback block bench's gain-2 deviation at the crossings.
   * - R45
     - Riso of 4.4 kohm still misses the tracking criterion, which reads
       9.75 time constants of the reservoir at ff_wcs, about 1261 ns.
     - medium
     - Riso is 4.2 kohm, and the criterion reads 1208.9 ns at worst (ff_wcs,
       ``make crossings`` on bde9c0b).
     - The sampler's tracking criterion at every crossing (``make
       crossings``).
   * - R46
     - Sinks equal to the tail let the side that takes the whole tail in a
       slew lose its cascode current, because at fast the tail sits 2 % to
       4 % above the sinks by channel-length modulation.
     - medium
     - The sinks carry 25 bias units against the tail's 19 (1.32), so each
       carries at least 1.23 times the tail at every crossing (1.236 at
       ff_3v6_cold, ``make crossings`` on bde9c0b).
     - The op-amp block bench's sink-to-tail ratio, held at 1.2 or more at
       every crossing (``make crossings``).
   * - R47
     - The six records saved are about 26 CPU minutes, while sections 12.3
       and 12.4 of the Turvel architecture add about 40.
     - medium
     - Each sine record's warm-up is cut from 200 us to 50 us, which moved
       no THD, SFDR or gain error at any corner (design notes, section
       2.16), and the README's CPU table counts every bench of the CI run.
     - The README's CPU table. The benches of sections 12.3 and 12.4 are not
       built yet.
