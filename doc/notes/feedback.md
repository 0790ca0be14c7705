# Feedback String and Output Reservoir

## 1. Design

The feedback cell sets the closed-loop gain of the Turvel driver. Eight equal rppd units run from `amp` to `vref`, and one of two taps is switched to the op-amp inverting input `inn`. The midpoint (four units above `vref`) gives gain 2 and the first tap (one unit above `vref`) gives gain 8. Because `inn` drives only a MOS gate, the selected transmission gate carries no DC current, so its on-resistance adds no gain error or distortion. The gain is set by the unit ratio alone.

The lead capacitor Clead is placed across the top four units, from `amp` to the midpoint. It cancels the pole that the capacitance at `inn` forms with the resistance behind the gain-2 tap. The range pin is buffered by two sg13_hv inverters inside the cell. The pin and its complement drive the two transmission gates, so that one gate is on in each range.

The reservoir cell isolates the op-amp from the sampler. Riso runs from `amp` to `res` and Cres holds `res` against the 4 pF sampling capacitor. With Riso at 2 kohm and 24 pF at `res`, the time constant is about 48 ns.

## 2. Ports

The feedback cell has the following ports, in netlist order.

| port  | direction | function                                         |
|-------|-----------|--------------------------------------------------|
| vdd   | supply    | range buffer and switch n-well supply            |
| vss   | supply    | ground, rppd bulk and switch p-substrate         |
| amp   | input     | op-amp output, top of the string                 |
| vref  | input     | 1.2 V reference, bottom of the string            |
| inn   | output    | selected tap to the op-amp inverting input       |
| range | input     | low for gain 2, high for gain 8                  |

The reservoir cell has the following ports, in netlist order.

| port | direction | function                          |
|------|-----------|-----------------------------------|
| amp  | input     | op-amp output                     |
| res  | output    | reservoir node to the sampler     |
| vss  | supply    | ground, Cres bottom plate         |

## 3. Device Sizes

The devices of both cells are listed below. Resistances are at res_typ and 27 C.

| device               | type         | size                   | value       | reason                                          |
|----------------------|--------------|------------------------|-------------|-------------------------------------------------|
| xunit1 to xunit8     | rppd         | w = 2 um, l = 61.64 um | 8.00 kohm   | equal units, 2 um wide for ratio matching       |
| xlead                | cap_cmim     | 18.2 um x 18.2 um      | 0.50 pF     | matches the total capacitance at `inn`          |
| xgain2n, xgain8n     | sg13_hv_nmos | w = 4 um, l = 0.45 um  |             | switch on-resistance at ss, 2.7 V, 85 C         |
| xgain2p, xgain8p     | sg13_hv_pmos | w = 9 um, l = 0.4 um   |             | switch on-resistance at ss, 2.7 V, 85 C         |
| xbuffer1n, xbuffer2n | sg13_hv_nmos | w = 1 um, l = 0.45 um  |             | static select, light load on `range`            |
| xbuffer1p, xbuffer2p | sg13_hv_pmos | w = 2 um, l = 0.4 um   |             | static select, light load on `range`            |
| xriso                | rppd         | w = 4 um, l = 30.7 um  | 2.00 kohm   | 0.2 mA per um at the 0.8 mA peak of a full step |
| xcres1 to xcres4     | cap_cmim     | 57.7 um x 57.7 um      | 5.0 pF each | 20 pF in total                                  |

Each rppd bulk pin is tied to `vss`. Cres is split into four devices because the kit allows at most 8 pF (5625 um²) per MIM device. Every MOS carries junction areas from W x 0.4 um, and every internal net and port carries a wire estimate of 1 fF to 10 fF.

Clead has its bottom plate on `amp`, which the op-amp output drives at low impedance. On the midpoint the same parasitic would add to the load at the gain-2 tap. Its bottom-plate estimate is 2 fF (0.4 % of 0.5 pF) from `amp` to `vss`. The Cres bottom plates sit on `vss`, so their substrate parasitic is shorted and needs no element.

The switch width was set with a sizing sweep at mos_ss, 2.7 V and -40 C over tap voltages from 0.9 V to 1.5 V. With a 3 um n-channel device, a 4 um p-channel device gave 1.85 kohm at worst and a 6 um device gave 1.62 kohm. The 6 um device was kept for margin. Up to about 1.2 V the p-channel device is nearly off at this corner and the n-channel device carries the tap alone. The crossings later showed that ss, 2.7 V and 85 C is worse (2.2 kohm), because mobility falls faster than the threshold, so both devices were widened by half, to 4 um and 9 um. The two gates add about 15 fF to 22 fF at `inn`.

## 4. Results

The figures below were printed by `bench/block/feedback.sp`, run with ngspice-45 in a scratch folder with the kit's `.spiceinit` copied there and `ROOT` set to the project (`make blocks` does the same at tt). The typical run uses the deck as it stands (mos_tt, res_typ, cap_typ, 3.3 V, 27 C). The slow run uses a copy of the deck in the same folder with its five corner lines set to mos_ss, res_wcs, cap_wcs, 2.7 V and -40 C. The bench drives `amp` and `vref` through 10 ohm and `range` through 1 kohm with 5 ns edges, loads `inn` with 0.4 pF and `res` with a 4 pF cap_cmim.

| figure                       | unit | typical  | slow     | limit          |
|------------------------------|------|----------|----------|----------------|
| ratio_gain2                  |      | 0.5      | 0.5      | 0.5            |
| ratio_gain2_error_pct        | %    | 0.00005  | 0.00005  | 0.1 max        |
| ratio_gain8                  |      | 0.125    | 0.124999 | 0.125          |
| ratio_gain8_error_pct        | %    | 0.00011  | 0.00085  | 0.1 max        |
| string_current_ua            | uA   | 12.50    | 11.47    |                |
| ron_gain2_max_ohm            | ohm  | 619      | 1325     | 2000 max, slow |
| ron_gain2_worst_tap_v        | V    | 1.5      | 1.5      |                |
| ron_gain8_max_ohm            | ohm  | 593      | 993      | 2000 max, slow |
| ron_gain8_worst_tap_v        | V    | 1.3      | 1.3      |                |
| gain2_pole_without_lead_mhz  | MHz  | 20.1     | 18.1     |                |
| gain2_flat_0db1_mhz          | MHz  | 121      | 6.1      | 20 min, typical |
| gain2_f3db_mhz               | MHz  | 1248     | 848      |                |
| gain2_deviation_20mhz_db     | dB   | -0.05    | +0.25    |                |
| gain2_phase_20mhz_deg        | deg  | -1.1     | -0.7     |                |
| gain8_deviation_20mhz_db     | dB   | +2.54    | +2.80    |                |
| reservoir_tau_ns             | ns   | 48.5     | 58.0     |                |
| reservoir_settle_0p1_ns      | ns   | 335      | 401      |                |

The tap ratio is the worst of the two ends of each range's swing at `amp` (0.6 V to 1.8 V for gain 2, 0.4 V to 2.0 V for gain 8). The string current is taken at `amp` = 2.0 V. The on-resistance is the largest over that swing, read from an AC unit current into `inn`. The gain-2 response is taken at `amp` = 1.2 V, and the pole without Clead comes from a second AC run with the Clead series resistor opened. The reservoir step runs from 0.4 V to 2.0 V at `amp` in gain 8, and its times are taken from the middle of the 5 ns edge.

## 5. Design Failure

The first cut used Clead = 0.40 pF (16.3 um x 16.3 um). At typical the gain-2 response then drooped by 0.77 dB at 20 MHz, stayed within 0.1 dB only up to 3.9 MHz and showed -4.1 deg of phase at 20 MHz. The cause was the capacitance at `inn` beyond the 0.4 pF gate load. The two transmission gates, the wires and the distributed capacitance of the 2 um wide string together act as about 0.1 pF more. Clead was raised to 0.50 pF (18.2 um x 18.2 um), which holds the response within 0.1 dB to 143 MHz at typical.

## 6. Caveats

The gate load at `inn` does not follow the MIM corners, while Clead does. At cap_wcs Clead is 10 % high, so the gain-2 response rises by 0.25 dB at 20 MHz at the slow corner. A run of the same bench at the fast corner (mos_ff, res_bcs, cap_bcs, 3.6 V, 85 C) with the first-cut switches gave a droop of 0.38 dB at 20 MHz.

In gain 8 Clead still bypasses the top four units, so the feedback factor rises above about 10 MHz (+2.6 dB at 20 MHz at typical). The loop phase margin at gain 8 must be checked with this feedback network in place.
