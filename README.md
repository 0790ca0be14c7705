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
                   │  folded  ├──►│ CS, Cc,  │   │    │ 2 k, 20 p │       │ TG, 4 pF │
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
| enable | digital input | high (vdd) for on, low for power-down |
| res | analog output | 0.4 V to 2.0 V, to the ADC's sampling switch |

With enable low, bias_ref pulls every bias line to the rail that turns its devices off and cuts its start-up leg, and stage 2 holds the op-amp's inner node at vss. The driver then draws about 1 nA, its output is high-impedance, and res rests at vref through the string. Enable drives only a Schmitt trigger, whose output is sleep, so every pull switch changes state at one threshold and a slow enable edge starts the core exactly once. The range pin must swing to the driver's own vdd, because its buffer is a plain inverter. The range may change while the driver runs, on a rising edge of sample.

## 2 Results

The table gives each row's figure at each corner from `signoff sim` runs of every bench of `signoff/turvel.toml` on this revision, and the last `signoff run` of CI gave the same figures. Every bench simulates the drawn op-amp core, extracted with its wiring capacitance by `signoff`, together with the schematics of bias_ref, feedback, reservoir and sampler, which carry estimated junction areas and wire loads. The corners are tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C, wcs passives) and fast (ff, 3.6 V, 85 C, bcs passives).

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| gain error, gain 2 (driver) | ≤ 0.5 % | 0.025 % | 0.011 % | 0.043 % | extracted core |
| gain error, gain 8 (driver) | ≤ 0.5 % | 0.117 % | 0.101 % | 0.145 % | extracted core |
| phase margin, gain 2 (loop) | ≥ 55 deg | 75.4 deg | 77.6 deg | 71.9 deg | extracted core |
| phase margin, gain 8 (loop) | ≥ 55 deg | 80.2 deg | 80.7 deg | 79.0 deg | extracted core |
| settling of a 1.6 V step to 0.1 % (step) | ≤ 2 us | 0.79 us | 1.08 us | 0.62 us | extracted core |
| THD, gain 8, 1.6 Vpp (thd) | ≤ -66 dBc | -87.2 dBc | -86.5 dBc | -83.2 dBc | extracted core |
| input noise, 1 Hz to 10 kHz (noise) | ≤ 25 uVrms | 9.4 uVrms at 27 C, 10.7 uVrms at 85 C | | | extracted core, .noise estimate |
| input offset sigma, 30 samples (offset) | ≤ 2 mV | 0.81 mV | | | extracted core, mismatch |
| start-up after 2.7 V, 10 us and 1 ms ramps (startup) | ≤ 20 us | 0 us | 0 us | 0 us | extracted core |
| supply current (supply) | ≤ 360 uA | 287 uA | | | extracted core |
| SFDR, gain 2, 1.2 Vpp (sfdr, stretch) | ≥ 76 dB | 87.2 dB | 89.0 dB | 82.9 dB | extracted core |
| PSRR at 1 kHz, gain 8 (psrr, stretch) | ≥ 60 dB | 83.4 dB | 82.7 dB | 80.3 dB | extracted core |
| droop of a held sample as res falls 1.6 V (hold, own row) | ≤ 2 mV | 0 mV | 0 mV | 0.007 mV | schematic (sampler) |
| reference line regulation, -40 C and 85 C (bias, own row) | ≤ 10 %/V | 5.9 %/V | 6.0 %/V | 5.8 %/V | schematic (bias_ref) |
| range switch resistance, -40 C and 85 C (switch, own row) | ≤ 2000 ohm | 747 ohm | 1610 ohm | 565 ohm | schematic (feedback) |
| model against transistor THD, held samples (model) | ≤ 3 dB | 0.20 dB | 0.54 dB | 0.04 dB | model and extracted core |
| open-loop gain fitted for the model, with bias_ref (model, own row) | ≥ 80 dB | 111.7 dB | 112.5 dB | 106.4 dB | extracted core |
| dc gain error over mismatch, worst of 30 samples, gain 2 and gain 8 (dcgain, own row) | ≤ 0.5 % | 0.053 %, 0.262 % | | | extracted core, mismatch |
| dc gain error over mismatch, mean plus 3 sigma of magnitudes, gain 2 and gain 8 (dcgain, own row) | ≤ 0.5 % | 0.069 %, 0.329 % | | | extracted core, mismatch |
| signed dc gain error over mismatch, mean ± 3 sigma, gain 8 (dcgain, own row) | ±0.5 % | -0.333 % to +0.093 % | | | extracted core, mismatch |
| supply current in power-down (powerdown, own row) | ≤ 1 uA | 0.70 nA | 0.57 nA | 1.00 nA | extracted core |
| wake to res within 1.6 mV, gain 8, worst of 0.4 V and 2.0 V, long and 200 ns power-down (wake, own row) | ≤ 10 us | 1.09 us | 1.43 us | 0.89 us | extracted core |
| range change to res within 1.6 mV, worse direction (range, own row) | ≤ 2 us | 0.64 us | 0.78 us | 0.52 us | extracted core |
| overload recovery to res within 1.6 mV, worse rail (overload, own row) | ≤ 2 us | 1.12 us | 1.12 us | 1.01 us | extracted core |
| distance of amp from its rail at the end of the overload (overload, own row) | ≤ 0.3 V | 23 mV | 16 mV | 27 mV | extracted core |

The drawn core is judged on its own by `signoff run signoff/opamp.toml`, which gives the figures below.

| figure | limit | value |
|---|---|---|
| DRC, the kit's KLayout deck | no error | no error |
| LVS against stage1, stage2 and their dummies | match | 34 devices and 10 ports match |
| open-loop gain at 1 Hz with the driver's load (opamp_gain) | ≥ 80 dB | 111.7 dB tt, 112.5 dB slow, 106.4 dB fast |
| worst distance from N+ outside a well to a substrate tie (LU.b, own script) | ≤ 20 um | 16.7 um |
| wide-line spacing faults on Metal1 to Metal5 and TopMetal2 (own script) | 0 | 0 on every layer |
| area | reported | 20,647 um² (65.4 x 315.7 um) |
| wiring capacitance | reported | 569 fF |

The model rows come from the model bench, which fits the Verilog-A macromodel `model/opamp.va` to the extracted core with its real bias at each corner and then runs the THD record twice, once with the model in place of the op-amp and once with the transistors. Its main figures are given below, from the model bench in the last `signoff run` of CI.

| figure | tt | slow | fast |
|---|---|---|---|
| open-loop gain (dB) and dominant pole (Hz) | 111.7, 36.2 | 112.5, 27.6 | 106.4, 80.9 |
| gain-bandwidth product at 100 kHz (MHz) | 13.9 | 11.7 | 16.9 |
| slew rate, rising and falling (V/us) | 5.3, 11.9 | 3.4, 7.7 | 7.8, 18.0 |
| input offset, systematic (uV) | 125 | 72 | 170 |
| THD of the held samples, model and transistors (dBc) | -87.0, -87.2 | -86.0, -86.5 | -83.2, -83.2 |
| THD of res at the sampling instants, model and transistors (dBc) | -118.9, -104.1 | -118.6, -105.3 | -117.0, -102.1 |
| largest static transfer departure, 0.4 V to 2.0 V, input-referred (uV) | 0.04 | 0.03 | 0.09 |
| CPU time of the record, model and transistors, with the rest of the run sharing the cores (s) | 65, 155 | 66, 167 | 69, 168 |

The model agrees with the transistors on the held samples, whose distortion the sampler sets. It does not reproduce the distortion of res, which is 13.3 dB to 14.9 dB lower in the model and mostly in quadrature in the transistors, so it comes from memory that the model leaves out (design notes, section 4.5). The model saves less CPU time than its size suggests, because bias_ref, feedback and the sampler stay transistors in both runs.

The string current through the 10 ohm source of vref accounts for about 0.11 % of the gain-8 error, by calculation. The noise figure is a `.noise` estimate with the sampler held in track, because ngspice has no periodic noise analysis. A start-up time of 0 us means that the core current is within 2 % of its static value by the time the supply passes 2.7 V. The offset sigma of 300 mismatch samples of the extracted core was 0.93 mV before the power-down devices were added, and the 30 samples read 0.81 mV now (1.04 mV before, with other draws). The mismatch rows run at tt alone. The nominal dc gain error is 0.016 % at gain 2 and 0.111 % at gain 8 at tt, and the mean plus three sigma of the signed error over the string's mismatch is 0.085 % and 0.333 % (datasheet, section 4.7). The power-down, wake, range-change and overload figures are described in the datasheet, section 4.6. One THD run at tt takes 132 s on one core. `.ci/run` on a clean clone with an empty HOME takes about 16 minutes of wall time on 8 cores (15 min 53 s, 15 min 46 s and 13 min 36 s in three runs, 78 to 89 CPU minutes), within the 30-minute aim, with 142 unit tests passed and SIGNOFF PASS from both configurations. The supply, temperature and process crossings that the corners do not reach are recorded in [doc/crossings.rst](doc/crossings.rst) (`make crossings`, outside CI).

The spectrum of the held samples at gain 8 and the loop gain in both ranges are shown below, both from `signoff sim` at tt (`make plots`). The datasheet has the step at res and the noise density as well. The drawn core follows, made by `layout/plot.py`: the Miller capacitor at the top, stage 2 below it, then the PMOS mirror and cascodes, the NMOS cascodes and sinks, the common-centroid input pair and its tail at the bottom.

![Spectrum of the held samples at gain 8](doc/thd_spectrum.png)

![Loop gain at gain 2 and gain 8](doc/loop_gain.png)

<img src="doc/opamp_layout.png" alt="Drawn op-amp core" height="600">

## 3 Use

The project needs these tools on the machine:
- `signoff`, the sign-off command, which judges the benches against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- OpenVAF, which compiles `model/opamp.va` for ngspice.
- Python 3.11. `make thd` and `make test` install numpy and pytest with pip first (nothing is fetched when they are there). `make plots` needs matplotlib as well.
- KLayout's Python module, for the layout script and the kit's PCells. `make layout` runs it with `$PYTHON_EXE` (by default `/opt/eda/bin/python3`).

The main job runs the THD bench at the typical corner and prints THD, SINAD, SFDR and ENOB:

    make thd

The test command runs the unit tests with pytest, draws the op-amp core into `build/gds/opamp.gds` and then runs `signoff run` on every configuration in `signoff/`:

    make test

`make model` compiles the op-amp's Verilog-A model with OpenVAF into `build/model/opamp.osdi`, and `make test` and `.ci/run` do so first. `make long` runs the long records (J = 127, M = 4096) on the model fitted at each corner, and `make histogram` runs the sine-wave histogram test of a 12-bit SAR behind the driver. Both run outside CI and their results are kept in [doc/long_records.rst](doc/long_records.rst).

A single bench runs at one corner with `make sim BENCH=step CORNER=slow`. The plain ngspice block benches run with `make blocks`, the crossings with `make crossings`, and the device-group shares of noise and offset with `make shares`.

## 4 Files

The repository is laid out as follows.

| path | contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a cell: bias_ref, stage1, stage2, opamp, feedback, reservoir, sampler, turvel |
| `layout/` | one klayout.db script a drawn cell (`opamp.py`, `bias_ref.py`, `feedback.py`, `reservoir.py`, `sampler.py`), which places the kit's PCells and draws the wires, `canvas.py` with the layer table and drawing primitives that they share, `plot.py` for the pictures, and `rules.py`, which measures LU.b and the wide-line spacing on the GDS |
| `model/` | `opamp.va`, the Verilog-A macromodel of the op-amp core |
| `bench/` | the ngspice decks of the sign-off rows, with the shared pins and sources, the sine record, and `shares.py` |
| `bench/model/` | the model bench (`model.py` and its decks), which fits the model and compares it with the transistors, and the long-record runner |
| `bench/block/` | block benches of bias_ref, the op-amp, feedback with reservoir, and the sampler |
| `bench/crossings/` | the crossings configuration for `signoff run`, with each bench's working criteria as rows, and `table.py`, which writes doc/crossings.rst from the run |
| `turvel/` | the measurement code: three- and four-parameter sine fits, SINAD, THD, SFDR, ENOB, start-up time, the model's parameter fits, the behavioural SAR and the sine-wave histogram test |
| `tests/` | pytest tests, with the inputs that the project writes in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | `turvel.toml` (the driver, every bench on the extracted cells), one configuration a drawn cell (`opamp.toml`, `bias_ref.toml`, `feedback.toml`, `reservoir.toml`, `sampler.toml`: DRC, LVS, kit rules and one row on the cell alone), the copy of the locked limits and the pending list |
| `doc/` | the datasheet, design review, design notes, crossings, long records, and the plots with the script that makes them |

## 5 Status

Every part of the specification is built. The op-amp core is drawn, every bench simulates its extracted netlist, and the Verilog-A model is fitted and compared at every corner. Beyond the specification the driver has a power-down mode with its wake-up, range change while running and overload recovery, each held by a project row at every corner, and its gain error is held over the string's mismatch. bias_ref, feedback, the reservoir and the sampler are not drawn yet. The datasheet is [doc/datasheet.rst](doc/datasheet.rst). Anything that is not met is listed in `signoff/pending`, which CI prints.
