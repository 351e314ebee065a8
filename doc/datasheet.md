# wrapsafe biquad datasheet

<!-- doc/datasheet.md is generated from this template by scripts/datasheet.py; edit the template. -->

The wrapsafe biquad is a self-tuning Tow-Thomas active-RC band-pass filter for the telemetry path of a power-management chip on IHP SG13G2. It centres at 10 kHz with a Q of 5 and unity gain at f0, runs from one supply of 1.08 V to 1.32 V, and draws about 9 uA once calibrated. At power-up its logic runs the loop undamped against a 1 MHz clock and trims a 6-bit capacitor code common to both integrators until the oscillation sits at 10 kHz. A MOS clamp across each integrator capacitor keeps the amplifiers out of saturation and slew, in that trial and after any disturbance. The code is found at each rise of rst_n and then held. f0 then follows the temperature coefficient of rhigh (TC1 of −2300 ppm/K in the kit's model), so it stays within 3 % of 10 kHz only near the die temperature at which the calibration ran. A new rise of rst_n calibrates again, and vout does not carry the signal until cal_done rises.

## Block diagram

```
            S_in   R_in 5M                         R12 1M
 vin ──────/ ───/\/\/──┐                  ┌──────/\/\/───┐
                       │    ┌─C1(code)─┐  │              │    ┌─C2(code)─┐
            R31 1M     ├────┤ clamp1   ├──┤              ├────┤ clamp2   ├──┐
 v3 ──┬────/\/\/───────┤    └─RQ 5M─S_Q┘  │              │    └──────────┘  │
      └──C_lead────────┤                  │              │                  │
                       n1 ──[OTA1 −]──────┴── v1 = vout   n2 ──[OTA2 −]─────┴── v2
                    vcm ──[OTA1 +]                     vcm ──[OTA2 +]
   v3 ──R_neg 10M──S_neg── n2        kick ──C_k 0.5p── n2        v2 ──[comparator]── logic

                 R23 1M
 v2 ──────────/\/\/──┬── n3 ──[OTA3 −]──┬── v3 = −v2
                     └───── R33 1M ─────┘
```

The three amplifiers are two-stage Miller OTAs biased from a constant-gm cell on rhigh, so their bandwidth follows 1/RC and the phase lead across R31 cancels their excess phase at every corner. Each trim array is 9.9 pF of fixed MIM plus six binary bits of 0.28 pF. The calibration logic (rtl/biquad_cal.sv) drives the switches through kit standard cells.

## Electrical characteristics

Each cell gives the least, the typical (tt) and the greatest value over the sign-off corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). Rows with samples or extra conditions take every sample and condition into the least and greatest value, and the mean of the tt values as typical. f0 after calibration is taken at the corner where the calibration ran, with exactly 1 MHz on clk. The calibration time counts from the start of the supply ramp (20 us long on transistors, a step on the model) with rst_n rising 50 us after that start, and a later rise of rst_n adds its delay to it. "not run" means that the source has no figure for the row; the model covers only the rows that its long records measure.

The sources are:

- model: make hazard of 2026-12-24 on commits 6e3ce1f and 1e73c32 (whole calibrations on the model with the logic, parameters fitted at each corner on the extracted core)
- schematic: signoff sim --schematic of 2026-12-24 on commit ef2abe4, whose cells and benches the later commits leave as they are, and whose logic differs only after a missed crossing: ac, recovery, noise, stability, startup at the three corners and calibration at tt; calibration at slow_cold on a copy of the deck with gear integration and at fast_hot on a copy with trapezoidal integration and rshunt=1e12 without KLU, because the deck's own settings stopped on the schematic there
- extracted: the clean-clone CI run of 2026-12-24 (.ci/run on commit c1c58b2): signoff run of the filter and of the core, with the amplifiers, clamps and bias extracted from their layout (capacitance only) and the trim arrays, comparator and kit cells from their schematics

| row | limit | model | schematic | extracted |
|---|---|---|---|---|
| f0 after calibration | 9.7 to 10.3 kHz | 9.966 / 10.12 / 10.42 | 9.996 / 9.996 / 10.07 | 9.995 / 9.995 / 10.07 |
| q | 4.5 to 5.5 | 5.231 / 5.276 / 5.652 | 4.987 / 5.022 / 5.224 | 4.994 / 5.033 / 5.272 |
| q mismatch | 4.5 to 5.5 | not run | 4.902 / - / 5.127 | 4.964 / 5.038 / 5.102 |
| function typical | -0.5 to 0.5 dB | not run | 0.002 / 0.002 / 0.002 | 0.023 / 0.023 / 0.023 |
| function | -1 to 1 dB | not run | -0.138 / 0.002 / 0.303 | -0.127 / 0.023 / 0.387 |
| recovery | at most 2 ms | not run | 0.3793 / 0.4875 / 0.4934 | 0.3232 / 0.4859 / 0.4926 |
| calibration time | at most 4 ms | 2.95 / 2.95 / 3.096 | 3.002 / 3.007 / 3.15 | 3.003 / 3.01 / 3.15 |
| model agreement | -3 to 3 % | not run | n/a | 0.2913 / 0.539 / 0.8541 |
| supply current | at most 18 uA | not run | 8.993 / 8.993 / 8.993 | 8.988 / 8.988 / 8.988 |
| supply current stretch (stretch) | at most 9 uA | not run | 8.993 / 8.993 / 8.993 | 8.988 / 8.988 / 8.988 |
| output noise | at most 200 uVrms | not run | 131.2 / 133.8 / 136.4 | 131.6 / 134.2 / 136.7 |
| stability | at least 55 deg | not run | 67.99 / - / 100.7 | 65.22 / 80.92 / 97.9 |
| bias startup | at most 50 us | not run | 0 / 6.432 / 13.35 | 0 / 13.49 / 26.99 |
| logic bench | at most 0 | not run | n/a | 0 / 0 / 0 |
| logic reset | at most 0 | not run | n/a | 0 / 0 / 0 |
| flow routing | at most 0 | not run | n/a | 0 / 0 / 0 |
| flow setup slack | at least 0 ns | not run | n/a | 4.625 / 4.625 / 4.625 |
| flow hold slack | at least 0 ns | not run | n/a | 0.1147 / 0.1147 / 0.1147 |

The logic and flow rows are figures of the logic bench around the model and of the OpenROAD flow, which no netlist of the filter bears on, so they appear under extracted only because that run made them.

Drawn core, extracted (same run as the filter):

| row | limit | model | schematic | extracted |
|---|---|---|---|---|
| amplifier stability | at least 55 deg | not run | not run | 65.88 / 76.45 / 85.03 |
| bias startup | at most 50 us | not run | not run | 0 / 13.49 / 26.99 |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V, one supply |
| vin | analog in | signal at a DC level of vcm, at most 100 mV peak, source impedance up to 10 kΩ |
| vout | analog out | band-pass output at a DC level of vcm, load up to 2 pF |
| vcm | analog out | vdd/2 reference for the signal source, which must carry no current, so a source referred to it buffers it |
| clk | digital in | 1 MHz calibration clock, which must run from the rise of rst_n until cal_done. f0 after calibration is proportional to its frequency, so a clock error adds to f0's error one for one |
| rst_n | digital in | asynchronous, low forces the safe state without a clock, and its rise starts a calibration. The calibration time holds for a rise 50 us after the start of a 20 us supply ramp, and a later rise adds its delay |
| cal_done | digital out | high once the code is final and damping is restored |
| cal_err | digital out | high when a trial saw no oscillation twice |
| trim[5:0] | digital out | the code in use |

## Curves

The curves are PNG files written by scripts/plots.py from the runs named above.

AC response at the code that the calibration found, at each corner (extracted run):

![AC response](images/ac_response.png)

Calibration from power-up at tt, with the clamps and with a copy of the core without them (extracted and make hazard runs):

![Calibration](images/calibration.png)

Recovery at tt from integrator capacitors preloaded to opposite rails, with and without the clamps (make hazard run):

![Recovery](images/recovery.png)

Map of the oscillatory mode on the transistors and on the model, from the runs that the hazard record (Oscillatory mode and the clamps, section Where the mode lives) names and explains:

![Map of the mode](images/hazard_map.png)

The drawn core, made by `make picture` from the GDS of scripts/layout.py:

![Drawn core](images/core_layout.png)
