# wrapsafe biquad

The wrapsafe biquad is a self-tuning Tow-Thomas active-RC band-pass filter for the telemetry path of a power-management chip on IHP SG13G2. It centres at 10 kHz with a Q of 5 and unity gain at f0, runs from one supply of 1.08 V to 1.32 V, and trims its own f0 at power-up. The logic finds the capacitor code at each rise of rst_n and then holds it. f0 then follows the temperature coefficient of rhigh (TC1 of −2300 ppm/K in the kit's model), so it stays within 3 % of 10 kHz only near the die temperature at which the calibration ran. A new rise of rst_n calibrates again, and vout does not carry the signal until cal_done rises.

Two-integrator loops have a stationary nonlinear oscillation, held up by amplifier saturation and slew, that neither an AC analysis nor a transient from the operating point shows. We keep the amplifiers out of that region with a MOS clamp across each integrator capacitor. Power-up calibration runs the loop undamped on purpose and binary-searches a 6-bit capacitor code against a 1 MHz clock, so the clamps are exercised at every power-up.

At its own bias the filter returns to rest after an opposite-rail preload and after a 0.5 V burst, with or without the clamps. The hazard record (Oscillatory mode and the clamps) maps where the mode lives on transistors: with the whole bias divided, the filter locks at an eighth of it at tt and a quarter at slow_cold, and not down to a twelfth at fast_hot, the same with and without the clamps, because an amplifier's class-A sink runs short before the clamps reach their knee. A class-AB output stage, which lets the clamps set that border, is the next change of the design.

On a fresh machine with the EDA image (see Build and test), the first command runs the calibrated filter at tt from power-up with its logic on the drawn core and prints its figures, and the second runs the project's tests and the sign-off:

```
make sim
make test
```

Each command sets the machine up first (scripts/setup.sh, once a build folder), then builds the logic and draws the core. On a fresh clone of commit 4f3d762 with an empty HOME, `make sim` alone took 16 minutes on one ngspice thread and printed the calibration's figures at tt, with the amplifiers, clamps and bias extracted from their drawn layout and the trim arrays and comparator from their schematics: code 21, cal_done at 2.02 ms, settled within 10 mV of rest at 2.53 ms, f0 9.995 kHz, gain at 10 kHz +0.023 dB, supply current 9.088 uA and cal_err 0. Only the supply current stretch row (9 uA) was missed, as in the Results below. signoff prints nothing while the transient runs, so `make sim` says so before it starts.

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

## Results

Every figure below comes from the clean-clone CI run of 2026-12-25 on commit de3d78b (`.ci/run`, 28 minutes on 8 cores, of which the model bench takes about 6 minutes a corner and the logic bench 4). The clean-clone runs of commit 62bc9e6, which lacked only the two calibration-sequence rows and gave the same figures, took 25 minutes on 8 cores and 57 minutes restricted to two cores with `taskset -c 0,1`. The filter's figures are from `signoff run signoff/biquad.toml` with the amplifiers, clamps and bias extracted from their drawn layout (capacitance only) and the trim arrays, comparator and kit cells from their schematics. That run ends in SIGNOFF OPEN, because two rows of the clamp bench stand in the pending list, and its four planted faults are caught. Each figure is the worst over the corners that the row names: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). The core's figures are from `signoff run signoff/core.toml` in the same run, on the extracted cells, which ended in SIGNOFF PASS (DRC 0, LVS match).

| row | limit | worst figure | bench |
|---|---|---|---|
| f0 after calibration, at the calibration's own temperature and supply, 1 MHz clock | 9.7 to 10.3 kHz | 10.065 kHz | calibration.f0_khz |
| Q, untrimmed | 4.5 to 5.5 | 5.27 | ac.q |
| Q over 10 mismatch samples at tt | 4.5 to 5.5 | 5.10 | ac.q |
| tone gain at 10 kHz after calibration, tt | within 0.5 dB | +0.023 dB | calibration.gain_db |
| tone gain at 10 kHz after calibration | within 1 dB | +0.389 dB | calibration.gain_db |
| calibration, start of a 20 us supply ramp to within 10 mV of rest, rst_n rising 50 us after vdd passes 90 % | at most 4 ms | 2.872 ms | calibration.settle_ms |
| recovery from a preload to opposite rails | at most 2 ms | 0.493 ms | recovery.settle_ms |
| undamped frequency, model against transistors | within 3 % | +0.742 % | model.fosc_error_pct |
| supply current, calibrated, clock stopped, tt | at most 18 uA (9 uA stretch) | 9.088 uA | calibration.idd_ua |
| output noise, 10 Hz to 100 kHz, 27 C and 85 C | at most 200 uVrms | 136.7 uVrms | noise.out_uvrms |
| phase margin, each amplifier in place, codes 0 and 63 | at least 55 deg | 65.2 deg | stability.pm_deg |
| bias start-up, 10 us and 1 ms ramps | at most 50 us | 27.7 us | startup.settle_us |
| failed checks of the logic bench | 0 | 0 (one listed miss) | logic.failures |
| outputs unknown after reset | 0 | 0 | logic.unknown_outputs |
| violations after detailed routing | 0 | 0 | flow.route_violations |
| setup slack, slow and fast, 5 % derate | at least 0 | 4.627 ns | flow.setup_slack_ns |
| hold slack, slow and fast, 5 % derate | at least 0 | 0.117 ns | flow.hold_slack_ns |

f0 after calibration follows the clock (clk port below), because the logic trims the undamped loop to two periods in 200 clocks.

The supply current includes the calibration logic's leakage, 0.098 uA at tt. That part is an estimate: the calibration bench takes the logic through the flow to its clock tree and reads its leakage with OpenSTA at the kit's Liberty nearest the corner (benches/logic_leakage.py), because in the transient the logic is an Icarus model that draws nothing. At fast_hot the nearest Liberty is at -40 C, so the estimate there is low, and the bench says so.

The plan's own figures, and those that the design review rests on, are project rows in signoff/biquad.toml, judged at every corner:

| project row | limit | worst figure | bench |
|---|---|---|---|
| clamp knee, each side, first integrator in place | 0.28 to 0.32 V | 0.289 to 0.301 V | clamp_dc.clamp_knee_v |
| clamp current at 0.39 V | at least 0.9 uA | 0.647 uA at slow_cold (open) | clamp_dc.clamp_i_039_ua |
| clamp leakage at 0.10 V, fast_hot | at most 0.2 nA | 0.213 nA (open) | clamp_dc.clamp_i_010_na |
| clamp conductance at rest, fast_hot | at most 1 nS | 0.564 nS | clamp_dc.clamp_g0_ns |
| undamped loop's amplitude, codes 0 and 63 | at most 0.33 V | 0.264 V | model.amplitude_transistor_v |
| cal_err after a calibration from power-up | 0 | 0 | calibration.cal_err |
| v2 in the first period of trial 1 | at least 20 mV | 51.05 mV | calibration.trial1_v2_mv |
| bias current at the end of start-up against its operating point | within 1 % | 0.0015 % | startup.bias_final_error_pct |
| current left in the start-up pair | at most 2 nA | 1.32 nA | startup.startup_release_na |
| Ron x C of a bit's series switch | at most 10 ns | 5.03 ns | trim_switch.ron_c_ns |
| amplifier open-loop gain | at least 70 dB | 71.1 dB | ota_open_loop.ota_gain_db |
| GBW times the corner's RC factor | 1.0 to 1.5 MHz | 1.26 to 1.40 MHz | ota_open_loop.ota_gbw_rc_mhz |
| amplifier slew rate | at least 0.15 V/us | 0.280 V/us | ota_open_loop.ota_slew_vus |
| gain at vcm +- 0.40 V | at least 60 dB | 66.3 dB | ota_drive.ota_gain_swing_db |
| sink and source current over the clamped load | at least 1.3 | 1.36 | ota_drive.ota_sink_ratio |
| comparator hysteresis | 2 to 20 mV | 6.4 to 7.4 mV | comparator.cmp_hysteresis_mv |
| comparator delay, 3.8 kHz and 15 kHz | at most 1 us | 0.84 us | comparator.cmp_delay_large_slow_us |

| core row | limit | worst figure | bench |
|---|---|---|---|
| phase margin of the drawn amplifier in each of its loops, codes 0 and 63 | at least 55 deg | 64.3 deg | amplifier_loop.pm_deg |
| bias start-up, extracted | at most 50 us | 27.7 us | startup.settle_us |

The 9 uA stretch row is missed by 0.088 uA. It gates nothing, and signoff prints it as a note. Three recorded attempts to win it back are in the failure log (Supply current stretch with the logic's leakage); the best reached 8.86 uA and was dropped, because the start-up at slow_cold and f0 lost margin. The pending list (signoff/pending) holds the two clamp rows. At slow_cold the first amplifier runs out of sink current when its clamp carries 0.65 uA, so the integrator passes 0.647 uA at 0.39 V against 0.9 uA, and that row waits for the class-AB output stage of the plan. The clamp leakage budget of the plan is out of reach after six recorded attempts (0.213 nA at 0.10 V and 85 C against 0.2 nA). The filter has no memory, so the specification's memory pattern test does not apply.

The datasheet (doc/datasheet.md) was made from the earlier runs that it names, before the logic's leakage and the shorter calibration sequence, and has not been made again from this run. Those runs released rst_n 50 us after the start of the supply ramp, not 50 us after vdd passes 90 %.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V, one supply |
| vin | analog in | signal at a DC level of vcm, at most 100 mV peak, source impedance up to 10 kΩ |
| vout | analog out | band-pass output at a DC level of vcm, load up to 2 pF |
| vcm | analog out | vdd/2 reference for the signal source. It must carry no current, DC or signal, so a source referred to it buffers it |
| clk | digital in | 1 MHz calibration clock, which must run from the rise of rst_n until cal_done. f0 after calibration is proportional to its frequency, so a clock error adds to f0's error one for one |
| rst_n | digital in | asynchronous, low forces the safe state without a clock, and its rise starts a calibration. The calibration time holds for a rise 50 us after vdd passes 90 % on a 20 us ramp, and a later rise adds its delay |
| cal_done | digital out | high once the code is final and damping is restored |
| cal_err | digital out | high when a trial saw no oscillation twice |
| trim[5:0] | digital out | the code in use |

## Model and logic bench

The real-number model (model/*.sv, one SystemVerilog module a block) lets the calibration logic run against the filter in Icarus, and makes the records that would take hours on transistors. Its amplifiers carry their first stage's output and Miller node, so they slew, run short of sink current and come back from the first stage's rail as the transistors do, its clamps have an exponential knee on each side that moves outward as the replicas' bias falls, and its comparator has hysteresis and delay. The model note (Real-number model, section Blocks and equations) gives its equations. The model bench (`model`, benches/model.py) fits every parameter at the corner it runs from block simulations of the extracted cells, then runs the undamped loop at codes 0 and 63 on the model and on the transistors, and prints the difference of the two frequencies as model.fosc_error_pct.

The logic bench (`logic`, benches/logic.py) runs two Icarus testbenches. The reset test (benches/logic_reset_tb.sv) resets the logic from power-up and in every state of its sequence, with and without the clock, and counts outputs left unknown (logic.unknown_outputs). The self-checking bench (benches/logic_tb.sv) runs the logic around the model across the span of RC and of every parameter that the model bench fitted at the three corners (benches/logic.py names the runs), with some margin. It checks the found code against the model's own undamped frequencies at that code and its neighbours, a loop that never oscillates, reset during the search with and without the clock, and a second calibration after a reset, and prints logic.failures. One case fails and stays in as a listed miss, printed as listed_misses and not counted in logic.failures: with only R_neg held off and S_Q open, the model's loop is marginal and rings at about 5 mV, which the comparator still resolves, so the logic times that ring, finds the right code and does not set cal_err. The same case with S_Q held on (a loop that cannot ring on) sets cal_err.

## Calibration logic in the OpenROAD flow

The calibration logic goes through the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2), from rtl/biquad_cal.sv to the routed design with its fill cells, on two cores and with a fixed seed. The flow's configuration and constraints are in flow/. After the flow, benches/flow.py checks the final layout's design rules with the detailed router's own checker, and times it in OpenROAD with one corner loaded at a time: slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, with the parasitics that the flow extracted. Early and late derates of 5 % are part of the SDC, so the flow repairs against them too.

`make flow` runs it into build/flow. Under signoff it is the command bench `flow`, which works in the bench's own run folder and prints route_violations, setup_slack_ns and hold_slack_ns (the worst of the two corners), each corner's slacks, and the slew, capacitance and fanout violations of each corner. A failed step or a report that can't be read stops it with an error, and it prints no figure then.

| port | constraint |
|---|---|
| clk | 1 MHz, 0.2 ns setup and 0.05 ns hold uncertainty |
| rst_n, cmp | asynchronous, each into its own two-flop synchroniser: at most 5 ns to the first stage, no hold check |
| outputs | at most 2 ns and at least 0 ns outside, counted from the mean clock arrival at the registers, 15 fF load |

Every input is driven by a sg13g2_buf_1, as in the filter's top level. The die is 169.92 by 173.88 um with a 129.6 by 128.52 um core, which the 70 registers, 21 clock buffers and the rest of the logic fill to 54 % (9,003 um^2).

These figures come from `signoff sim signoff/biquad.toml flow` on commit d1b291a, which took 2.5 minutes on 2 cores.

| figure | slow | fast |
|---|---|---|
| setup slack | 4.622 ns | 4.846 ns |
| hold slack | 0.337 ns | 0.113 ns |
| slew, capacitance and fanout violations | 0 | 0 |

Detailed routing left no violations (route_violations = 0), by the router's last report and by the check of the final layout with its fill cells. The worst setup slack is the 5 ns bound on rst_n to its synchroniser, because every path timed against the clock has more than 990 ns in hand. The worst hold slack is the cal_done output at the fast corner. Hold repair after the clock tree works to a 0.1 ns margin, and it put buffers on the three paths that were short of it, cmp_meta to cmp_sync among them.

## Files

| path | content |
|---|---|
| cells/ | one SPICE subcircuit a block: ota, clamp, bias, trim_array, comparator, biquad_core (the analog top) and biquad (the IP with its logic) |
| rtl/biquad_cal.sv | calibration logic, synthesisable SystemVerilog |
| model/ | the real-number model, one module a block, with biquad_model at the top |
| benches/ | ngspice decks and the command benches with their measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| flow/ | the calibration logic's OpenROAD flow: configuration, SDC, tracks, routing layers, the step after the clock tree, the timing and rule-check scripts |
| scripts/layout.py | the drawn core: one klayout.db script that draws ota, clamp and bias with the kit's PCells |
| scripts/rules.py | our own check of latch-up rule LU.b and of the wide-metal spacing rules on a drawn GDS |
| scripts/ | also the set-up, the hazard runs and the map of the mode, the datasheet and its plots, the crossing runs and the core picture |
| tests/ | tests of the measurement code, of the rule check and of the Makefile's order, planted faults, and the logic's own Icarus testbench |
| doc/ | datasheet (generated from doc/datasheet.in.md), model description, hazard record, design review table, failure log, crossings note, images |

## Build and test

The project needs the machine's EDA image: ngspice 45 with its Icarus bridge (`ivlng`), Icarus Verilog, OpenROAD with Yosys and OpenROAD-flow-scripts under `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT`, KLayout's Python module `klayout.db` (in the image's `$PYTHON_EXE`), and `signoff`, the project's sign-off command.

The set-up (scripts/setup.sh) installs the Python test runner and plotting package, KLayout's Python module where that Python lacks it, and any missing Debian tools, and stops if a tool of the image is absent. Every target runs it once a build folder before it needs a tool, and `make setup` runs it again. Every target that simulates the drawn cells draws them into build/gds/ first. The Makefile sets PDK to ihp-sg13g2 and PDK_ROOT to /opt/pdk unless the environment gives another. `make test` builds the logic, runs the project's own tests, runs `signoff run` on every configuration in signoff/ side by side on the cores that the job may use (each into build/logs/), prints their output in turn, and prints signoff/pending. `.ci/run` installs make where it is missing and runs `make test`.

Only a last line of `SIGNOFF PASS` from `signoff` means signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason, which is where the filter is today.

Other targets:
- `make layout` draws the core into build/gds/ (ota, clamp, bias); `make rules` runs our rule check on it. Both run in `make test`.
- `make crossings` runs each block's shortest bench and the filter's ac and recovery benches at three crossings outside the sign-off corners, and ten mismatch samples of the ac bench at slow_cold and fast_hot. It is not part of CI; its figures are in the crossings note.
- `make picture` draws doc/images/core_layout.png from the GDS.
- `make flow` places and routes the calibration logic into build/flow and prints its figures. The same bench runs in `make test` under signoff.
- `make ramp` runs the calibration at fast_hot with a 1 ms supply ramp, and `make settings` runs it at every corner with the deck's simulator settings and with the configuration's, and compares the figures. Both write to build/calibration_runs, are not part of CI, and are recorded in the design review table.
- `make hazard` maps the oscillatory mode on transistors (the bias divided two ways, seven scales, three corners, with and without the clamps, two triggers) and on the model fitted at the three corners, and runs the model's whole calibrations, the transistors' recovery and undamped loop with and without the clamps, and a whole calibration without them. Its results go to build/hazard, with the record's tables in build/hazard/record.rst, and are recorded in the hazard record (Oscillatory mode and the clamps). It is a record, not a gate, and takes about an hour on 8 cores; a run that fails is listed and the rest go on, and the target then fails.
- `make datasheet` writes doc/datasheet.md and its curves from the runs that doc/datasheet.runs.json names.
