.. ----------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

===================
Turvel design notes
===================

Each failure met while the driver was built is listed with its cause and
fix. Figures are from the schematic unless a note names the extracted core
or the extracted cells.

1 Circuits
==========

1.1 Sampler pedestal set the THD
--------------------------------

The first sampler had no dummy switches. Its pedestal at typical was -1.24 mV
at 0.4 V, -0.42 mV at 1.2 V and +2.31 mV at 2.0 V, and the whole driver gave
-64.8 dBc THD at gain 8 with the second harmonic at -65 dBc. The same record
taken at res just before the sampler opened gave -103 dBc, so the op-amp and
reservoir were not the cause. The channel charge of the transmission gate
depends on the signal, because the NMOS charge dominates at the low end and the
PMOS charge, with its body effect, at the high end. Half-size dummies on the
held side, each driven by the opposite gate, now take up that charge. The
pedestal stays within 0.2 mV at every corner and the THD bench gives -87.4 dBc
at tt.

1.2 Lead capacitor short of the input pole
------------------------------------------

With Clead at 0.40 pF the gain-2 feedback factor drooped 0.77 dB at 20 MHz,
because the two switches, their wires and the string itself add about 0.1 pF
at the tap beyond the 0.4 pF gate. Clead is 0.50 pF.

1.3 PMOS well of the sampler on res
-----------------------------------

With the well of the PMOS switch on res, a 2.0 V sample held while res fell
to 0.4 V discharged to 1.06 V before the read, because the held-side p+
diffusion forward-biased into the well. The well is tied to vdd and the PMOS
is sized for its body effect. The hold bench keeps this case as the project row
``hold_droop``, and the planted fault ``sampler_well_on_res`` shows that the
row catches it.

1.4 Noise and offset margins set by the sinks
---------------------------------------------

The first cut met the noise and offset rows but fell short of the budget, with
14.9 uVrms at 85 C and an offset sigma of 1.17 mV. Flicker noise covered the
whole band, at 125 nV/rtHz at 1 kHz (tt, 27 C). The NMOS sinks were 80/2 um at
50 uA, close to weak inversion, and their gm of 495 uS was larger than the
pair's 362 uS. The table below gives each device group's share of the input
noise and of the offset, as ``make shares`` prints them on the schematic at
tt. Noise shares come from the per-device contributions of the ``noise`` deck
(85 C for the integral, 27 C for the density). Offset shares are the
sensitivity of the input offset to one side's threshold, found by a 1 mV source
in series with its gate in a unity-gain follower, times the Pelgrom sigma of
the kit's mismatch library (7 mV um and 0.5 % um for the hv NMOS, 4.5 mV um and
0.4 % um for the hv PMOS) for both sides. The first-cut columns come from the
same script run on the first-cut circuit files.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Group
     - 1 kHz, first cut (nV/rtHz)
     - 1 kHz, now (nV/rtHz)
     - 1 Hz to 10 kHz, first cut (uVrms)
     - 1 Hz to 10 kHz, now (uVrms)
     - Offset, first cut (mV)
     - Offset, now (mV)
   * - Sinks
     - 103.8
     - 63.4
     - 11.55
     - 7.00
     - 1.07
     - 0.63
   * - Input pair
     - 52.1
     - 52.1
     - 6.86
     - 6.86
     - 0.50
     - 0.50
   * - PMOS mirror
     - 44.0
     - 29.0
     - 6.29
     - 4.10
     - 0.32
     - 0.18
   * - NMOS cascodes
     - 3.0
     - 1.7
     - 0.32
     - 0.18
     - 0.03
     - 0.02
   * - String and switch
     - 3.6
     - 3.6
     - 0.43
     - 0.43
     - 
     - 
   * - Source (1 kohm)
     - 4.1
     - 4.1
     - 0.44
     - 0.44
     - 
     - 
   * - Tail, PMOS cascodes, stage 2, bias
     - below 1.7
     - below 1.0
     - below 0.2
     - below 0.2
     - below 0.01
     - below 0.01
   * - Total
     - 124.8
     - 87.8
     - 14.90
     - 10.71
     - 1.23
     - 0.83

The offset totals are root sums of squares. The ``offset`` row's 30 mismatch
samples gave 1.17 mV for the first cut and 0.81 mV now, and the systematic
offset is -0.24 mV and -0.12 mV.

The sinks are now 60/4 um at an overdrive of 0.28 V (gm 357 uS) and the
mirror 48/4 um at 0.40 V (gm 138 uS). The sink bias unit follows them (3/4 um)
and both drain lifts grew, to 300 um and 380 um of 0.5 um rppd, so that the
sinks keep 0.10 V above Vdsat at slow and the mirror 0.15 V. The stage-2 gate
then sat closer to the fold stack at fast, so the driver is 1.5 um long, which
lifts out1 to 0.79 V there and leaves the NMOS cascode 0.13 V above Vdsat.
Stage 2 runs from 60 bias units (240/2 um) at 160 uA, down from 192 uA.

The first attempt (sinks 40/6 um, mirror 24/6 um) put both groups in the
linear region at every corner, with overdrives of 0.44 V and 0.77 V, and the
open-loop gain fell from 108 dB to 93 dB. The second (sinks 48/6 um) left the
sinks 0.01 V to 0.05 V above Vdsat. The third is the one above. A whole
``signoff run`` on the schematic then gave offset sigma 0.81 mV (30 samples),
noise 10.71 uVrms (tt, 85 C), supply 287.7 uA, phase margin 71.2 deg (fast,
gain 2, down from 80.9 deg, because gm2 fell), settling 1.10 us (slow) and THD
-83.2 dBc (fast). Every locked row is still met at every corner.

With the drawn core in every bench, the 30 mismatch samples of the sign-off run
read 1.04 mV, above the 1.0 mV aimed at. The same seeds read 0.77 mV on the
schematic, because the extracted core has one device a finger and so draws
its mismatch differently. A sigma from 30 samples is known only to about
+34 % and -20 % (95 %), so 300 samples were run with ``signoff sim offset
--samples 300``: 0.86 mV on the schematic and 0.93 mV on the extracted core,
each known to about 8 %. The offset is therefore taken as met against the
1.0 mV aim, with little margin, and the specification's 2 mV holds by a factor
of two.

1.5 Start-up kick left on when cold
-----------------------------------

At the crossing of ff, 3.6 V and -40 C the reference's start-up kick still
carried 351 nA once the core ran, and the core current rose by 16.7 %/V with
the supply. The slow corner showed the same in the supply sweep to 3.6 V
(17.3 %/V). The pull-up of the sense node (0.5/20 um) carried 2.3 uA at tt
and 3.6 uA cold, while the pull-down (4/1 um) sat only about 0.11 V above its
threshold on ngate, so sense rose to 0.67 V and turned the kick on. The
pull-up is now 0.5/40 um and the pull-down 16/1 um. Sense stays below 10 mV at
3.6 V at every corner and the core moves by at most 6.0 %/V. The project row
``bias_line`` keeps the case at both ends of the temperature range.

1.6 Range switch above 2 kohm when hot
--------------------------------------

The range switches were sized at ss, 2.7 V and -40 C, where they gave
1.62 kohm. At ss, 2.7 V and 85 C the lower mobility outweighs the lower
threshold, and the gain-2 switch reached 2.2 kohm at the 1.5 V tap. The whole
loop still had 73.6 deg of phase margin there, but the switch pole had lost its
margin. Both switches are now 4 um (NMOS) and 9 um (PMOS) wide, and the
project row ``range_switch`` reads 1.61 kohm at slow and 85 C.

1.7 Phase margin lost to the larger string
------------------------------------------

The string units grew from 2 um by 61.64 um to 4 um by 123.28 um for their
mismatch. With the lead capacitor left at 0.50 pF the phase margin at fast and
gain 2 fell from 72.6 deg to 68.8 deg, below the 70 deg aimed for, because each
tap carries four times the substrate capacitance. A sweep of Clead at fast gave
70.4, 71.9, 73.3 and 74.8 deg at 0.55, 0.65, 0.71 and 0.83 pF, with gain 8
between 77.7 and 80.4 deg. Clead is now 0.65 pF (20.8 um square), which gives
71.9 deg at fast (``signoff sim`` of the loop bench on the extracted core).

1.8 Start-up limit cycle on a slow enable edge
-----------------------------------------------

With enable taking the PMOS pull-ups' gates straight from the pin and the
rest of the switches from one inverter, the enable ramp bench counted 58, 41
and 48 kicks of the core on the 10 us ramp at tt, slow and fast, and 1143, 814
and 475 on the 200 us ramp, over the rising and falling edges together
(``signoff sim`` of the enable_ramp bench, extracted core with the bias_ref
schematic of the time). The kicks came about every 110 ns while enable lay
between the inverter's threshold and vdd less one PMOS threshold. In that band
the start-up was armed and the NMOS pull-downs released, while the pull-up
still held pgate high, so each kick drew the core on for a moment, sense fell,
the pull-up restored pgate and sense rose again. The pin now drives only a
six-transistor Schmitt trigger, whose output is sleep, and one inverter on
sleep drives every PMOS pull switch. The same bench then counts exactly one
kick at every corner on both ramps, with 0.77 V of hysteresis at tt on the
10 us ramp and 0.57 V on the 200 us ramp, where the trigger's own delay adds
nothing.

1.9 Crowbar current of the enable trigger
-----------------------------------------

The first trigger had 1/2 um devices. A standalone sweep of the pin over the
nine combinations of process, supply and temperature gave a crowbar current
of 20 uA to 94 uA with the pin near either threshold, which a slowly driven
pin would draw for as long as it lingered. The input and feedback devices
are now 0.5/20 um (NMOS) and 1/20 um and 0.5/20 um (PMOS), and only the two
output devices stay short, to give the output edge. The same sweep gives at
most 3.5 uA, with hysteresis between 0.49 V and 0.66 V and VT+ at most 0.62
vdd and VT- at least 0.40 vdd.

1.10 Lead capacitor short of the drawn string
---------------------------------------------

Once feedback was drawn and extracted, the gain-2 feedback response of its
block bench at 20 MHz fell from -0.02 dB to -0.18 dB at tt and to -0.62 dB at
the crossing of ss with bcs passives, past its ±0.5 dB working criterion,
because the drawn string, its links and the switch wiring put more
capacitance on tap4 than the estimates had. The same extracted netlist with
Clead of 20.8 um, 21.2 um, 21.5 um and 21.8 um squares gave -0.62, -0.47,
-0.36 and -0.25 dB at ss with bcs and +0.20, +0.35, +0.46 and +0.57 dB at ff
with wcs. Clead is now 21.4 um square (0.69 pF), which centres the two ends.

1.11 Held noise twice the converter's quantisation noise
--------------------------------------------------------

The held_noise bench, first run on the circuits of 866e3c9 (``signoff sim``
of the bench at d8bfc92, every cell extracted), read the noise that the 4 pF
sampling capacitor holds, to 1 GHz, as given in the table below. At gain 8
it lay over the 212 uVrms row at tt (at 85 C) and fast, and at gain 2 the
folded input noise reached 25.0 uVrms at tt, 85 C and 25.9 uVrms at fast,
over its 25 uVrms row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain 2, held (uVrms)
     - Gain 2, folded (uVrms)
     - Gain 8, held (uVrms)
     - Gain 8, SNR (dB)
     - Gain 8, folded (uVrms)
   * - tt
     - 93.6
     - 22.4
     - 227.9
     - 67.9
     - 15.1
   * - tt, 85 C
     - 103.9
     - 25.0
     - 253.1
     - 67.0
     - 16.9
   * - slow
     - 78.5
     - 18.9
     - 192.0
     - 69.4
     - 12.8
   * - fast
     - 108.6
     - 25.9
     - 262.7
     - 66.7
     - 17.2

The fast corner was analysed first, because it has the widest loop (GBW
17 MHz, crossover near 2.1 MHz at gain 8) and the most settling margin.
``make held_shares CORNER=fast`` (schematic) put 98 % of the held noise
power above 50 kHz, where sampling folds it. The string took 27 %, the input
pair 26 %, the sinks 23 %, the PMOS mirror 9 %, the reference 8 % and the
1 kohm source 4 %, while kT/C of the sampler and of the reservoir took 1.8 %.
The sampler's share, 33 uVrms, is the 32 uVrms of kT/C on 4 pF, so the kit's
switch model gives its noise rightly here.
The held noise is therefore the driver's white noise, about 150 nV/rtHz at
held, times the noise bandwidth of the loop and the reservoir in cascade.
The reservoir's corner, 1 / (2 pi Riso (Cres + Cs)), lay at 3.3 MHz, above
the loop's crossover, so the loop alone set that bandwidth. A lower density
would need a smaller string (twice the string current, and twice the gain
error from the vref source) or more gm1 (supply current and a redrawn core).

Riso was raised instead, which moves the reservoir's corner below the
crossover and leaves the loop as it is. One leaf changes, in width only, so
the macro's floorplan holds. The sweep below was run with the reservoir
redrawn at each width and extracted (``signoff sim`` of each bench).

.. list-table::
   :header-rows: 1

   * - Riso
     - Held, fast, gain 8 (uVrms)
     - Held, tt 85 C, gain 8 (uVrms)
     - Step, slow (us)
     - Overload, slow (us)
     - Kick, slow (us)
   * - 2 kohm
     - 262.7
     - 253.1
     - 1.07
     - 1.10
     - 0.62
   * - 4 kohm
     - 229.2
     -
     - 1.22
     -
     -
   * - 6 kohm
     - 207.4
     - 201.6
     - 1.26
     - 1.61
     - 1.45
   * - 6.5 kohm
     - 203.2
     - 197.8
     - 1.37
     - 1.69
     - 1.55
   * - 7 kohm
     - 199.2
     - 194.0
     - 1.48
     - 1.77
     - 1.65
   * - 8 kohm
     - 192.3
     - 187.6
     - 1.68
     -
     - 1.83

Riso became 6.5 kohm (1.23 um by 30.7 um, until the quieter op-amp of
section 1.14 let it come down to 4.2 kohm), with the reservoir's corner at
1.0 MHz, which splits the margins between the held noise (4 % at fast) and
the overload recovery (16 % at slow). The held-sample THD did not move
(-84.0 dBc at fast at every width tried). The margins of the rows below moved
by more than a tenth, each because res now follows amp with a time constant
of 156 ns at tt (189 ns at slow) instead of 48 ns: the step (slow, 1.07 us to
1.37 us), the overload recovery (slow, 1.10 us to 1.69 us), the range change
(slow, 0.77 us to 1.16 us), the wake (slow, 1.47 us to 2.04 us) and the
reservoir's kick (slow, 0.62 us to 1.55 us against 2.5 us). The phase margin
at gain 2 rose from 72.1 deg to 77.5 deg at fast, because Riso isolates Cres
from the op-amp output more.
The crossings' limits on the reservoir's time constant and its 0.1 %
settling, which are tt/1.5 to tt*1.5, were derived again from ``signoff sim``
of the crossings' feedback bench at tt on the redrawn reservoir (156 ns and
1070 ns, against 48.5 ns and 335 ns before), and those on bias_ref's currents
from its bench at tt after the mend of section 1.12 (4.95, 2.57 and 22.0 uA).

This costs the planned gain of 16 settling time. Its loop is half as fast as
gain 8's, and with the reservoir's time constant now close to the loop's, a
1.6 V step at slow is estimated to settle in about 2 us by the same
reasoning, against 1.37 us with the 2 kohm Riso.

1.12 Pull switches driven by a creeping trigger output
------------------------------------------------------

The trigger of section 1.8 fed its feedback pair from its own output, sleep.
Its long devices give that loop little gain, so it closed only with sleep
near half the supply, and on a slow edge sleep crept toward mid-supply from
either rail before it snapped. In the extracted enable ramp bench sleep and
awake came as far as 1.02 V from their rails on the 200 us ramp at fast, the
NMOS pull switches on sleep conducted while the driver was on, and the core
current fell to nothing before the falling trip at tt and fast. With a
0.18 Vpp ripple at 1 MHz on the ramp the core collapsed and restarted, and
the bench counted 2 kicks at tt and 3 at fast.

A buffer after that trigger would have needed its threshold within about
0.1 V of half the supply at every corner, because the output crept to within
that of mid-supply. The trigger's output is now called trip and drives two
inverters in series, whose output is sleep, and the feedback pair takes its
gates from sleep. The loop gain then includes both inverters, so the loop
snaps as soon as trip reaches the first inverter's threshold and sleep stays
at its rail until then. The first inverter is weak (0.5 / 10 um NMOS,
0.5 / 5 um PMOS), because trip rests near its threshold just before the snap.
The feedback devices went from 0.5 um to 0.3 um wide to give back the
hysteresis that the stronger loop added. The enable ramp bench
(``signoff sim``, every cell extracted) now reads a creep of at most 0.13 mV,
a core sag of at least 0.999 and exactly one kick on every ramp, with and
without ripple, at every corner. A standalone deck of the trigger with its
buffer, run once outside the project's benches and not kept, swept slow ramps
over 20 combinations of process, supply and temperature and gave at most
3.3 uA of crowbar current, against 5.6 uA for the old trigger and inverter,
whose inverter conducted on the creeping sleep.

1.13 Sampler's tracking criterion missed through the slower reservoir
---------------------------------------------------------------------

``make crossings`` on fa496e2 missed two working criteria of the block
benches. The op-amp's unity frequency with the driver's load read 11.1 MHz
at tt and 14.0 MHz at ss_bcs, above the 13.9 MHz that its tt*1.5 limit
allowed: the block bench's load holds Riso, and the larger Riso isolates
Cres from the op-amp's output, as the phase margin at gain 2 showed
(section 1.11). The limits were derived again from the new tt figure, as the
configuration's rule asks when a block changes.

The sampler block bench steps amp by 1.6 V through the reservoir and reads
the time for held to come within 0.1 mV of 2.0 V. It read 1526 ns at tt and
1861.5 ns at ff_wcs, against its working criterion of 1250 ns, half the
2.5 us track window, which held at 388 ns to 583 ns with the 2 kohm Riso.
The time is about 9.7 of the reservoir's time constant Riso (Cres + Cs),
which is 156 ns at tt and 191 ns at ff_wcs. The same time constant sets the
bandwidth of the held noise, so the two pull against each other: 1250 ns at
ff_wcs needs about 4 kohm, where the held noise at fast and gain 8 reads
about 229 uVrms against 212 (section 1.11). Cres alone is no lever, since
only the product Riso (Cres + Cs) enters both. Meeting both needs a lower
white noise density at held, from a smaller string or more gm1, each with
the costs given in section 1.11. The criterion stays as it is and the miss
is listed in signoff/pending. The driver's own settling rows hold: the step
at res reaches 0.1 % of 1.6 V within 1.37 us at worst over the crossings
(ff_wcs), and res comes within 0.2 mV after a sample kick within 1.55 us at
worst over the corners (slow).

The quieter op-amp of section 1.14 let Riso come down to 4.2 kohm at the
same held noise. The reservoir's time constant is then 101 ns at tt and
124 ns at ff_wcs, and the criterion reads 1208.9 ns at ff_wcs and 801 ns to
1007 ns at the other crossings, on the extracted cells (``make crossings``
on bde9c0b). Its row has left signoff/pending.

1.14 Quieter op-amp for a faster reservoir
------------------------------------------

The 6.5 kohm Riso of section 1.11 slowed every transient behind the
reservoir and left the sampler's tracking criterion missed (section 1.13).
Before any change, ``make held_shares CORNER=fast`` on the schematic of
eeca916 read 204.7 uVrms at gain 8, with the shares of its power given in
the table below.

.. list-table::
   :header-rows: 1

   * - Group
     - Share at eeca916 (%)
     - Share at 1d94a7a (%)
   * - Input pair
     - 26.7
     - 23.9
   * - NMOS sinks
     - 25.8
     - 18.7
   * - String and range switch
     - 25.8
     - 36.2
   * - PMOS mirror
     - 9.9
     - 7.5
   * - bias_ref
     - 4.9
     - 5.0
   * - 1 kohm source
     - 3.7
     - 5.2
   * - Sampler kT/C
     - 2.6
     - 2.8
   * - Riso
     - 0.5
     - 0.5

Referred to the op-amp's input, the pair's noise power goes as 1/gm1 and
that of each sink and of the mirror as its own gm over gm1 squared, so the
op-amp's 62 % was taken down through gm1. The pair ran near an inversion
coefficient of 1, where current alone buys less than its ratio of gm1, so
it was widened with its current. The points tried are given in the table
below, each run on the schematic (``signoff sim --schematic`` of the benches
of eeca916 on a copy with the stage sizes changed). Stage 2 stayed at
150 uA, the NMOS cascodes and the PMOS mirror were scaled with their
current, and Cc with the expected gm1. Riso is 4.2 kohm at every point but
the first.

.. list-table::
   :header-rows: 1

   * - Point
     - Tail, sinks (uA)
     - Pair, a side (um)
     - Cc (pF)
     - Held, fast, gain 8 (uVrms)
     - Step, slow, rise and fall (us)
     - Phase margin, fast, gain 2 (deg)
     - Supply, tt (uA)
   * - eeca916, Riso 6.5 kohm
     - 40, 50
     - 4 x 50/0.8
     - 4.0
     - 204.7
     - 1.28, 1.36
     - 76.8
     - 284.8
   * - eeca916 op-amp
     - 40, 50
     - 4 x 50/0.8
     - 4.0
     - 228.0
     - 1.28, 0.90
     - 76.0
     - 284.8
   * - A
     - 47.5, 62.5
     - 5 x 50/0.8
     - 4.8
     - 216.8
     - 1.30, 0.91
     - 74.7
     - 310.6
   * - B
     - 47.5, 62.5
     - 6 x 50/0.8
     - 5.1
     - 210.6
     - 1.30, 0.92
     - 73.4
     - 310.6
   * - C
     - 47.5, 62.5
     - 5 x 60/0.6
     - 5.6
     - 205.4
     - 1.31, 0.95
     - 76.2
     - 310.6
   * - D
     - 50, 65
     - 6 x 50/0.8
     - 5.2
     - 208.9
     - 1.30, 0.91
     - 73.3
     - 315.8
   * - E
     - 47.5, 62.5
     - 6 x 60/0.6
     - 6.0
     - 199.8
     - 1.32, 0.97
     - 75.1
     - 310.6
   * - F
     - 47.5, 62.5
     - 5 x 80/0.5
     - 6.2
     - 197.2
     - 1.32, 0.97
     - 75.3
     - 310.6
   * - G
     - 47.5, 62.5
     - 6 x 70/0.5
     - 6.4
     - 195.2
     - 1.32, 0.99
     - 75.2
     - 310.6
   * - H
     - 47.5, 62.5
     - 6 x 70/0.5
     - 5.8
     - 198.2
     - 1.29, 0.94
     - 74.1
     - 310.8

gm1 at ff_wcs (the op-amp block bench) rose from 0.320 mS to 0.384 mS at A
and 0.465 mS at G, so the short, wide pair gains most: at 0.5 um its gm/Id
at tt rises from 17 to 21 per volt (extracted op-amp block bench), and its
gate capacitance is hardly larger than the old pair's (0.34 pF against
0.25 pF differential at 5.5 MHz, from an ac deck of the two stages at tt). Its area of 216 um² a side is above the old
160 um², so offset and flicker noise do not grow. D shows that 5 uA more of
tail buys less than the same pair made short. The larger Cc of G lowers the
held noise further, but it narrows GBW, so H keeps G's pair with Cc sized
from gm1 at fast: the open-loop unity frequency with the driver's load then
reads 9.0 MHz at ff_wcs against 8.9 MHz at eeca916. The pair's units became
72 um wide in the drawn core, because 70 um does not split into three
fingers on the kit's 5 nm grid.

The sinks were first set at 1.25 times the tail, as before. The tail's
drain sits about 1.7 V below vdd at the fast corner, against 0.8 V for its
bias unit, so channel-length modulation lifts it, and the ratio read only
1.19 at ff_3v6_cold. Sinks of 25 bias units over a tail of 19 (1.32) read
1.24 there and 1.28 to 1.33 at the other crossings (``make crossings`` on
bde9c0b). With the NMOS cascodes at bias-unit density the sinks stood 96 mV
above Vdsat at ss_bcs. Cascodes of 40 um, below that density, lower their
gate-source drop and lift the fold nodes, so the sinks keep 115 mV at ss_bcs
while the cascodes keep 133 mV at ff_wcs, the other end of the stack (the
same run). Both margins, and their sum against out1, are now held at 0.1 V
at every crossing.

The larger input capacitance moved the gain-2 divider's deviation at 20 MHz
of the feedback block bench (its inn load raised from 0.40 pF to 0.49 pF) to
-0.74 dB at ss_bcs on the schematic. Clead went from 0.69 pF to 0.78 pF,
the measured rise in input capacitance, and the extracted cell then reads
-0.41 dB at ss_bcs and +0.44 dB at ff_wcs, as centred as before.

On the extracted cells of 1d94a7a (``signoff sim`` of the benches of
``signoff/turvel.toml``, and the same in the clean-clone CI run of 54f8503),
the held noise at gain 8 reads 195.6 uVrms at fast and 189.6 uVrms at tt,
85 C, the step settles within 1.24 us at slow, the
phase margin at gain 2 is 77.9 deg at fast, and the supply is 317.3 uA at
tt. Overload recovers within 1.34 us, wake takes 1.72 us, the range change
0.77 us and the kick recovery 1.07 us, all at slow, against 1.69 us,
2.05 us, 1.16 us and 1.55 us before. The shares at fast on the schematic of
1d94a7a (197.0 uVrms) are in the first table: the op-amp's part fell to
50 %, and the string is now the largest single group.

2 Benches
=========

2.1 Record vector shadowed the held node
----------------------------------------

The sine decks first collected the samples in a vector named ``held``. In the
ngspice control language that vector hides the node voltage of the same name,
so every measure of v(held) after the first fell outside the interval and the
run gave no figure. The record vectors are named ``heldrecord`` and
``inputrecord``.

2.2 Operating point with the sampler open
-----------------------------------------

A clock that starts low opens the sampler at the operating point and leaves
held connected through off switches alone. Gmin and source stepping then
failed and ngspice fell back to a transient operating point. Every clock now
starts high, so the operating point is solved with the sampler tracking, and
it converges directly.

2.3 Deck temperature in the noise bench
---------------------------------------

The noise deck set its own temperature, so the 85 C run of the noise row was
refused as having run at 27 C. The deck leaves the temperature to sign-off.

2.4 Sign of the current injection ratio
---------------------------------------

The loop bench combines voltage and current injection. Its current ratio was
first taken with the wrong sign, which conjugates the phase of the loop gain.
The formula was checked against a loop of ideal elements with a known answer,
and the bench uses the ratio that matches it.

2.5 Block bench sweep short of the feedback bandwidth
------------------------------------------------------

At the crossings ff, 3.6 V, -40 C and ff with wcs passives, the feedback block
bench gave no -3 dB point at gain 2, because the response was still flat at
the 1 GHz end of its sweep. The sweep runs to 10 GHz, and the two crossings
read 1.6 GHz and 1.0 GHz.

2.6 Sample times rounded to six digits
--------------------------------------

The sine record read each sample with ``meas ... at=$&instant``. ngspice passes
the time as text with six significant digits, so beyond 10 ms the instants
land up to 50 ns off. The held samples are flat and did not notice, but the
first long records (M = 4096, 41 ms) read res with errors of up to 0.55 mV,
which showed as a -80 dBc THD of res against -119 dBc in the 128-sample
record of the same model. The record is now linearised onto a 10 ns grid and
each sample is read by its index. The 128-sample records, which end at
1.49 ms, gave the same figures before and after (the model's held THD at tt
-86.98 dBc and -86.99 dBc).

2.7 Ideal load in the op-amp gain bench
---------------------------------------

The op-amp's own gain bench first loaded amp with an ideal 64 kohm, 2 kohm,
20 pF and 4 pF in place of the feedback, reservoir and sampler cells. It now
includes those cells as schematics, with the string at gain 8 and the sampler
tracking. The gain moved from 112.0 dB to 112.5 dB at slow and from 106.9 dB
to 106.4 dB at fast (111.7 dB at tt either way), and now equals the gain that
the model bench fits.

2.8 Enable held below the swept supply
--------------------------------------

The bias bench first drove enable from its own source at the corner supply.
Its line sweep then raised vdd to 3.6 V with enable still at 2.7 V at slow,
so the power-down PMOS switches, whose gates sit on enable, turned partly on
and pulled pgate and vbp toward vdd. The bench read -79 %/V. Enable now follows
vdd through 1 kohm in that bench, as it does in the start-up bench, and the
row reads 4.2 %/V to 6.0 %/V. The datasheet states that enable must be
driven from the driver's own supply.

2.9 Magnitude spread hides the mismatch tail
--------------------------------------------

The dc gain bench prints the gain error as a magnitude, and the 3-sigma row
takes mean plus three sigma of those magnitudes. Folding the sign shrinks both
the mean and the spread, so with the first string the row read 0.41 % over 30
samples at gain 8, while the signed errors gave 0.50 % for their mean plus
three sigma. The bench also prints the signed error, and the row
``gain_mismatch_signed_3sigma`` holds it to ±0.5 % on both sides.

2.10 Power-down current under the unit guard
--------------------------------------------

The power-down current is about 1 nA, a thousandth of its 1 uA limit, and the
first crossings run refused the figure as one that seems to lack its unit's
prefix. Both configurations list ``idd_ua`` of the power-down bench as printed
as it is.

2.11 Kick settling read on the hold edge
----------------------------------------

The reservoir's kick deck first took the final value of res where sample had
fallen halfway at the end of the track phase. By then the switch gates had
moved and coupled into res, so the final value sat 0.15 mV high and the
settling time read 0.1 us long. The window now ends where sample has fallen
only to 90 % of the supply.

2.12 Device probes lost in extraction
-------------------------------------

Once bias_ref was drawn, its block bench gave no figures at the crossings,
because it read the core, leg and kick currents from device probes by name,
and extraction renames every device. The bench now reads each current from a
copy of its device whose every terminal follows the drawn device's nodes
through a unity-gain source, so the copy loads nothing. The core current
then reads 4.95 uA at tt against 5.02 uA on the schematic. The feedback block
bench opened Clead through its internal resistor to show the pole that it
cancels, which the extracted capacitor does not allow, and that figure has
been dropped (16.5 MHz at tt on the schematic).

2.13 Wide-band noise shares
---------------------------

The first held-band shares, read from ngspice's own per-device integrals,
gave the sampler's NMOS switch 0.65 V and stage 2 4.4 mV of noise to 1 GHz,
against a total of 264 uV. ngspice's per-device integrals are wrong over
such a band, while its total agrees with the density integrated here. The
shares script now integrates each device's density itself, as a power law
between points, and the group totals add up to the whole. The script also
dropped every rppd line, which ngspice names with a ``_body`` suffix, so the
string, Riso and the reference resistor were missing from every earlier
table of shares. At 1 kHz the string adds about 11 nV/rtHz to an input
density of 88 nV/rtHz, so the earlier flicker shares hardly change.

2.14 CI beyond its 30-minute aim
--------------------------------

``.ci/run`` on a clean clone of db2cb7e took 37 min 45 s on 8 cores, against
the aim of 30 minutes: 1,496 s for the rows of ``signoff/turvel.toml`` and
644 s for its three planted faults. The fault bias_leg_narrow is judged by
the fitted open-loop gain, which the model bench printed only after both of
its THD records, so the fault ran the whole model bench again at every
corner. The bench now also runs as ``model_fit`` (``model.py --fit``), which
characterises the transistors and prints the same fitted figures without the
records, and the row model_open_loop_gain reads it: at fast it reads
106.6 dB, and 61.7 dB with the fault planted (``signoff sim`` of model_fit on
a patched copy). The three records of the same sine in the driver, thd and
sfdr benches stayed separate then, because the specification's locked rows
named each bench; those rows have since moved to the driver bench and the
two benches are gone (section 2.16). The wall time of each run also moved from run to run: the same
rows took 1,176 s and the faults 553 s in a ``make test`` of 35fd25f on the
same machine, and one ``signoff sim`` of the THD bench at tt took 273 s on
db2cb7e against 298 s on 866e3c9, so the circuit changes did not slow the
records.

2.15 Held-noise rows blind to a dead driver
-------------------------------------------

The held_noise and folded_noise rows are upper limits, and a driver whose
op-amp has stopped holds little noise at held, so both rows would have
passed on a dead output, and the folded figure was referred to the input by
the nominal gain rather than the one the run had. The bench now runs an ac
point at 1 kHz before the noise, refers the folded figure to the input by
that measured gain, and prints its error against the range's gain, which the
rows held_noise_gain and held_noise_gain_hot hold within 1 %. ``signoff sim``
of the bench at every corner read -0.01 % to -0.12 %, and the folded figures
moved by about 0.1 %.

2.16 Sine records repeated and warmed up too long
--------------------------------------------------

The driver, thd and sfdr benches ran one sine deck, so the THD and SFDR rows
repeated the gain-8 and gain-2 records of the function rows at every corner,
six of the eighteen sine records of a CI run. The specification's THD row now
reads thd_dbc of the driver bench at gain 8 and its SFDR row reads sfdr_db at
gain 2. The driver bench's post script prints SFDR as well, and the thd and
sfdr benches have been removed. ``make thd`` and ``make plots`` run the
driver bench at gain 8 alone.

Each record also waited 20 clock periods (200 us) before its 1.28 ms of
samples, although the driver starts from its operating point with the sampler
tracking and settles from a full step in about 2 us. The record now starts
after 5 periods (50 us), which also covers the 20 us that the bias may take to
start should an operating point fall back to a transient one. The simulated
time falls from 1.4875 ms to 1.3375 ms, and the samples are still read 5 us
after the sampler opens.

The table below compares the two warm-ups. Each was run twice with
``signoff sim signoff/turvel.toml driver --corner tt,slow,fast -j 3``, the
200 us records on 7c6850c and the 50 us records on 7c6850c with the deck of
810c36e. The figures come from the extracted layout, because every bench of
``signoff/turvel.toml`` simulates the drawn cells with their wiring
capacitance. The two runs of each warm-up gave identical figures. The CPU
time is the user and system time of each ngspice process, read from /proc
every 0.2 s while it ran, because ``signoff sim`` records no times. Both runs
are given, the first before the slash.

.. list-table::
   :header-rows: 1
   :widths: 8 6 10 10 10 10 10 10 13 13

   * - Corner
     - Gain
     - THD, 200 us (dBc)
     - THD, 50 us (dBc)
     - SFDR, 200 us (dB)
     - SFDR, 50 us (dB)
     - Gain error, 200 us (%)
     - Gain error, 50 us (%)
     - CPU, 200 us (s)
     - CPU, 50 us (s)
   * - tt
     - 8
     - -89.13
     - -89.12
     - 93.10
     - 93.09
     - 0.1181
     - 0.1181
     - 171 / 165
     - 142 / 144
   * - tt
     - 2
     - -87.34
     - -87.35
     - 89.17
     - 89.17
     - 0.0255
     - 0.0255
     - 177 / 166
     - 141 / 140
   * - slow
     - 8
     - -87.20
     - -87.22
     - 88.35
     - 88.37
     - 0.1036
     - 0.1036
     - 211 / 190
     - 198 / 185
   * - slow
     - 2
     - -88.12
     - -88.13
     - 88.54
     - 88.56
     - 0.0146
     - 0.0146
     - 221 / 202
     - 182 / 175
   * - fast
     - 8
     - -83.99
     - -83.98
     - 86.17
     - 86.15
     - 0.1387
     - 0.1387
     - 184 / 174
     - 172 / 164
   * - fast
     - 2
     - -82.67
     - -82.67
     - 83.94
     - 83.94
     - 0.0368
     - 0.0368
     - 191 / 170
     - 180 / 164
   * - total
     -
     -
     -
     -
     -
     -
     -
     - 1154 / 1066
     - 1014 / 972

THD moved by at most 0.015 dB, SFDR by at most 0.021 dB and the gain error by
at most 0.00001 %, well inside the 0.1 dB and 0.002 % taken as unchanged.
Other jobs shared the 8-core machine, so the CPU time of the same record
differed by up to 12 % between its two runs. On average the six records took
993 s with the 50 us warm-up against 1110 s, 10.5 % less, close to the
10.1 % of simulated time saved.

The model bench's records (``bench/model/record.sp``) and the long records
(``bench/model/long.sp``) include the same deck and take the same warm-up.
The model bench ran with it in the clean-clone CI run of 54f8503, where its
transistor record gives the driver bench's gain-8 THD to the last digit at
every corner. The long records have not been run with it, so their figures
in the datasheet (section 4.5) and in Turvel long records and linearity
still stand on the 200 us warm-up.

2.17 Enable ramp stopped after the trip
---------------------------------------

``make crossings`` on the quieter op-amp stopped the enable_ramp bench at
ff, 3.6 V and -40 C on the 200 us ramp with "timestep too small", 0.37 us
after the trip. Every other crossing and corner ran. The cause was traced
no further than ngspice's step control: with the default charge tolerance of
1e-14 C it could not pass that point, and with 1e-15 C it does. The deck now
sets ``chgtol`` to 1e-15 C. At the corners the figures moved by under 0.02 us and the CPU
time did not change. The next ``make crossings``, on bde9c0b, ran every
enable ramp through.

3 Layout
========

3.1 First floorplan too large
-----------------------------

The first drawing of the core was 88 x 235 um (20,750 um²). Nets that never
overlap in height now share Metal3 trunk tracks, the PMOS rows and the stage-2
source share one well, and the gaps between stacks are smaller. The tail and
the pair must still stand 4 um apart, because the nBuLay of their ties are on
different nets and must be 3.2 um apart (NBL.c). The core then measured
74.6 x 209.7 um (15,635 um²), before its fingers were widened (3.3).

3.2 Layout fault opened the plate as well
-----------------------------------------

The first version of the planted fault that swaps the Miller capacitor's
plates also left the bottom plate unconnected, because its Metal5 strap was
drawn on one side of its via only. LVS then reported an open as well as the
swap. Each plate strap is drawn on both sides of its via, so the fault is the
swap alone.

3.3 Extracted core six times slower than the schematic
------------------------------------------------------

The first drawing used narrow fingers (142 devices after extraction, against
21 in the schematic). Magic extracts every finger as a device of its own, so
the THD bench at tt took 290 s against 45 s on the schematic, and a whole
``signoff run`` took 67 CPU minutes. The core is now drawn with few wide
fingers (66 devices, dummies included). The THD bench takes 132 s at tt, and
the whole run 32 CPU minutes. The core grew from 15,635 um² to 20,647 um²,
and the worst LU.b distance from 9.2 um to 16.7 um, because the sink fingers
are 30 um wide. A netlist with the parallel fingers merged (13 devices) ran the
same bench in 68 s, which puts the rest of the cost on the extracted wiring.

3.4 Dummies are invisible to LVS
--------------------------------

LVS drops shorted dummies on both sides, so a missing or extra dummy is never
reported. The schematic lists every drawn dummy (the pair's in stage1, on the
tail, and the others in opamp on their rails), so that the two match device
for device, but LVS does not check that they do.

3.5 Held sample coupled to res
------------------------------

The hold droop rose from 0 mV on the sampler's schematic to 0.58 mV at tt on
its extraction (0.53 mV to 0.64 mV over the corners in
``signoff/sampler.toml``), still within the 2 mV row. The held and res wires
of the transmission gate lie side by side, and Magic extracts 1.47 fF between
them. A 1.6 V fall of res then moves the 4 pF hold capacitor by 1.6 V x
1.47 fF / 4 pF, or 0.59 mV. No change was made, because the margin is still a
factor of three.

3.6 Narrow tracks left Metal2 notches
-------------------------------------

The first drawing of bias_ref ran its Metal2 tracks 0.36 um wide under via
pads of 0.7 um. Two pads of one net side by side on a track then left notches
narrower than 0.21 um, which DRC reported as M2.b. The tracks are now as wide
as the pads.

3.7 Bent rppd cell
------------------

The kit's rppd PCell stopped with a Python NameError when asked for five
bends at 0.4 um spacing, and it counts the bends in the resistor's length.
The long lift resistors of bias_ref are therefore drawn as straight bars in
series, joined on Metal1, and the schematic lists one instance a bar with
the same total length.

3.8 Parallel layout builds deleted each other's PCell code
---------------------------------------------------------

The first fault run with every leaf drawn built three patched copies at once,
and two of the builds stopped with a FileNotFoundError for a PCell module of
the kit that was in its place. The kit's PCell library writes each module,
once preprocessed, to one fixed name in the temporary folder and deletes it
after loading, so two scripts that load the library at the same moment delete
each other's file. ``layout/canvas.py`` now gives each process a temporary
folder of its own while the library loads. Ten scripts started at once then
all built.

3.9 Macro larger than its floorplan budget
------------------------------------------

The plan's floorplan put the macro at about 190 um x 320 um from the cells'
estimated areas. The drawn core (65.40 um wide) and the drawn reservoir
(134.29 um, the 2 x 2 MIM array with Riso and its tie band beside it) alone
come to 199.7 um across, and the budget held no channel between the columns
and no supply ring. The drawn macro is 252.00 um x 336.00 um (84,672 um²):
a 27 um channel carries amp, inn, vref and the bias tracks between the
columns, and each side adds two 3 um rings 1 um apart and a 2 um gap. Column B is shorter
than the core, which leaves about 9,000 um² empty beside and above bias_ref.
The area has no limit, and the figure is reported as it is.

3.10 False operating point of the macro
---------------------------------------

A clean-clone CI run failed the macro's gain row at fast and gain 8 with
"timestep too small" at the first time point. ngspice's dynamic gmin stepping
had failed and its true gmin stepping had then ended on an operating point
with vdd above the supply, vss pieces at -0.37 V and 11.6 V and vbp at 9.4 V.
Resistance extraction ties the substrate under the rppd bars to vss only
through paths of 268 kohm to 1.3 Gohm, so the bars' bulk nodes are nearly
floating. Magic also names and splits the nets differently on each run, so
the same layout passed in other runs. Of 54 runs
of the six gain decks on nine extractions, that one failed, and every slow run
reached its operating point only through the transient fallback. A shunt
of 1 Tohm at every node (rshunt in the macro's configuration) fixed it: 72
runs on twelve extractions, including the failing one, all passed, 90 % of
them by dynamic gmin stepping, and the gain moved by under 0.0002 %. Running
the transient operating point first instead failed twice in 24 runs.

3.11 vss ring buried under the vdd ring
---------------------------------------

The first macro drew the vss ring on Metal4 and the vdd ring on Metal5 on one
outline, one above the other. LVS, DRC and the LEF check passed, but a chip's
supply grid coming from above could reach only vdd, because a via stack down
to the vss ring would pass through the vdd ring, so vss could be joined only
at the edge on Metal4. The rings now stand side by side, vss outside and vdd
1 um inside it, each on Metal4 and Metal5 joined by Via4 arrays, and vdd
reaches the edge on TopMetal1 tabs across the vss ring. The LEF leaves
Metal4, Metal5 and TopMetal1 unobstructed over both rings. The macro grew from
248.64 x 332.64 um to 252.00 x 336.00 um.

3.12 Miller capacitor's top plate short of its bar
---------------------------------------------------

The redrawn core with a 62 um Cc failed LVS with zero split in two, Rz's
head on one net and the capacitor's top plate on another. The TopMetal1 bar
from the zero trunk ended at the MIM's edge, while the PCell's TopMetal1
plate stops 0.13 um inside it at this size, so the two never touched. At
51.6 um the plate had reached the edge. The bar now runs 1 um over the
plate.

3.13 Fingers off the drawing grid
---------------------------------

The first redraw failed DRC on the kit's 5 nm grid at thousands of shapes.
A 70 um pair unit in three fingers gives 23.33 um fingers, and the straps of
a row lie at quarters of its finger width, which misses the grid for the
18.75 um fingers of the sinks. The pair units are 72 um, in fingers of
24 um, and layout/opamp.py snaps each strap and row edge to the grid.

3.14 Larger lead capacitor on the tap4 via stack
-------------------------------------------------

Clead's growth from 21.4 um to 22.8 um a side brought its Metal5 bottom
plate (amp) onto the Metal5 pad of tap4's via stack beside it, and LVS found
tap4 shorted to amp with the capacitor missing. The via stack moved 1.4 um
to the right, and the cell grew by 1.4 um in height.

3.15 Macro links fixed to the old core's heights
------------------------------------------------

layout/turvel.py joins the channel to the core at fixed heights of the
core's own frame. With the new core (75.80 x 308.85 um against
65.40 x 315.70 um), a vss link at 200 um put its Via3 array onto that of a
reservoir tie, and the merged cut failed V3.a. The vdd link at 222 um lay
above the new vdd trunk, which ends at 211 um, so it joined the ring alone
and no check flagged it. The links now stand at 204 um and 206 um, the bar
onto the Miller capacitor's bottom plate spans 252 um to 300 um of the
62 um plate, and every link height was checked against the span of its
trunk. The macro is 262.08 x 329.28 um (86,298 um²).

4 Model
=======

4.1 Polynomial after the integrator
-----------------------------------

The first model put the fitted static transfer after the integrating node, as
amp = x + b2 x² + b3 x³. Above the 36 Hz dominant pole the integrator then
passed the polynomial's full distortion to amp, and only the outer loop
suppressed it. The model gave -73.9 dBc at tt against -87.2 dBc from the
transistors, 13.3 dB apart, and -73.7 dBc at res against -104.1 dBc. In the
transistors the second stage sits inside the Miller loop, so its nonlinearity
is suppressed by the local loop gain at the signal frequency as well. The
polynomial now sets the conductance that loads the integrating node, in the
form of the input error vid = vos + (u + k2 u² + k3 u³) / a0 that the
transistor sweep gives directly. The static transfer is unchanged, and above
the pole the integrator sets amp. The held-sample THD then agreed within
0.25 dB at tt.

4.2 Slew from a closed-loop edge
--------------------------------

The slew was first read between 20 % and 80 % of the 1.6 V step in the gain-8
driver. That edge is only partly slew-limited (the linear response alone
reaches about 7.7 V/us there), so the model's rate, scaled once by the ratio
of the two readings, still came out at 5.5 V/us against 6.1 V/us. The slew is
now read open loop, with a 0.3 V differential overdrive, between 0.8 V and
1.6 V at amp. The transistors then show 5.3 V/us rising and 12.0 V/us falling
at tt, so the model has a rate for each direction, with the same gm at zero.

4.3 Fixed sweep span lost the transfer
--------------------------------------

The first transfer sweep spanned 40 uV around the offset that a coarse sweep
found. Under the bias fault the gain fell to about 60 dB and the offset rose,
so the sweep no longer reached 0.4 V to 2.0 V and the bench stopped before it
printed the gain. The deck now narrows in three sweeps onto the span where
amp runs from 0.3 V to 2.1 V. The margins of the last sweep are taken from
vectors of the same plot, because ngspice loses the vectors of an earlier plot
once the next analysis runs.

4.4 Cascode bias faults stop at 80 dB
-------------------------------------

The first circuit fault shortened the lift resistor of the NMOS cascode bias
from 300 um to 30 um. With either cascode bias wrong the folded stage loses
the cascode on one side, and the open-loop gain stops near 80 dB, whatever
the size of the slip (79.0 dB to 80.7 dB for lifts of 3 um to 50 um), so the
gain row could not tell the fault from a working core with any margin. The
fault is now the bias leg of vbp drawn 0.5 um wide instead of 5 um, which
starves the tail and the stage-2 source. The gain-bandwidth product then
falls from 13.9 MHz to 2.7 MHz at tt, and the fitted gain to 82.0 dB at tt,
89.8 dB at slow and 61.6 dB at fast, where the row fails.

4.5 Res distortion not reproduced
---------------------------------

The THD of res at the sampling instants is -104.1 dBc at tt from the
transistors and -119.0 dBc from the model, and 13.3 dB to 14.9 dB apart over
the corners. Its harmonics are mostly in quadrature with the fundamental,
so they come from memory, not from the static transfer. The likely cause is
the recovery from the sampling capacitor's kick, whose amount follows the
change between samples and whose speed follows the output level in the
transistors but not in the model. The comparison is printed by the model
bench and has no row. The held-sample THD, which the sampler dominates,
agrees within 0.5 dB at every corner.

4.6 Slew deck stopped with the larger string
--------------------------------------------

Once the string units grew, the model bench stopped at tt and slow, because
ngspice's timestep became too small in the macromodel's run of the slew deck
at the 5 ns falling input edge. The fast corner still ran, and the same deck
with the old string ran at every corner. The input edges of the slew deck now
take 20 ns, which is still far shorter than the slew of about 0.3 us. The
fitted slew rates at fast stayed within 0.1 % (7.77 V/us and 17.98 V/us), and
model_agreement reads 0.20 dB, 0.54 dB and 0.04 dB at tt, slow and fast in the CI run of 18c27f0.

4.7 Transfer sweep began at an unsettled operating point
--------------------------------------------------------

After the enable trigger was buffered into sleep (section 1.12), the
``signoff run`` of ``signoff/turvel.toml`` on 35fd25f stopped the model bench
at slow with "amp does not rise monotonically over the range", and so the
fault bias_leg_narrow could not be judged either. The operating point of the
open-loop core at the start of the fine sweep was reached only by ngspice's
transient fallback, which ends with amp still moving on the 27 Hz pole: the
first row read 1.08 V, and the next, 2.2 uV of input later, 0.28 V. The rest
of the sweep rose smoothly. Every sweep of the transfer deck now starts one
step early, its measures take the first rising crossing, and the model bench
drops the first row of each file. ``signoff sim`` of the model bench at slow
then read 113.0 dB of open-loop gain and a THD agreement of 0.59 dB.
