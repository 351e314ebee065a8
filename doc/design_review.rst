Design review
=============

The plan of the filter was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan. They worked concrete cases by hand and with small loop models, and every finding below changed the plan. A second reading of the plan added rows 12 to 14. Rows 27 to 37 come from a later reading of the benches, which found figures that no row judged and checks that could not fail on a broken circuit. Rows 38 to 42 come from a second review of the plan, of its section on the mode's border, and row 43 from transistor runs of the landed core that found the mode; each names its run. The table gives each failing case, its severity, the fix, the test or run that covers it, and where that test stands.

Results come from the schematic unless a row names another run. Rows 1 to 26 with a figure of a bench in signoff/biquad.toml are from the run ``signoff run signoff/biquad.toml`` of 2026-12-24, and those of a block bench (trim_switch, clamp_dc, ota_open_loop) from ``signoff sim`` of that bench in the same session. Row 4 and rows 27 to 37 are from the clean-clone CI run of 2026-12-25 on commit 62bc9e6, with the amplifiers, clamps and bias extracted, unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 20 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - 1
     - At slow_cold near code 1, unselected bits parked between the summing node and vcm made the summing-node capacitance follow the code. The fixed lead could not cancel the excess phase, so Q reached 6.3 to 6.5 and the tone gain +2.1 dB.
     - serious
     - Each bit has one plate on the output. A series NMOS at the summing node selects it and a transmission gate shorts it to the output when it is not selected.
     - ac.q at every corner, ac.q_code0 and ac.q_code63, calibration.gain_db
     - Met. Q is 5.07 at tt, 5.30 at slow_cold and 5.03 at fast_hot. At tt Q is 5.13 at code 0 and 5.04 at code 63, 1.8 % apart. The tone gain at slow_cold is +0.42 dB.
   * - 2
     - At ss, -20 C and 1.08 V with bcs passives (code near 40), a selecting switch on the swinging output lost its gate drive at the calibration peak, and the undamped loop ran 16 % fast.
     - serious at a crossing
     - The series switch sits at vcm with L = 0.5 um, and Ron x C stays below 10 ns at slow_cold.
     - trim_switch.ron_c_ns, and the crossing run
     - Ron x C is 2.7 ns at tt and 5.0 ns at slow_cold in the trim_switch block run. In the crossing run (``make crossings``, recorded in the crossings note) it is 4.1 ns at ss, -20 C, 1.08 V with bcs passives, where the AC search finds code 40 and Q is 5.16.
   * - 3
     - At fast_hot a gate-driven clamp leaked 4.6 to 16 nS (Q 4.42 to 4.52) and passed only 0.25 uA at 0.38 V at the high knee.
     - serious
     - Source-driven clamps with the bulk on the rail and replica-biased gates.
     - clamp_dc, ac.q at fast_hot, recovery.settle_ms, and recovery at ff, 85 C, 1.08 V
     - At tt the clamp passes 0.064 nA at 0.10 V, 0.10 nS at rest and 0.9 uA by 0.371 V. At fast_hot it passes 0.212 nA at 0.10 V against the 0.2 nA budget, which is listed. Q at fast_hot is 5.03 and recovery takes 0.44 ms at tt. In the crossing run at ff, 85 C, 1.08 V the clamp passes 0.214 nA at 0.10 V, Q is 4.90 and recovery takes 0.45 ms on the extracted core.
   * - 4
     - A one-clock kick cancels its own charge and leaves about 1.4 mV. Trial 1 then timed out and cal_err rose on a healthy filter.
     - serious
     - The kick line is held high from reset and falls once. A trial that times out kicks again and repeats once before it clears the bit and sets cal_err.
     - calibration.trial1_v2_mv and calibration.cal_err, project rows at every corner (at least 20 mV, the hysteresis that the comparator row allows, and 0), and the logic's Icarus testbench
     - Met. v2 reaches 68 mV in the first period of trial 1 at tt, 51 mV at slow_cold and 52 mV at fast_hot, and cal_err stays low at every corner.
   * - 5
     - At slow_cold, trials of a wait plus two full periods left 0.3 ms of margin.
     - moderate
     - A trial ends as soon as its count reaches 200. The bench's ramp and reset release are stated.
     - calibration.settle_ms at every corner, and a run with a 1 ms ramp
     - Met. 2.53 ms at tt, 2.87 ms at slow_cold and 2.70 ms at fast_hot with the 20 us ramp (the deck's runs of ``make settings`` on commit ff164f8, extracted core). With a 1 ms ramp at fast_hot, rst_n released 50 us after vdd passes 90 % and the time counted from the start of the ramp, it takes 3.58 ms (``make ramp`` of 2026-12-24 on commit 2947f7e, extracted core), so no row was added for it.
   * - 6
     - A clock that stops during start or search leaves the loop undamped.
     - moderate
     - rst_n is asynchronous and forces the safe state without a clock. The port table requires clk until cal_done.
     - the logic's Icarus testbench
     - The testbench passes its cases of reset without a clock and reset during a search with the clock stopped. A clock-loss fallback is later work.
   * - 7
     - A constant-gm bias makes GBW follow 1/(RC), so a fixed 1.0 to 1.5 MHz budget failed at both corners, and weak-inversion slew was 0.14 V/us.
     - moderate
     - The budget is GBW times the corner's RC factor. Slew must be at least 0.15 V/us at slow_cold.
     - stability.gbw_rc_* and ota_open_loop.ota_slew_vus
     - Met. GBW times the RC factor is 1.15 to 1.19 MHz at tt, 1.04 to 1.08 at slow_cold and 1.11 to 1.14 at fast_hot. Slew is 0.26 V/us at slow_cold in the block run.
   * - 8
     - The resistor share of the noise budget was 40 uVrms against about 75.
     - moderate
     - The budget was corrected to 113 uVrms of 140.
     - noise.out_uvrms at 27 C and 85 C, after the bench checks that rhigh is noisy
     - Met. 121.1 uVrms at 27 C and 126.5 uVrms at 85 C.
   * - 9
     - At slow_cold code 0 gave about 10.03 kHz, so the array had almost no range left.
     - moderate
     - 9.9 pF fixed with a 0.28 pF LSB, covering 0.58 to 1.61 of the nominal RC.
     - calibration.trim_code at slow_cold
     - Met. The logic finds code 1, and f0 at code 0 is 10.34 kHz.
   * - 10
     - The switch lead (Ron x C of 20 ns in both integrators) was missing from the Q budget, a loss of 1.3 %.
     - moderate
     - Ron x C below 10 ns, carried in the Q budget centred at 5.05.
     - trim_switch.ron_c_ns and ac.q
     - Met, as rows 1 and 2.
   * - 11
     - The reviewers estimated 8 minutes a corner for the calibration transient and 10 to 15 minutes for a whole run on 8 cores.
     - note
     - The clock stops when cal_done rises, and the transient uses a relative tolerance of 1e-3 with trapezoidal integration and KLU, which the extracted core needs to finish at every corner.
     - the CI run's own time
     - With the schematic a whole sign-off run took 24 minutes on 8 cores. With the extracted core the clean-clone CI run of 2026-12-24 took 46 minutes on 8 cores, most of it the three calibration transients run side by side, against about 30 minutes aimed for. After the changes of row 36 the clean-clone CI run takes 25 minutes on 8 cores.
   * - 12
     - The recovery bench's .ic set only the outputs, so the DC solution left each capacitor with about 0.1 V, below the knee. The row then passed without reaching the clamps.
     - serious
     - The .ic also holds both summing nodes at vcm, and the bench fails unless the capacitors start at +vdd/2 and -vdd/2.
     - recovery.preload1_v and recovery.preload2_v
     - Met. Both start at +0.600 V and -0.600 V at tt, and recovery takes 0.44 ms.
   * - 13
     - The nearest step compared a count that the trial rule had cut off at 200. With an ideal code of 5.1 the upper code looked exact and won, 2.2 % low, and a search ending at code 0 had no count at all.
     - serious
     - The nearest step keeps the count of the last trial that kept a bit, which ended within 200 clocks and so was never cut off, and times the code plus one afresh over two full periods without the stop, with the upper code limited to 63. Only a search that kept no bit times code 0 afresh as well.
     - the logic's Icarus testbench, and the logic bench
     - Fixed. The testbench passes with ideal codes of 13.7, 40.3, 31.7, 32.3 and 7.5, and at both ends of the range, with 7 trials for a typical search and 8 below the range.
   * - 14
     - A source connected between vcm and vin returns its signal current through the vcm divider, so vcm moves with the signal and the gain reads about 1.3 dB high.
     - moderate
     - vcm may carry no current, DC or signal, so a source referred to it must buffer it. The benches take the input's DC level from vcm through a buffer.
     - the port table, and calibration.gain_db
     - Handled. The gain is +0.084 dB at tt.
   * - 15
     - The AC trim search was copied in the ac, noise and recovery decks, so a change to one could leave the others searching by another rule.
     - moderate
     - The search is kept once, in benches/trim_search.inc, which the three decks include.
     - the deck tests of tests/test_decks.py, and the ac, noise and recovery benches of the sign-off run
     - Fixed. The three decks include the one file, and their deck tests pass.
   * - 16
     - The hazard record showed the filter without clamps recovering in 0.70 ms against 0.44 ms with them, without saying that neither run entered the oscillatory mode.
     - moderate
     - The record says plainly when the mode was not triggered without the clamps either, and that the map of the mode comes with the behavioural model.
     - tests/test_hazard_record.py, and ``make hazard`` on the extracted core
     - Fixed. The run of 2026-12-24 gives 0.486 ms with the clamps and 0.696 ms without, and prints the note. The map is not made yet.
   * - 17
     - The README's figures did not say whether they came from the schematic or an extracted layout, or which run made them.
     - moderate
     - Each figure of the README says its source and names its run.
     - the README's Results section, read against the run it names
     - Fixed in the README.
   * - 18
     - At slow_cold the logic found code 1 (code 0 at 10.34 kHz) and at fast_hot code 60 (code 63 at 9.73 kHz), so each end of the trim range was about 3 % away, and mismatch might use it up.
     - moderate
     - Ten mismatch samples of the ac bench at both corners, and the three crossings.
     - ``signoff sim signoff/biquad.toml ac --samples 10`` at slow_cold and fast_hot, and ``make crossings``, recorded in the crossings note
     - Met. Every sample finds code 1 at slow_cold, where code 0 gives at least 10.28 kHz, and code 60 at fast_hot, where code 63 gives at most 9.74 kHz. The crossings need codes 12 to 60. The array was not widened.
   * - 19
     - A loop that cannot oscillate (S_Q held closed while the logic opens it) still rings for a few periods after each kick. The retried trial counted that ring as an oscillation, so the search ended at code 34 instead of 21 with cal_err low and cal_done high.
     - serious
     - A retried trial ignores crossings for 4096 clocks after its kick, long enough for a damped ring to die even at code 63, and once cal_err is set a miss ends the trial without another kick. A healthy loop never misses a crossing once started, so the normal sequence is unchanged.
     - logic bench case no_oscillation_damped, and the damped-ring case of the logic's own testbench
     - Fixed. The logic bench sets cal_err and restores damping in that case, and the unit testbench's damped-ring case fails on the old logic and passes on the new.
   * - 20
     - The logic bench judged the found code against 1/(2 pi R C), which leaves out the amplifiers' own frequency error. With GBW at 0.78 MHz and RC at 0.59 of nominal the model runs 1.9 % below that, so a correct code 59 read as two codes off.
     - moderate
     - The bench times the model's own undamped loop at the found code and its neighbours, and the found code must lie within the count's resolution (one clock in 200) of the nearest.
     - the logic bench
     - Fixed. logic.failures is 0 across the fitted span of the three corners.
   * - 21
     - In the model bench's transistor loop the switching comparator stopped the run with 'timestep too small' at slow_cold, whatever the integration settings.
     - moderate
     - The transistor loop runs with the comparator disabled; its input still loads v2. Where both ways finished, the frequency moved by less than 0.003 %.
     - the model bench
     - Handled, and said in the loop deck.
   * - 22
     - The plan holds the summing-node capacitance independent of the code. The model bench's fit finds 156 fF at code 0 and 427 fF at code 63 at tt, because each selected series switch adds its channel to the summing node.
     - minor
     - The model takes the capacitance of the code it runs at. The lead cancels the excess phase at both ends, as ac.q at codes 0 and 63 shows.
     - ac.q_code0 and ac.q_code63, stability.pm_deg at both codes
     - Covered. Q is 5.05 at code 0 and 5.01 at code 63 at tt (schematic run of 2026-12-24), and every phase margin is met.
   * - 23
     - The plan relies on the clamps to keep the loop out of the nonlinear mode, but did not say where the mode lives in this circuit or how far the design sits from it.
     - moderate
     - A map on the model over the amplifiers' bias scale at each corner and over slew rate against output range at tt, clamped and unclamped, with three triggers, checked on transistors at tt and slow_cold at three bias scales.
     - ``make hazard`` of 2026-12-24, in the hazard record (Oscillatory mode and the clamps)
     - No point locked in the nonlinear mode, down to a bias scale of 0.08 and a slew rate of 0.003 V/us. The filter loses linear stability below a bias scale of 0.12 at tt and 0.15 at slow_cold on the model, and between 1/4 and 1 at slow_cold on transistors, so the margin at slow_cold is below 4.
   * - 24
     - Without the clamps the undamped loop grows into the rails and runs slow, so the search would pick too low a code.
     - note
     - The clamps hold the trial's oscillation near 0.25 V, where its frequency moves by 0.1 % at most.
     - ``make hazard`` of 2026-12-24: the undamped loop early and late, and whole calibrations without the clamps
     - Without the clamps the loop runs 5.3 to 6.4 % slow once grown, and f0 after trim is 1.8 % high at tt on transistors and 3.9 % high (10.36 kHz, outside the specification) at slow_cold on the model. With them it moves by 0.07 to 0.12 %.
   * - 25
     - The planted fault of a clamp replica tied to vdd turns both NMOS clamps fully on. The filter then has no resonance between 3 and 30 kHz, so the ac, noise and recovery benches refuse to measure, and signoff counts a refusal as no catch.
     - note
     - Our own check of the clamp knees on the schematic bias and clamp (make knee, in make check) is the fault's command. The row it should fail stays open in the pending list.
     - the fault clamp_replica_vdd, and a probe configuration run of 2026-12-24 that tried spec:q
     - Replaced by row 29. That fault and our own knee check (make knee) are gone.
   * - 26
     - The calibration deck's trapezoidal integration with KLU, which the extracted core needs, stopped with 'timestep too small' on the schematic netlist at slow_cold and fast_hot.
     - minor
     - None in the deck, because the sign-off runs the extracted core, where it finishes at every corner. The datasheet's schematic figures at those corners come from copies of the deck on gear (slow_cold) and on trapezoidal integration with rshunt and without KLU (fast_hot).
     - the schematic runs named in the datasheet
     - Recorded in the failure log.
   * - 27
     - clamp_dc drove the clamp's gates from ideal 100 nA sources and an ideal 0.30 V offset, so its knee read 0.30 V by construction and could not see the bias cell, and no row named it, so CI never ran it. A divider tap moved by two units or a doubled replica feed passed every row.
     - serious
     - The clamp bench runs the drawn clamp in the first integrator, with OTA1 holding the summing node, the trim array and its kit-cell drivers, R31, R12, RQ and the pin load, and the gates fed by the drawn bias cell. It reads the current at the summing-node pin. Project rows at every corner: knee of each side within 0.28 to 0.32 V, at least 0.9 uA by 0.39 V, and at fast_hot at most 0.2 nA at 0.10 V and 1 nS at rest.
     - clamp_dc.clamp_knee_v, clamp_i_039_ua, clamp_i_010_na and clamp_g0_ns
     - Knees of 0.289 to 0.301 V over the corners, 0.024 to 0.564 nS at rest, and 1.30 uA at tt and 1.06 uA at fast_hot by 0.39 V. Two rows stand open in the pending list. At slow_cold the integrator passes only 0.647 uA at 0.39 V, because OTA1 runs out of sink current once its clamp carries 0.65 uA, and the class-AB output stage of the plan is the fix (failure log, Sink current short of the clamp at slow_cold). At fast_hot the clamp passes 0.213 nA at 0.10 V against 0.2 nA, out of reach after six recorded attempts.
   * - 28
     - The undamped loop's amplitude on its clamps, which the model bench prints at codes 0 and 63, was not judged.
     - moderate
     - A project row at every corner, at most 0.33 V.
     - model.amplitude_transistor_v
     - Met. 0.251 to 0.264 V over the corners and both codes.
   * - 29
     - The planted clamp fault (row 25) killed the resonance, so the benches refused to measure and signoff counted no catch.
     - moderate
     - The fault is a slip a designer could make: the NMOS clamp replica takes its source from the divider three units below its tap (8 of 52 units instead of 11), in the schematic and in the drawing.
     - the fault clamp_replica_tap (spec:clamp_knee), and the model bench on the fault's copy at tt
     - Caught by clamp_knee with a figure at every corner: the negative knee moves to 0.362 V at tt, 0.348 V at slow_cold and 0.363 V at fast_hot. The clamp bench first refused at fast_hot under the fault, because its sweep for the rest conductance was too narrow (failure log), and now spans 40 mV each way. The model bench on the fault's copy (``signoff sim signoff/biquad.toml model --corner tt``, extracted core) fits a negative knee of 0.362 V against 0.297 V on the design.
   * - 30
     - The block benches (ota_open_loop, ota_drive, ota_noise, clamp_dc, bias_noise, comparator, trim_switch) never ran in CI, although rows 2, 3, 7 and 10 rest on their figures.
     - moderate
     - Project rows at every corner for Ron x C of the series switch (at most 10 ns), the amplifier's gain (at least 70 dB), GBW times the RC factor (1.0 to 1.5 MHz), slew (at least 0.15 V/us), gain at vcm +- 0.40 V (at least 60 dB), sink and source drive over the clamped load (at least 1.3), and the comparator's hysteresis (2 to 20 mV) and delay (at most 1 us). ota_noise and bias_noise have no row, because output_noise judges the amplifiers' and vcm's noise in place, as signoff/biquad.toml says.
     - trim_switch.ron_c_ns, ota_open_loop, ota_drive and comparator figures
     - Met at every corner. Ron x C is at most 5.03 ns, the gain at least 71.1 dB, GBW times the RC factor 1.26 to 1.40 MHz, slew at least 0.280 V/us (slow_cold), the gain at vcm +- 0.40 V at least 66.3 dB, the sink drive at least 1.36 (slow_cold) and the source drive at least 114. The comparator's hysteresis is 6.4 to 7.4 mV and its delay at most 0.84 us.
   * - 31
     - The amplifier_loop deck built its code-63 integrator from bare MIM squares with a junction capacitance typed in from tt.
     - minor
     - The deck instantiates trim_array with its kit-cell drivers at codes 0 and 63.
     - amplifier_loop.pm_deg in signoff/core.toml
     - Met. The drawn amplifier's phase margin in its loops is 64.3 to 83.1 degrees over the corners.
   * - 32
     - startup.sp judged settling against its own last sample, with a final current above 10 nA as the only absolute check, so a start-up pair that never let go would pass. Its load left out the amplifiers' cascode-bias stacks, drew the clamp PMOS gates at 4 um in one finger, and held the mirror drains on an ideal vdd/2 that was at full value while the supply was at 0.
     - serious
     - The bench starts the whole core from one supply ramp, with the logic's reset levels. Project rows at both ramps and every corner: final bias current within 1 % of the operating point solved with nodesets at the running state, and at most 2 nA left in the start-up pair. The locked bias_startup row is unchanged.
     - startup.bias_final_error_pct and startup.startup_release_na, and the fault startup_never_released (sense device's gate on vss)
     - Met. The final current lies within 0.0015 % of the operating point and the pair carries at most 1.32 nA at the end (fast_hot). With the fault the pair keeps 1.34 to 4.11 uA, which fails the row at every corner and ramp.
   * - 33
     - idd came from a bench whose logic is an Icarus model, so the routed logic drew nothing.
     - moderate
     - The calibration bench runs the logic through the flow to its clock tree, reads its leakage with OpenSTA's report_power at the kit's Liberty nearest the corner, and adds it to idd, printed apart as logic_leakage_ua with a note that it is an estimate. At fast_hot the nearest Liberty is at -40 C, so the estimate is low there, as the note says.
     - calibration.idd_ua, calibration.logic_leakage_ua
     - idd is 9.088 uA at tt, of which 0.098 uA is the logic's estimated leakage, so the 9 uA stretch row is missed. It gates nothing and is printed as a note. Three recorded attempts (failure log, Supply current stretch with the logic's leakage) did not win it back with every margin kept. The best reached 8.86 uA and was dropped, because the start-up at slow_cold and f0 lost margin.
   * - 34
     - The calibration bench overrode the configuration's reltol=1e-4 and gear with reltol=1e-3, trapezoidal integration and KLU, compared over the first 60 us only.
     - moderate
     - One whole run at each corner with the deck's settings and one with the configuration's, compared on trim_code, f0, settle_ms, gain_db and idd_ua.
     - ``make settings``, with scripts/calibration_compare.py
     - Agreed at every corner (``make settings`` of 2026-12-24 and 2026-12-25, extracted core: the configuration's runs on commit 2947f7e, the deck's on ff164f8): the same code, f0 within 0.0001 kHz, settle_ms within 0.001 ms, gain_db within 0.004 dB and idd_ua within 0.002 uA. The deck's settings took 16 to 18 minutes a corner on one thread and the configuration's 78 to 91, so the deck keeps its own.
   * - 35
     - The logic bench typed in the span of GBW, slew, knee and RC from an old model-bench run and left the model's other parameters at their defaults (I_SINK_A 1.8 uA where 1.23 uA is fitted at slow_cold, a comparator delay of 0.5 us where 0.23 us is fitted).
     - moderate
     - Every fitted parameter takes the tt fit as its typical value and a span a little beyond the three corners' fits of the model bench at commit fbb2774, named in benches/logic.py.
     - the logic bench, and tests/test_logic_bench.py
     - Met. logic.failures is 0 across the new span, with the one listed miss.
   * - 36
     - CI took 53 minutes in a landing run and 34 in a clean-clone run on 8 cores, set by the three calibration transients of 30 to 37 minutes each.
     - moderate
     - ngspice's counters and a profile showed about 19 time points at each clock edge and an idle filter after cal_done still at 29 points a microsecond, because the held clock's pulse kept its breakpoints. The deck empties the pulse at cal_done, the sequence is shorter (start step of 64 clocks, the nearest step reuses the last kept count, a tone record of 0.5 ms), and the two sign-off configurations run side by side.
     - the clean-clone CI run's own time on 8 cores and on two
     - Met. The clean-clone CI run on commit 62bc9e6 took 25 minutes on 8 cores and 57 minutes restricted to two cores (``taskset -c 0,1 .ci/run``), both green. Each calibration transient takes 16 to 18 minutes on one thread, against 30 to 37 before.
   * - 37
     - With the shorter sequence the deck's trapezoidal integration with KLU stopped with 'timestep too small' at 0.504 ms at slow_cold.
     - moderate
     - The deck adds rshunt=1e12, which adds about 1 nA to idd.
     - calibration at slow_cold
     - Fixed. The deck finishes at every corner with the same figures as the configuration's settings (row 34).
   * - 38
     - A knee of I_k x R_k with rhigh is PTAT, from about 0.26 V at -20 C to 0.36 V at 85 C. At ff, 85 C and 1.08 V the clamp then reaches 0.9 uA only near 0.44 V, and scaled down to 0.30 V at 85 C it leaves the 1 dB compression near 145 mV peak input.
     - serious
     - The tracking knee is dropped. The knee keeps its law, and the output stage becomes class-AB.
     - the transistor map at the three corners, the tone bench at every corner, clamp_dc at ff, 85 C, 1.08 V
     - Open. The class-AB stage and the tone bench are the next change. The transistor map that it must move is in the hazard record (``make hazard``'s transistor map of commit 1136d91): the clamped filter locks at an eighth of the whole bias at tt and a quarter at slow_cold, and not down to a twelfth at fast_hot, the same as without the clamps.
   * - 39
     - No kit resistor cancels the replica current's 5600 ppm/K, and a mixed knee that meets row 38 holds the loop near 0.26 V at a sixteenth of the bias, where the inverter runs short at 0.07 V, so the border stays at an eighth at tt.
     - serious
     - As row 38.
     - As row 38.
     - Open, as row 38. At the first locks at tt and slow_cold the inverter is the first amplifier to run short as v2 rises and stays short longest (54 of 136 us at tt), and the clamps carry at most 29 nA.
   * - 40
     - The replica currents pull the divider taps about 50 mV toward vcm and fall with the bias, so the knee moves outward (near 0.37 V at a quarter of the bias at tt), while the model's clamp kept its 100 nA knee and its knee voltage at every bias scale.
     - serious
     - The model's clamp takes its knee current and the taps' pull from the bias scale, fitted at full and at a quarter of the bias. The knee itself is made independent of the bias scale with the class-AB change.
     - clamp_dc at every scale of the transistor map at the three corners, and the model's map against the transistor map
     - Model part done. In the transistor map's clamp bench the knee at a quarter of the whole bias is +0.376/-0.366 V at tt, +0.349/-0.345 V at slow_cold and +0.393/-0.376 V at fast_hot, against +0.301/-0.297, +0.289/-0.289 and +0.300/-0.292 V at full bias. The model's clamp, fitted from a sweep of the clamp at full and at a quarter of the bias in the model bench, puts the quarter-bias knee at +0.374/-0.368, +0.348/-0.346 and +0.392/-0.378 V (make hazard's model step on commit 1ae0af1). The knee's independence of the bias scale is open until the next change.
   * - 41
     - A coupled sink gate starts several tenths of a volt below vbn at power-up, and a pseudo-resistor that keeps the phase lead small at fast_hot takes about 25 ms to bring it back at slow_cold, so the slow_cold trials would run on output stages at a few percent of their current.
     - serious
     - A switch per amplifier ties the coupled gate to vbn while rst_n is low and through the settle step.
     - the coupled gate's offset from vbn on transients at slow_cold from power-up, after the opposite-rail preload and after the burst
     - Open. The class-AB stage is the next change.
   * - 42
     - A tracking knee's 0.1 uA through 3 Mohm on top of the replicas would take the extracted 8.988 uA past the 9 uA stretch.
     - moderate
     - The tracking knee is dropped (row 38), and the class-AB stage adds no quiescent current.
     - calibration.idd_ua at tt
     - Open until the class-AB change. Today's figure is 9.088 uA at tt (clean-clone run of commit fc0714e), over the stretch row and listed.
   * - 43
     - The hazard record said that no point of the model's map locked in the nonlinear mode and that its transistor checks (the amplifiers' vbn diode widened) found only linear instability. Transistor runs with the whole bias divided through the constant-gm resistor locked at an eighth of the bias at tt and a quarter at slow_cold, clamped and unclamped, with a 30 mV start decaying at slow_cold. The model's amplifier, one pole with a slope limit and an output current limit that acted and released at once, could not hold the mode.
     - serious
     - A transistor map in ``make hazard`` over both ways of dividing the bias, the three corners, with and without the clamps, two triggers and a small start at every lock, with the knee in place and the sink current left. The model's amplifier carries its first stage's output y with its own range and the Miller capacitor between y and the output, and its clamp follows the bias scale.
     - ``make hazard``'s transistor map of commit 1136d91 and the model's map against it, in the hazard record (Where the mode lives, What holds the mode up, The model against the transistors)
     - Partly met. The transistor map finds the first lock at an eighth of the whole bias at tt (30 mV start grows, a linear instability on the extracted amplifiers), a quarter at slow_cold (30 mV start decays, the nonlinear mode) and none down to a twelfth at fast_hot, the same with and without the clamps, so the margin is 8, 4 and above 12. At the first locks at tt and slow_cold the inverter runs short first and longest, and the clamps stay below their knee. The model's map finds the same first locking scale at all 12 corners, ways and clampings, and every amplitude within 20 %, but the frequency within 5 % at only 17 of the 30 locks. At the first lock at tt it reads 7 to 9 % low; that figure stays open, with its attempts in the failure log.
