# Turvel

Turvel is a programmable-gain ADC driver for the sensor front end of a wearable patch chip on IHP SG13G2. It amplifies a sensor signal around the 1.2 V reference by 2 or 8, chosen by the range pin, and drives the sampling switch and 4 pF capacitor of a 100 kS/s SAR ADC. Every MOS device is sg13_hv, because the chip runs from 2.7 V to 3.6 V over -40 C to 85 C. The main figure is the THD of the samples that the ADC's capacitor holds, -66 dBc or better at gain 8 and 1.6 Vpp.

## 1 Design

A PMOS-input folded-cascode stage and a class-A common-source stage with Miller compensation form the op-amp. An rppd string from the op-amp output to the reference sets the gain. The range switch sits in the tap that feeds the inverting input, so it carries only gate current and adds neither gain error nor distortion. The op-amp output reaches the ADC through an RC reservoir outside the loop, whose 20 pF capacitor supplies the charge that the sampling capacitor takes when its switch closes.

```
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
```

The sampler stands for the ADC's sampling load, so that every bench loads the reservoir with its real next stage. It is not part of the delivered IP.

The turvel cell has the pins below, in netlist order.

| pin | direction | function |
|---|---|---|
| vdd | supply | 2.7 V to 3.6 V |
| vss | supply | ground, substrate and rppd bulk |
| vin | analog input | signal around vref, 0.9 V to 1.5 V at gain 2, 1.1 V to 1.3 V at gain 8 |
| vref | analog input | 1.2 V reference from a low-impedance source, bottom of the string |
| range | digital input | low for gain 2, high (vdd) for gain 8 |
| enable | digital input | high for on, low for power-down, through a Schmitt trigger with VT+ of 0.58 vdd to 0.64 vdd, VT- of 0.36 vdd to 0.41 vdd and at least 0.55 V of hysteresis over the corners |
| res | analog output | 0.4 V to 2.0 V, to the ADC's sampling switch |

With enable low, bias_ref pulls every bias line to the rail that turns its devices off and cuts its start-up leg, and stage 2 holds the op-amp's inner node at vss. The driver then draws about 1 nA, its output is high-impedance, and res rests at vref through the string. Enable drives only a Schmitt trigger, whose output is buffered to make sleep, and the trigger's feedback is taken from sleep. Sleep therefore stays at its rail until the trigger snaps, every pull switch changes state at one threshold, and a slow or rippled enable edge starts the core exactly once. The range pin must swing to the driver's own vdd, because its buffer is a plain inverter. The range may change while the driver runs, on a rising edge of sample.

## 2 Results

The table gives each row's figure at each corner from the `signoff run` of `signoff/turvel.toml` in the `.ci/run` of 54f8503 below, on the quieter op-amp and the 4.2 kohm Riso (design notes, section 1.14). Every bench simulates the drawn cells (the op-amp core, bias_ref, feedback, reservoir and sampler), each extracted with its wiring capacitance by `signoff`. The corners are tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C, wcs passives) and fast (ff, 3.6 V, 85 C, bcs passives).

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| gain error, gain 2 (driver) | ≤ 0.5 % | 0.025 % | 0.013 % | 0.036 % | extracted |
| gain error, gain 8 (driver) | ≤ 0.5 % | 0.117 % | 0.102 % | 0.138 % | extracted |
| phase margin, gain 2 (loop) | ≥ 55 deg | 81.5 deg | 83.9 deg | 77.9 deg | extracted |
| phase margin, gain 8 (loop) | ≥ 55 deg | 84.9 deg | 85.6 deg | 83.6 deg | extracted |
| settling of a 1.6 V step to 0.1 % (step) | ≤ 2 us | 0.94 us | 1.24 us | 0.75 us | extracted |
| THD, gain 8, 1.6 Vpp (driver) | ≤ -66 dBc | -89.1 dBc | -87.2 dBc | -84.0 dBc | extracted |
| input noise, 1 Hz to 10 kHz (noise) | ≤ 25 uVrms | 7.6 uVrms at 27 C, 8.6 uVrms at 85 C | | | extracted, .noise estimate |
| noise held at the sampling capacitor, 1 Hz to 1 GHz, gain 2 and gain 8, with the SNR of the range's full-scale sine (held_noise, own row) | ≤ 212 uVrms | 67.8, 170.6 uVrms (75.9, 70.4 dB) | 57.3, 144.7 uVrms (77.4, 71.8 dB) | 78.0, 195.6 uVrms (74.7, 69.2 dB) | extracted, .noise estimate |
| noise held at the sampling capacitor at 85 C, gain 2 and gain 8 (held_noise, own row) | ≤ 212 uVrms | 75.1, 189.6 uVrms (75.0, 69.5 dB) | | | extracted, .noise estimate |
| input-referred noise in 10 kHz with the band above fs/2 folded in, gain 2 and gain 8 (held_noise, own row) | ≤ 25 uVrms | 16.5, 11.6 uVrms | 14.1, 10.0 uVrms | 18.8, 13.0 uVrms | extracted, .noise estimate |
| the same folded noise at 85 C, gain 2 and gain 8 (held_noise, own row) | ≤ 25 uVrms | 18.4, 13.0 uVrms | | | extracted, .noise estimate |
| gain from vin to held at 1 kHz in the held-noise runs, gain 2 and gain 8, 27 C and 85 C (held_noise, own row) | ±1 % | -0.02 %, -0.11 % at both | -0.01 %, -0.10 % | -0.02 %, -0.12 % | extracted, ac |
| input offset sigma, 30 samples (offset) | ≤ 2 mV | 0.68 mV | | | extracted, mismatch |
| start-up after 2.7 V, 10 us and 1 ms ramps (startup) | ≤ 20 us | 0 us | 0 us | 0 us | extracted |
| supply current (supply) | ≤ 360 uA | 317 uA | | | extracted |
| SFDR, gain 2, 1.2 Vpp (driver, stretch) | ≥ 76 dB | 89.2 dB | 88.7 dB | 83.9 dB | extracted |
| PSRR at 1 kHz, gain 8 (psrr, stretch) | ≥ 60 dB | 83.3 dB | 82.8 dB | 80.6 dB | extracted |
| droop of a held sample as res falls 1.6 V (hold, own row) | ≤ 2 mV | 0.58 mV | 0.53 mV | 0.64 mV | extracted |
| reference line regulation, -40 C and 85 C (bias, own row) | ≤ 10 %/V | 5.9 %/V | 5.9 %/V | 5.8 %/V | extracted |
| range switch resistance, -40 C and 85 C (switch, own row) | ≤ 2000 ohm | 747 ohm | 1551 ohm | 573 ohm | extracted |
| model against transistor THD, held samples (model) | ≤ 3 dB | 0.33 dB | 0.56 dB | 0.06 dB | model and extracted |
| open-loop gain fitted for the model, with bias_ref (model_fit, own row) | ≥ 80 dB | 112.3 dB | 113.4 dB | 107.0 dB | extracted |
| dc gain error over mismatch, worst of 30 samples, gain 2 and gain 8 (dcgain, own row) | ≤ 0.5 % | 0.071 %, 0.334 % | | | extracted, mismatch |
| dc gain error over mismatch, mean plus 3 sigma of magnitudes, gain 2 and gain 8 (dcgain, own row) | ≤ 0.5 % | 0.073 %, 0.348 % | | | extracted, mismatch |
| signed dc gain error over mismatch, mean ± 3 sigma, gain 8 (dcgain, own row) | ±0.5 % | -0.366 % to +0.140 % | | | extracted, mismatch |
| supply current in power-down (powerdown, own row) | ≤ 1 uA | 1.07 nA | 0.87 nA | 0.97 nA | extracted |
| wake to res within 1.6 mV, gain 8, worst of 0.4 V and 2.0 V, long and 200 ns power-down (wake, own row) | ≤ 10 us | 1.34 us | 1.72 us | 1.11 us | extracted |
| res at the end of the wake run from its target, worst case (wake, own row) | ≤ 10 mV | 1.83 mV | 1.35 mV | 2.28 mV | extracted |
| kicks of the core over a 10 us and a 200 us enable ramp up and down (enable_ramp, own row) | exactly 1 | 1 | 1 | 1 | extracted |
| wake from sleep crossing half the supply on an enable ramp (enable_ramp, own row) | ≤ 10 us | 1.28 us | 1.63 us | 1.05 us | extracted |
| res at the end of the on phase from its target (enable_ramp, own row) | ≤ 10 mV | 1.83 mV | 1.34 mV | 2.28 mV | extracted |
| enable hysteresis, VT+ minus VT-, least of the two ramps (enable_ramp, own row) | ≥ 0.2 V | 0.59 V | 0.55 V | 0.63 V | extracted |
| enable VT+ as a fraction of vdd, highest (enable_ramp, own row) | ≤ 0.7 | 0.61 | 0.64 | 0.61 | extracted |
| enable VT- as a fraction of vdd, lowest (enable_ramp, own row) | ≥ 0.3 | 0.38 | 0.36 | 0.38 | extracted |
| kicks of the core over the 200 us ramps with 0.18 Vpp ripple at 1 MHz and 100 kHz (enable_ramp, own row) | exactly 1 | 1 | 1 | 1 | extracted |
| lowest core current between the trips as a fraction of its on value, every ramp (enable_ramp, own row) | ≥ 0.9 | 0.9997 | 0.9996 | 0.9998 | extracted |
| largest distance of sleep and awake from their rails between the trips, every ramp (enable_ramp, own row) | ≤ 0.3 V | 0.03 mV | 0.02 mV | 0.13 mV | extracted |
| range change to res within 1.6 mV, worse direction (range, own row) | ≤ 2 us | 0.63 us | 0.77 us | 0.51 us | extracted |
| overload recovery to res within 1.6 mV, worse rail (overload, own row) | ≤ 2 us | 1.28 us | 1.34 us | 1.12 us | extracted |
| distance of amp from its rail at the end of the overload (overload, own row) | ≤ 0.3 V | 23 mV | 16 mV | 27 mV | extracted |

Each drawn cell is judged on its own by its configuration in `signoff/`, which runs the kit's KLayout DRC deck, LVS against its schematic, extraction, the kit rules that the project's own script measures (the worst distance from N+ outside a well to a substrate tie, LU.b, at most 20 um, and no wide-line spacing fault on Metal1 to Metal5 and TopMetal2) and one row on the cell alone at every corner. Every configuration gave SIGNOFF PASS with the figures below.

| cell | size | area | wiring | LVS | LU.b | row on the cell alone | limit | tt, slow, fast |
|---|---|---|---|---|---|---|---|---|
| opamp | 75.80 x 308.85 um | 23,411 um² | 707 fF | 38 devices, 10 ports | 13.65 um | open-loop gain at 1 Hz with the driver's load | ≥ 80 dB | 112.3, 113.4, 107.0 dB |
| bias_ref | 57.56 x 91.30 um | 5,255 um² | 353 fF | 51 devices, 8 ports | 14.6 um | line regulation, worst of -40 C and 85 C | ≤ 10 %/V | 5.9, 5.9, 5.8 %/V |
| feedback | 89.46 x 132.88 um | 11,887 um² | 635 fF, 162 resistors | 25 devices, 6 ports | 3.0 um | gain-8 ratio error, extracted with wire resistance | ≤ 0.05 % | 0.00020, 0.00019, 0.00010 % |
| reservoir | 133.98 x 120.66 um | 16,166 um² | 76 fF | 5 devices, 3 ports | no N+ | res within 0.2 mV after a sample kick | ≤ 2.5 us | 0.91, 1.07, 0.76 us |
| sampler | 54.83 x 81.03 um | 4,443 um² | 50 fF | 11 devices, 5 ports | 6.1 um | droop of a held 2.0 V as res falls to 0.4 V | ≤ 2 mV | 0.58, 0.53, 0.64 mV |

The delivered cells (all but the sampler) add up to 56,719 um². The wiring column gives the capacitance, and for feedback the resistor count, that `signoff` reports for the netlist that each configuration extracts, in the same run. Only feedback and the macro are extracted with wire resistance, because their rows are dc ratios that series resistance would move. Every other configuration, and every transient bench, extracts capacitance alone.

The turvel macro joins the four delivered cells into one hard block of 262.08 x 329.28 um (86,298 um²), with its pins at the edge and its LEF abstract. It is judged by `signoff/macro.toml`, whose cells are turvel and the sampler (the gain deck loads res with it), by DRC, LVS of the whole macro against `circuit/turvel.spice` and its children (119 devices, 7 ports), extraction with wire resistance (2,131 fF and 2,322 resistors of wiring), the LEF check, the kit rules and one row on the macro alone. Its `signoff run` gave SIGNOFF PASS with the figures below, from the extracted layout.

| row on the macro | limit | tt | slow | fast |
|---|---|---|---|---|
| dc gain error, gain 2 (dcgain) | ≤ 0.5 % | 0.0053 % | 0.0051 % | 0.0057 % |
| dc gain error, gain 8 (dcgain) | ≤ 0.5 % | 0.110 % | 0.101 % | 0.121 % |
| LU.b, worst distance to a substrate tie (rules) | ≤ 20 um | 14.6 um | | |

Magic's resistance extraction names and splits the nets differently from run to run, so these figures move by up to 0.0002 % between runs. The macro's configuration adds a 1 Tohm shunt at every node, because the extracted substrate paths under the string left the operating point badly conditioned (design notes, section 3.10). The vref route inside the macro is one 6 um Metal2 riser of 11.5 squares with no via, about 1.18 ohm at the kit's highest sheet resistance, which accounts for about -0.013 % of the gain-8 error by calculation.

The model rows come from the model bench, which fits the Verilog-A macromodel `model/opamp.va` to the extracted core with its real bias at each corner and then runs the THD record twice, once with the model in place of the op-amp and once with the transistors. Its main figures are given below, from the model bench in the same `signoff run`.

| figure | tt | slow | fast |
|---|---|---|---|
| open-loop gain (dB) and dominant pole (Hz) | 112.3, 35.2 | 113.4, 26.2 | 107.0, 79.7 |
| gain-bandwidth product at 100 kHz (MHz) | 14.6 | 12.2 | 17.8 |
| slew rate, rising and falling (V/us) | 4.8, 9.7 | 3.1, 6.4 | 7.5, 14.6 |
| input offset, systematic (uV) | 119 | 67 | 163 |
| THD of the held samples, model and transistors (dBc) | -88.8, -89.1 | -86.7, -87.2 | -83.9, -84.0 |
| THD of res at the sampling instants, model and transistors (dBc) | -118.5, -105.5 | -119.9, -106.8 | -116.9, -103.5 |
| largest static transfer departure, 0.4 V to 2.0 V, input-referred (uV) | 0.04 | 0.03 | 0.08 |
| CPU time of the record, model and transistors, with the rest of the run sharing the cores (s) | 97, 241 | 128, 313 | 91, 295 |

The model agrees with the transistors on the held samples, whose distortion the sampler sets. It does not reproduce the distortion of res, which is 12.9 dB to 13.4 dB lower in the model and mostly in quadrature in the transistors, so it comes from memory that the model leaves out (design notes, section 4.5). The model saves less CPU time than its size suggests, because bias_ref, feedback and the sampler stay transistors in both runs.

The held noise is what the ADC's 4 pF capacitor holds of every band, all of which sampling at 100 kS/s folds into the first Nyquist zone. At gain 8 and tt the driver holds 170.6 uVrms, 1.6 times the 106 uVrms quantisation noise of a 12-bit converter over 0.45 V to 1.95 V, so the converter would see a SINAD of 69.0 dB (11.2 bits) at tt and 68.0 dB (11.0 bits) at fast for the 1.6 Vpp sine, distortion included, against 74.0 dB from its quantisation alone (the converter step of `make thd`, run on the gain-8 driver records and held noise of the same run; datasheet, section 4.8). The folded figure is the input-referred noise that falls in a 10 kHz band once the noise above fs/2 is folded in.

The string current through the 10 ohm source of vref accounts for about 0.11 % of the gain-8 error, by calculation. The noise figure is a `.noise` estimate with the sampler held in track, because ngspice has no periodic noise analysis. A start-up time of 0 us means that the core current is within 2 % of its static value by the time the supply passes 2.7 V. The 30 samples of the offset row read 0.68 mV. A run of 300 mismatch samples of the extracted driver gave 0.86 mV on 55e44b2, where the same 30 samples read 0.84 mV (`signoff sim signoff/turvel.toml offset --samples 300`); it was made on the earlier, smaller input pair and has not been run again on the quieter op-amp. The mismatch rows run at tt alone. The nominal dc gain error is 0.016 % at gain 2 and 0.111 % at gain 8 at tt (`signoff sim --samples 0` of the dcgain bench, on fa496e2), and in the CI run the signed error's mean ± three sigma over mismatch spans -0.088 % to +0.063 % at gain 2 and -0.366 % to +0.140 % at gain 8 (datasheet, section 4.7). The enable input's thresholds are read where sleep crosses half the supply, and the hysteresis on the 10 us ramp is larger (0.74 V to 0.83 V) than on the 200 us ramp, because the trigger's own delay adds to it. The power-down, wake, enable, range-change and overload figures are described in the datasheet, section 4.6. `.ci/run` on a clean clone of 54f8503 with an empty HOME took 17 min 10 s of wall time on 8 cores, within the 30-minute aim, with 177 unit tests passed and SIGNOFF PASS from all seven configurations, the macro's among them: `signoff` gave 835 s for the rows of `signoff/turvel.toml` and 98 s for its planted faults. The run of f6848a7, with the thd and sfdr benches and the 200 us warm-up of each sine record, took 31 min 1 s (design notes, section 2.16). `signoff` noted in that run that some operating points were reached only through ngspice's transient fallback: in one run each of the driver, loop and held_noise benches (tt, gain 2), one mismatch sample of dcgain, the op-amp's open-loop gain at slow, the model bench's open-loop decks at slow, and the power-down, wake and enable_ramp benches, whose off core is held by leakage alone (datasheet, section 4.6). The logs say that each such transient operating point finished, and the figures of those runs sit with their neighbours (the held-noise run's own gain check reads -0.016 % at tt, gain 2); whether the earlier CI runs met the same fallback in the driver, loop and held_noise benches was not recorded. The supply, temperature and process crossings that the corners do not reach are recorded in [doc/crossings.rst](doc/crossings.rst) (`make crossings`, outside CI, on bde9c0b), where every working criterion is met.

The CPU time of that CI run is given below for every bench. `signoff` records no times of its own runs, so a script outside the project read the user and system time of every ngspice process and its working folder from /proc every 0.2 s while CI ran; a process's last 0.2 s and the extraction, DRC and LVS tools are not counted. The wall time is that of the longest single run of the bench, with the rest of the run sharing the 8 cores. The ngspice processes took 6,594 s of CPU in all (110 min) over the 1,030 s of the run.

| configuration, bench | runs | CPU (s) | longest run, wall (s) |
|---|---|---|---|
| turvel, driver (two sine records a corner) | 6 | 1,903 | 509 |
| turvel, model (characterisation and two sine records a corner, 33 ngspice runs) | 3 | 1,439 | 374 |
| turvel, enable_ramp | 12 | 711 | 98 |
| turvel, wake | 12 | 430 | 48 |
| turvel, dcgain (30 mismatch samples in each range) | 60 | 363 | 17 |
| turvel, startup | 6 | 302 | 80 |
| turvel, range | 3 | 255 | 119 |
| turvel, offset (30 mismatch samples) | 30 | 182 | 7 |
| turvel, model_fit (9 ngspice runs) | 3 | 166 | 52 |
| turvel, overload | 3 | 159 | 66 |
| turvel, step | 3 | 101 | 39 |
| turvel, held_noise | 8 | 81 | 29 |
| turvel, powerdown | 3 | 44 | 20 |
| turvel, loop | 6 | 32 | 10 |
| turvel, hold | 3 | 28 | 15 |
| turvel, supply | 1 | 21 | 23 |
| turvel, psrr | 3 | 11 | 7 |
| turvel, noise | 2 | 3 | 2 |
| turvel, switch | 12 | 2 | under 1 |
| turvel, bias | 6 | 2 | under 1 |
| turvel, planted faults (powerdown, hold and model_fit on patched copies) | 9 | 215 | 38 |
| macro, dcgain | 6 | 124 | 27 |
| opamp, reservoir, sampler, bias_ref and feedback, one row each and the sampler's fault | 21 | 21 | 7 |

The simulation-time count of the Turvel architecture, section 4.8, with the benches of its sections 12.3 and 12.4 added, comes to about 12,500 s of CPU by this run's costs, against today's 6,600 s. Section 12.3 adds about 2,800 s: the clocked wake at four phases and its always-on runs (15 runs like the wake bench's, about 750 s), duty-cycled conversion (600 us of simulated time at three corners, about 450 s at the driver record's 0.24 s of CPU per simulated us), the step and the gain-8 record on the macro's extraction (about 1,600 s, taking its capacitance as half as large again as the leaves') and the antenna deck. Section 12.4 adds about 3,150 s: a gain-16 and a gain-4 record at each corner (1,900 s), the dc gain bench's mismatch samples at gains 4 and 16 (360 s), range and overload at the new gains (670 s), and the loop, step, held-noise and switch rows in four ranges (220 s). At this run's 6.5 busy cores that is about 32 min of wall time, over the 30-minute aim: the sine records and the model bench carry half of today's CPU, and the model bench's transistor record repeats the driver's gain-8 record at each corner.

The spectrum of the held samples at gain 8 and the loop gain in both ranges are shown below, both from `signoff sim` at tt (`make plots` on the cells and decks of be587af). The datasheet has the step at res and the noise density as well. The drawn core follows, made by `layout/plot.py`: the Miller capacitor at the top, stage 2 below it, then the PMOS mirror and cascodes, the NMOS cascodes and sinks, the common-centroid input pair and its tail at the bottom.

![Spectrum of the held samples at gain 8](doc/thd_spectrum.png)

![Loop gain at gain 2 and gain 8](doc/loop_gain.png)

<img src="doc/opamp_layout.png" alt="Drawn op-amp core" height="600">

The four leaf cells follow at one scale, bias_ref, feedback, the reservoir and the sampler from left to right. bias_ref has its resistor bars at the bottom, then the core NMOS row, the PMOS rows and the enable trigger at the top. The string's 18 bars stand in one row, with the mid links below and Clead and the range switches above. The reservoir is a 2 x 2 MIM array with Riso (4.2 kohm) at its left, and the sampler's switch rows sit below its hold capacitor.

![Drawn leaf cells](doc/leaves_layout.png)

The macro follows, with the reservoir at the top left, bias_ref below it and the feedback string at the bottom left, the core on the right, and the channel of inter-cell wires between the columns. The vss ring runs along the edge and the vdd ring inside it, each on Metal4 and Metal5, with vdd brought to the top and bottom edges on TopMetal1.

<img src="doc/turvel_layout.png" alt="Drawn turvel macro" height="600">

## 3 Use

A user of Turvel gets the views below. The schematic and the model's source are committed, and the rest is built from source by `make layout`, `make model` and `signoff run`.

| view | file |
|---|---|
| SPICE schematic | `circuit/turvel.spice` and the cells that it instantiates |
| drawn layout, the hard macro | `build/gds/turvel.gds` |
| LEF abstract of the macro | `build/lef/turvel.lef` |
| extracted netlist, with wire resistance | `build/signoff/macro/netlists/turvel.spice`, written by `signoff run signoff/macro.toml` |
| Verilog-A model of the op-amp core | `model/opamp.va`, compiled to `build/model/opamp.osdi` |

The macro's pins sit on Metal2 and Metal3 at its edge, on the routing pitch, and its supply pins are the rings (datasheet, section 5.3). `make access` places the macro in an empty die and lets OpenROAD's detailed router reach each signal pin from a die pin, outside CI. Its run on 4f13e19, whose layout scripts are those of 54f8503, found 86 planar access points, an access point on every pin, and routed the five nets with no violation.

The project needs these tools on the machine:
- `signoff`, the sign-off command, which judges the benches against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- OpenVAF, which compiles `model/opamp.va` for ngspice.
- Python 3.11. `make thd` and `make test` install numpy and pytest with pip first (nothing is fetched when they are there). `make plots` needs matplotlib as well.
- KLayout's Python module, for the layout scripts and the kit's PCells. `make layout` runs every script with `$PYTHON_EXE` (by default `/opt/eda/bin/python3`).
- OpenROAD and the ihp-sg13g2 platform of OpenROAD-flow-scripts under `$FLOW_HOME`, for `make access` only.

The main job runs the driver bench at gain 8 and the typical corner and prints THD, SFDR and the SINAD and ENOB of the noiseless transient record, which are distortion alone. It then runs the held_noise bench at the same corner and prints the SINAD and ENOB with the held noise added, and with the quantisation noise of a 12-bit converter over 1.5 V added as well, which is what the converter would see:

    make thd

The test command runs the unit tests with pytest, draws every cell and then the macro into `build/gds/` (with the macro's LEF in `build/lef/`) and then runs `signoff run` on every configuration in `signoff/`:

    make test

`make model` compiles the op-amp's Verilog-A model with OpenVAF into `build/model/opamp.osdi`, and `make test` and `.ci/run` do so first. `make long` runs the long records (J = 127, M = 4096) on the model fitted at each corner, and `make histogram` runs the sine-wave histogram test of a 12-bit SAR behind the driver. Both run outside CI and their results are kept in [doc/long_records.rst](doc/long_records.rst).

A single bench runs at one corner with `make sim BENCH=step CORNER=slow`. The plain ngspice block benches run with `make blocks` on the cells' schematics, which carry no wire loads now that every cell is drawn, so they serve as a quick check only. The crossings run the same decks on the extracted cells with `make crossings`, and the device-group shares of noise and offset run with `make shares`. `make held_shares CORNER=fast` prints each device group's share of the noise held at the sampling capacitor, over the whole band and above fs/2.

## 4 Files

The repository is laid out as follows.

| path | contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a cell: bias_ref, stage1, stage2, opamp, feedback, reservoir, sampler, turvel |
| `layout/` | one klayout.db script a drawn cell (`opamp.py`, `bias_ref.py`, `feedback.py`, `reservoir.py`, `sampler.py`), which places the kit's PCells and draws the wires, `turvel.py`, which places the delivered cells, wires them and writes the macro's GDS and LEF, `access.tcl`, which routes a die's nets to the macro's pins in OpenROAD, `canvas.py` with the layer table and drawing primitives that they share, `plot.py` for the pictures, and `rules.py`, which measures LU.b and the wide-line spacing on the GDS |
| `model/` | `opamp.va`, the Verilog-A macromodel of the op-amp core |
| `bench/` | the ngspice decks of the sign-off rows, with the shared pins and sources, the sine record, and `shares.py` |
| `bench/model/` | the model bench (`model.py` and its decks), which fits the model and compares it with the transistors, and the long-record runner |
| `bench/block/` | block benches of bias_ref, the op-amp, feedback with reservoir, and the sampler |
| `bench/crossings/` | the crossings configuration for `signoff run`, with each bench's working criteria as rows, and `table.py`, which writes doc/crossings.rst from the run |
| `turvel/` | the measurement code: three- and four-parameter sine fits, SINAD, THD, SFDR, ENOB, the SINAD and ENOB with the held noise added, start-up time, the model's parameter fits, the behavioural SAR and the sine-wave histogram test |
| `tests/` | pytest tests, with the inputs that the project writes in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | `turvel.toml` (the driver, every bench on the extracted cells), one configuration a drawn cell (`opamp.toml`, `bias_ref.toml`, `feedback.toml`, `reservoir.toml`, `sampler.toml`: DRC, LVS, kit rules and one row on the cell alone), `macro.toml` (the macro: DRC, LVS, LEF, kit rules and its dc gain), the copy of the locked limits and the pending list |
| `doc/` | the datasheet, design review, design notes, crossings, long records, and the plots with the script that makes them |

## 5 Status

Every part of the specification is built. Every cell is drawn, every bench simulates the extracted cells, and each cell is judged alone by its own configuration. The Verilog-A model is fitted and compared at every corner. Beyond the specification the driver has a power-down mode with its wake-up, an enable input with one threshold and hysteresis that trips once on a rippled edge, range change while running and overload recovery, each held by a project row at every corner, and its gain error is held over the string's mismatch. The noise that the converter's capacitor holds, and the noise that sampling folds into a 10 kHz band, are held by project rows in both ranges. The delivered cells are joined into the turvel macro, with its pins at the edge and its LEF abstract, and the macro is judged by its own configuration. The datasheet is [doc/datasheet.rst](doc/datasheet.rst). Anything that is not met is listed in `signoff/pending`, which CI prints. It holds two 'tool:' rows, because the kit's DRC deck that `signoff` runs checks LU.b and the spacing beside wide lines more loosely than their rules, and `layout/rules.py` stands in for both in every drawn cell's configuration. The sampler block bench's tracking time, a working criterion of the crossings that the slower reservoir of earlier revisions missed (design notes, section 1.13), is met at every crossing since the quieter op-amp let Riso come down to 4.2 kohm (section 1.14).
