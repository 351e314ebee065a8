Design failures
===============

Each entry is a failure met while building the filter, with its cause and the fix. Figures are from block benches on the schematic unless an entry says otherwise.

Amplifier gain of the first cut
-------------------------------
The first OTA reached 53.7 dB at tt. The lv NMOS only reaches a gm times ro of 30 to 80 in weak inversion at any length from 2 to 16 um. We cascoded the input pair, with the cascode gate from a diode on the tail fed by a 0.05 uA copy of vbn, so there is no zero-current state. The gain is now 74.6 dB at tt.

Cascode squeezed at ff, 85 C, 1.08 V
------------------------------------
With an 8u/2u pair only 0.086 V was left across the cascode, and the gain fell to 68 dB, because the wide pair's small gate voltage when hot lifts the tail. A 4u/4u pair of the same area leaves 0.139 V. The compensation was centred again afterwards (about 97 kohm and 0.97 pF).

Larger load and cascode devices
-------------------------------
An 8u/8u PMOS load lowered the mirror pole, costing 17 % of GBW and 9 degrees of margin. A 32u/4u cascode and a second-stage device at L = 1.5 um also cost margin for little gain. All three were taken back.

Clamp leakage at 85 C (out of reach)
------------------------------------
A clamp passes 0.211 nA at 0.10 V at fast_hot against the plan's 0.2 nA budget. Both sides sit at
about 0.21 nA: the PMOS knee is 0.300 V with 74.8 mV a decade, and the NMOS knee sits 7 mV inside
its replica setting, because the clamp runs at 0.30 V drain-source while the diode replica sees
only its own gate voltage. Meeting 0.2 nA needs both knees about 2 mV higher or the slope 0.6 mV a
decade steeper. The slope is UT ln 10 times the slope factor at 85 C, which the device's size
hardly moves. The knees come from the divider taps of the bias cell, one of 52 units apart (about
23 mV at fast_hot), so a 2 mV step needs a new divider and replica design, and it would cost 6 %
of the current at 0.39 V. Six attempts on the devices, each with the bench's replica changed alike,
ran the clamp_dc block bench at fast_hot on the schematic (``signoff sim`` of 2026-12-24):

===============================  ====================  ======================
change                           worst at 0.10 V (nA)  least at 0.39 V (uA)
===============================  ====================  ======================
none (drawn clamp, extracted)    0.2114                1.056
NMOS L = 2 um                    0.2115                0.939
NMOS w = 1 um, 1 finger          0.2119                0.941
NMOS 4 fingers of 1 um           0.2116                1.056
PMOS L = 2 um                    0.2135                0.851
PMOS w = 4 um                    0.2123                0.938
PMOS 4 fingers                   0.2127                1.067
===============================  ====================  ======================

None reaches 0.2 nA, so the budget stays unmet with its best figure of 0.211 nA. Q at fast_hot is
5.03, so the row that the budget protects is met.

Clamp knee read by construction
-------------------------------
The first clamp bench fed the clamp gates from ideal 100 nA replicas with sources 0.30 V from an
ideal vcm, so its knee read 0.30 V whatever the bias cell did, and a divider tap moved by two units
passed every row. The bench now drives the drawn clamp from the drawn bias cell inside the first
integrator, with OTA1 holding the summing node, the trim array and its kit-cell drivers, R31, R12,
RQ and the pin load. Its first drive, one 250 kohm unit, gave at most 1.45 uA at slow_cold, which
left the positive side short of 0.39 V; four units in parallel reach it at every corner.

Sink current short of the clamp at slow_cold (open)
---------------------------------------------------
In the clamp bench at slow_cold, OTA1 runs out of sink current when its clamp carries 0.65 uA at
-0.345 V, with another 0.30 uA into R12 and RQ. Past that point the summing node leaves its virtual
ground (by 52 mV when the capacitor reaches -0.39 V), so the integrator passes only 0.647 uA at
0.39 V against the plan's 0.9 uA. The clamp itself is strong enough. With its summing node held at
vcm, the model bench's sweep at slow_cold gives a knee of 0.289 V and 65.7 mV a decade up to 1 uA,
so it passes 1 uA at 0.355 V.
At tt the same limit is reached at -0.39 V with 1.30 uA, which still meets the budget. The class-AB
output stage of the plan lets the sink follow the demand and is the fix. It is not built yet, so the
clamp_current row stands in the pending list at slow_cold. In the filter at slow_cold an integrator
sees at most about 0.4 uA of input (R31 with v3 at a rail), below the 0.65 uA at which the sink runs
out.

Clamp PMOS too narrow at fast_hot
---------------------------------
At w = 4 um the PMOS clamp passed 0.9 uA by 0.39 V with only 3 % margin at fast_hot. It is now 6 um in two fingers, and the bias block's replica copies it.

Sink current above its count
----------------------------
The nine sink units draw 2.24 uA rather than 1.8 uA, because they run at 0.6 V drain-source against 0.24 V in the bias diode (DIBL). Eight units would fail the sink ratio at slow_cold (1.21 against 1.3), so nine stay, and three amplifiers draw 8.9 uA against 7.2 uA planned.

Bias start-up stuck at slow_cold
--------------------------------
The first starter was gated from a tap near 0.1 V with its source on ngate, so it charged ngate and shut itself off, and the cell rested at 9 pA. The starter is now gated from a divider segment that rests near vdd/2 until a sense device shorts it once the cell runs. Two later versions were also too weak: a PMOS sense gave a vcm offset of 7 to 12 mV and a 162 us settle at slow_cold, and a starter into vbn gave only nA there. An NMOS sense on a long, narrow diode and a starter to vss settle in 11.9 us at slow_cold.

vcm noise
---------
Flicker noise of the replica feeds, which flow into the divider taps, gave 26 uVrms on vcm. Composite 2x2 feeds and sinks and twice the divider current bring it to 20 uVrms.

Bias diode current 21 % low
---------------------------
An observer device at vdd/2 read the unit mirror with DIBL and hid a diode current 21 % below 0.2 uA. The startup bench now holds the observer's drain at vbn, the resistor was tuned again, and the cell runs at 0.1 uA a branch to stay within its current budget.

Comparator leakage and delay
----------------------------
Disabled, the comparator drew 9.4 nA at fast_hot, since off NMOS at ff and 85 C leak 3 to 5 nA whatever their width. The output sinks now return through the enable switch (4.4 nA). Its own delay was 1.2 us with l = 1 um PMOS loads; 0.5 um fingers and a cross-coupled ratio of 5/4 give 0.2 to 0.6 us with at least 6.3 mV of hysteresis.

Narrow LSB switch
-----------------
At w = 0.5 um the LSB series switch had 31 kohm at slow_cold from the narrow-width penalty, a Ron x C of 9.6 ns. Every bit now uses at least 1 um, and the worst bit is at 5.0 ns.

Stale crossing counted
----------------------
A rising crossing captured 0.35 us before a trial began started that trial's count, although it belonged to the previous code. A trial now ignores rises during its first two clocks.

Logic not reset at time zero in ngspice (open)
----------------------------------------------
Icarus sees no falling edge on rst_n at time zero, so in ngspice every logic output reads 0 until the first clock edge reaches the logic (9.75 us into a power-up run, when the supply passes the bridge threshold). The flops of the real logic are held by the asynchronous reset whatever the edges. A reset check without a clock in ngspice must take rst_n high and then low with the supply up.

Preload not applied
-------------------
Setting .ic on the integrator outputs alone left both capacitors with about 0.1 V, because the DC solution lets the clamp pull the summing node along with the output. The recovery bench holds both summing nodes at vcm as well, and fails unless the capacitors start at +vdd/2 and -vdd/2.

Stability bench read the filter loop as positive feedback
---------------------------------------------------------
The first loop-gain sweep started at 100 Hz. Opened at an amplifier output, the return ratio there is dominated by the loop through the other two amplifiers, whose phase sits near 180 degrees below f0, so the bench refused the data as a reversed probe. The sweep now starts at 100 kHz, ten times f0, where the amplifier's own loop dominates.

Output noise read 2 % low
-------------------------
The noise bench integrated the output density on 20 points a decade, so the Q = 5 peak fell on about two points and the total read 2.2 % low against a known resistor network. It now takes 200 points a decade.

Calibration run too long
------------------------
The first power-up run did not finish within 40 minutes at tt. The clock ran to a fixed 4 ms, and XSPICE had cut trtol to 1 for its digital devices, so every clock edge cost many steps. The clock now stops when cal_done rises, as the port table allows, and the transient deck sets SPICE's default reltol of 1e-3 and trtol of 7. A 300 us slice went from 266 s to 105 s, and a whole sign-off run, the three calibration corners among it, took 24 minutes on 8 cores.

First clock stop stopped the run
--------------------------------
The stop on cal_done stayed true after the clock was gated, so the resumed run stopped again at once and the waveform ended at cal_done. The breakpoint is deleted before the run resumes.

Deck tests failed now and then with 'Bad address'
-------------------------------------------------
The deck tests started their simulations from two worker threads, and about one full test run in five failed with 'OSError: Bad address' as a thread started signoff. The simulations are now started from the test session's own thread, still two at a time.

Supply current above the stretch row
------------------------------------
The filter drew 10.03 uA at tt on the schematic (calibration.idd_ua, sign-off run of the schematic) against the stretch row of 9 uA: three amplifiers at 2.95 uA each and the bias at 1.16 uA. Three attempts were made, each judged by block runs on the schematic at the sign-off corners.

1. Tail from three units to two, with the compensation centred again (Cc 0.65 pF, Rz 145 kohm). Each amplifier fell from 2.952 to 2.737 uA at tt. Slew stayed 0.267 V/us at slow_cold, the sink's ratio to the clamped load stayed 1.36, phase margin in place was 81.9 degrees at slow_cold and 68.5 at fast_hot, and the gain 71.2 dB at fast_hot. Output noise rose to 137 uVrms at 85 C, within its 200 uVrms row.
2. The cascode-bias string from four units to eight in series, with its diode at 0.5/40 um. Each amplifier fell to 2.710 uA at tt, with a GBW of 1.45 MHz and phase margins of 73.9, 78.9 and 67.8 degrees at tt, slow_cold and fast_hot.
3. The vcm divider from 26 units to 52 of the same 71 kohm. The bias fell from 1.164 to 0.858 uA with the clamp knee at 0.2996 V. vcm noise rose from 20 to 27 uVrms and the output noise at tt to 136 uVrms, within its row. The operating point of the core then drew 8.99 uA at tt.

The nine sink units were left alone: eight fail the sink's ratio at slow_cold (see Sink current above its count).

Bias start-up slower with the longer divider
--------------------------------------------
With 52 divider units the start-up segment of seven units rested lower while the cell was off, and the extracted bias settled in 30.3 us at tt and 45.9 us at slow_cold (startup bench, signoff/core.toml), near the 50 us row. Fourteen units, 4 Mohm against the divider's 3.7 Mohm, give 27.0 us at tt, 26.9 us at slow_cold and 8.7 us at fast_hot on the extracted cell.

Amplifier loop bench loaded vcm
-------------------------------
The first amplifier_loop deck returned the 1 Mohm loads to the bias cell's vcm, which must carry no current. The load currents moved the divider and closed a positive loop through the amplifiers' plus inputs, so the operating point was wrong. The loads now return to a buffered copy of vcm, as the filter's resistors return to virtual grounds.

Calibration stopped as the comparator toggled
---------------------------------------------
With the extracted amplifiers, clamps and bias, the power-up run at tt (`signoff sim signoff/biquad.toml calibration --corner tt`) stopped with 'timestep too small' each time just as v2 crossed the comparator's threshold: at 0.262 ms with gear integration and the Sparse solver (again at 0.262 ms with rshunt=1e12 added), at 1.755 ms with KLU, and at 0.648 ms with KLU, a second kit buffer ahead of the bridge and 1 ns bridge edges. With 1 ns bridges and trapezoidal integration, d_cosim reported a time reversal in its Icarus shim at 1.703 ms and stopped; d_cosim cannot take back a step that the analog solver rejects. The cause inside the solver was not isolated. Trapezoidal integration with KLU, and the bridges as they were, ran the whole 7 ms at tt (code 21, f0 9.995 kHz, 32 minutes on one thread), at slow_cold (code 1, 10.065 kHz, 30 minutes) and at fast_hot (code 60, 10.041 kHz, 36 minutes). The deck sets both and keeps reltol 1e-3 and trtol 7.

Stability bench found no direct operating point at tt
-----------------------------------------------------
In the first clean sign-off run with the extracted core, the stability deck that breaks the loop at the inverter stopped at tt: dynamic and true gmin stepping failed (a singular matrix at the first amplifier's compensation node) and only source stepping found the operating point, which the bench counts as a failed run. The three amplifiers close one loop with no capacitor at DC. The deck now sets the amplifier outputs and summing nodes to vdd/2 with .nodeset, and `signoff sim signoff/biquad.toml stability` then finds the operating point by gmin stepping at tt, slow_cold and fast_hot, with phase margins of 74.1, 79.6 and 65.2 degrees at the worst amplifier and code.

Logic synthesised for a zero clock period
-----------------------------------------
The first run of the calibration logic through the OpenROAD flow gave 758 cells and 10,066 um^2, which filled a 110 um core to 87 %. Detailed routing there started from 388 violations and took 191 s. The platform reads the clock period for synthesis from the SDC's create_clock line, and our SDC gave it as a Tcl variable, so ABC mapped for a period of 0 ps. The period is now written as a number and ABC runs its area script (ABC_AREA), which gives 663 cells and 8,311 um^2. The core is now 129.6 by 128.52 um, filled to 54 % after the clock tree, and routing takes 81 s.

Root clock buffer over the fanout limit
---------------------------------------
With CTS_BUF_DISTANCE at 100 um, the root clock buffer drove all 16 leaf buffers, twice the Liberty fanout limit of 8, because the tree got no buffers at its inner levels. At 50 um a level of four buffers sits between the root and the leaves, and no clock buffer drives more than five pins.

A damped ring passed for an oscillation
---------------------------------------
In the logic bench, with the model's S_Q held closed while the logic opened it, the loop could not oscillate, yet every retried trial ended with a count: the retry kick rang the damped loop for a few periods and the trial timed that ring. The search ended at code 34 with cal_err low. A retried trial now ignores crossings for 4096 clocks after its kick, and once cal_err is set a miss ends the trial without another kick. The same case now ends with cal_err high and damping restored, and the logic's own testbench has a damped-ring case that fails on the old logic.

Logic bench judged codes against 1/(2 pi R C)
---------------------------------------------
The first logic bench accepted the code whose 1/(2 pi R C) lay nearest 10 kHz, or a neighbour. With GBW at 0.78 MHz and RC at 0.59 of nominal the model's loop runs 1.9 % below that, and the logic's correct code 59 read as two codes off. The bench now times the model's own undamped loop at the found code and its neighbours.

Model bench's transistor loop with the comparator switching
-----------------------------------------------------------
With the comparator enabled, the transistors' undamped loop stopped with 'timestep too small' at a node of the bias cell's start-up segment as the comparator's output rose, and no integration setting tried finished both codes at slow_cold. The loop runs with the comparator disabled, which moved the frequency by less than 0.003 % where both ways finished.

Calibration without the clamps stopped
--------------------------------------
The whole calibration at tt on the extracted core with the clamps removed (make hazard) stopped with 'timestep too small' on the product deck's trapezoidal integration with KLU (0.70 ms), and with rshunt=1e12 added (1.20 ms). Gear integration with rshunt=1e12 and without KLU ran the whole 7 ms in about 50 minutes on one thread, so scripts/hazard.sh sets those options in its copy of the deck.

Calibration deck on the schematic
---------------------------------
The calibration deck's trapezoidal integration with KLU, which the extracted core needs, stopped with 'timestep too small' on the schematic netlist at slow_cold (2.30 ms) and fast_hot (0.34 ms), in a schematic run for the datasheet. With gear integration the schematic ran at slow_cold, and stopped again at fast_hot (0.92 ms). The sign-off runs the extracted core, where the deck finishes at every corner; the datasheet says which schematic figures are missing.

Calibration transient spent half its time after cal_done
--------------------------------------------------------
The calibration bench took 30 to 37 minutes a corner on one thread in CI. ngspice's own counters (rusage) and a profile of a tt run showed where. While the clock runs, every edge costs about 19 time points: six inside the 5 ns edge and twelve more while the step grows back from about 0.1 ns, because ngspice cuts the step at each of the pulse's breakpoints. That makes about 38 points and 190 Newton iterations a clock period, and 55 % of the time goes to the PSP103 model of about 320 transistors, of which 144 are kit cells. After cal_done the clock was held at 0 V by a multiplier, but its pulse source went on placing breakpoints every half period, so an idle filter still took 29 points a microsecond (198 s a millisecond of simulated time, against 8 s with a quiet source). The deck now empties the pulse when cal_done rises. The calibration sequence is also shorter (start step of 64 clocks, and the nearest step times the lower code only when the search kept no bit), and the tone record is 0.5 ms, taken 1.2 ms after the tone starts.

Supply current stretch with the logic's leakage
-----------------------------------------------
Once the calibration bench added the logic's leakage, the filter missed the 9 uA stretch row at tt. The run at commit 2947f7e (calibration bench, tt, extracted amplifiers, clamps and bias, code 21) gave 8.988 uA for the analog supply and 0.0984 uA for the logic, 9.087 uA in all.

We split the analog current by branch with scripts/supply_breakdown.py. It runs the core from that run's netlists with the controls held as the logic leaves them after cal_done (code 21, S_in and S_Q closed, S_neg open, comparator disabled, clock at 0 V), and reads every device terminal on a rail through its own 0 V source over the last 0.3 ms of a 1.5 ms transient. The total came to 8.989 uA against the bench's 8.988 uA.

=================================================  ============  ============
branch                                             each (uA)     total (uA)
=================================================  ============  ============
amplifier second stage (xm6 against nine xm7)      2.244         6.731
amplifier first stage (xm3, xm4)                   0.419         1.256
amplifier cascode diode (xmpb, xmd)                0.0235        0.070
amplifier cascode-bias string (xmpd, xm10)         0.0234        0.070
bias vbn output (xpvbn, xnvbn)                                   0.200
bias core, diode side (xpdiode, xnmirror)                        0.098
bias core, wide side (xrcell, xpwide, xndiode)                   0.095
NMOS clamp replica (feeds, xnreplica)                            0.099
PMOS clamp replica (xpreplica, xnsink)                           0.096
vcm divider                                                      0.270
start-up segment and start-up pair                               0.0006
comparator, disabled                                             0.0001
kit cells (17 drivers, comparator buffer, 21 top)                0.0034
remainder (junctions)                                            0.00003
logic leakage (Liberty estimate, 765 cells)                      0.098
=================================================  ============  ============

Three quarters of the current flows in the amplifiers' sinks. Their rest current is 25 % above nine diode units because of DIBL at 0.6 V (see Sink current above its count). The comparator, the switch drivers and the kit cells together draw under 4 nA, so only the drawn cells and the logic are left to win. In the logic the 73 flip-flops carry 31 % of the leakage and the 20 clock buffers (sg13g2_buf_8) 12 %. A clock tree of sg13g2_buf_2 (CTS_BUF_LIST) gave 0.0898 uA in the leakage estimate (benches/logic_leakage.py at tt), which is 9 nA less and was not pursued.

Three attempts were made. None of them is committed.

1. Sink units at l = 4 um. Longer units cut the DIBL, but their threshold is lower and the current falls with length differently at each corner, so the count was set to hold the sink at tt. Thirteen 1u/4u units were run against the nine 1u/2u units (ota_open_loop and ota_drive at tt, slow_cold and fast_hot, schematic, commit 2947f7e with cells/ota.spice changed).

   ================================  =========  ===========  ==============
   figure                            corner     nine 1u/2u   thirteen 1u/4u
   ================================  =========  ===========  ==============
   amplifier supply (uA)             tt         2.710        2.670
   sink at vcm - 0.40 V (uA)         slow_cold  0.939        1.239
   sink at vcm - 0.40 V (uA)         tt         1.740        1.817
   sink at vcm - 0.40 V (uA)         fast_hot   3.421        3.028
   open-loop gain (dB)               fast_hot   71.22        70.92
   phase margin (deg)                fast_hot   67.8         65.1
   ================================  =========  ===========  ==============

   The three amplifiers would save 0.12 uA, about 8.97 uA in all. Dropped, because the sink falls 11 % at fast_hot and the gain keeps only 0.9 dB of margin there, for too small a saving. Nine units at l = 3, 4 and 6 um gave less sink current at every corner, falling fastest at fast_hot. No layout was drawn and no calibration was run.

2. vcm divider at twice the resistance with the replica currents as they are. The replica currents then pull the taps twice as far, and with the taps left at 11 and 41 of 52 the knee fell to 0.254 V at tt. Fifty units of 142 kohm with taps at 9, 25 and 41 brought it back to 0.298 to 0.302 V at tt (clamp_dc, schematic, commit 2947f7e with cells/bias.spice changed). The core's operating point with that bias and the extracted amplifiers and clamps drew 8.851 uA (scripts/supply_breakdown.py at tt), 8.949 uA with the logic.

   ================================  =========  ===============  ==============
   figure                            corner     52 of 71 kohm    50 of 142 kohm
   ================================  =========  ===============  ==============
   clamp knee (V)                    fast_hot   0.292 to 0.300   0.287 to 0.294
   clamp knee (V)                    slow_cold  0.289            0.293
   clamp leakage at 0.10 V (nA)      fast_hot   0.213            0.254
   clamp current at 0.39 V (uA)      slow_cold  0.647            0.641
   vcm noise (uVrms)                 tt         26.6             35.0
   ================================  =========  ===============  ==============

   Dropped, because the larger pull spreads the knee further over the corners, so both open clamp rows get worse, and 8.95 uA would miss 8.9 uA as well. No layout was drawn and no calibration was run.

3. vcm divider at twice the resistance with half the replica currents, which keeps the pull on the taps. The second stack of each replica feed and sink was taken out (the PMOS stack is kept in the layout with its gates on vdd), so each replica runs at 0.05 uA. The divider became 104 units of 1u/48.2u with taps at 24, 52 and 80, and the start-up segment 20 units of 0.5u/138.6u to keep its ratio to the divider. The unit length was set on the schematic so that the clamp current at fast_hot stayed at its old value. The bias cell was drawn again (143.2 by 158.6 um, from 124.0 by 158.6 um) and signoff/core.toml passed DRC, LVS and its spec rows. The bias_no_ties fault was still caught, with 10 LU.b violations rather than 12, because one sink row is gone. All figures below are from the extracted core on commit 2947f7e with the change in the working tree.

   ================================  =========  ==========  ==========
   figure                            corner     2947f7e     attempt 3
   ================================  =========  ==========  ==========
   supply, idd_ua (uA)               tt         9.087       8.860
   analog supply (uA)                tt         8.988       8.761
   trim code                         tt         21          20
   f0 after calibration (kHz)        tt         9.995       10.174
   passband gain (dB)                tt         0.023       -0.153
   calibration settle (ms)           tt         2.527       2.520
   bias settling, 10 us ramp (us)    slow_cold  26.9        43.8
   bias settling, 10 us ramp (us)    tt         27.0        33.1
   clamp current at 0.39 V (uA)      fast_hot   1.06        1.066
   clamp current at 0.39 V (uA)      slow_cold  0.647       0.652
   clamp leakage at 0.10 V (nA)      fast_hot   0.213       0.2145
   ================================  =========  ==========  ==========

   The calibration figures are from the calibration bench at tt (build runs named idd_base and idd_att3), the settling times from the startup bench in the core's sign-off run, and the clamp figures from clamp_dc. The 2947f7e settling and clamp figures are those recorded in Bias start-up slower with the longer divider and in the open clamp rows. The row was won with 0.14 uA to spare, but the start-up at slow_cold kept only 6 us of its 50 us row, against 23 us before, and the calibration ended one code lower with f0 1.7 % high, 0.13 kHz inside its row. On the schematic at slow_cold the start-up took 19.4 us against 13.6 us, and 16.6 us with the divider change alone, so the longer divider is most of it. Dropped, because those margins fell. Noise, ac and stability were not run.

The row stays missed at 9.087 uA. Attempt 3 shows that the divider and the replicas can give back 0.23 uA. It would need a faster start-up with the longer divider, and calibration runs at every corner to find why the search ended on another code.

Calibration stopped at slow_cold on the shorter sequence
--------------------------------------------------------
With the start step of 64 clocks and the release 50 us after 90 % of the ramp, the deck's trapezoidal integration with KLU stopped with 'timestep too small' at 0.504 ms at slow_cold (`make settings`, extracted core). Three copies of the deck were run at slow_cold with CALIBRATION_OPTIONS. Trapezoidal integration with the Sparse solver stopped at 1.574 ms at node vsrc. Gear integration with KLU finished in 41 minutes (code 1, f0 10.065 kHz, settle 2.873 ms). Trapezoidal integration with KLU and rshunt=1e12 finished in 17.5 minutes on one thread (code 1, f0 10.065 kHz, settle 2.872 ms). The deck now sets rshunt=1e12, which puts 1 Tohm from every node to ground and adds about 1 nA to idd.

Clamp bench refused under the clamp fault at fast_hot
-----------------------------------------------------
In the first CI run with the clamp fault (replica on the wrong divider tap), clamp_dc measured knees of 0.362 V at tt and 0.348 V at slow_cold but stopped at fast_hot, because its sweep for the rest conductance did not reach +1 mV across the capacitor. Rest sat at -11 mV there, the first amplifier's offset times RQ/R31, while the sweep spanned only 12 mV each way. A refusal at one corner counts as no catch. The sweep now spans about 40 mV each way, and the fault's copy gives a knee of 0.363 V at fast_hot (signoff sim of clamp_dc on the patched copy). The design's own figures did not move.

Drawings collided in the temp folder
------------------------------------
A clean-clone CI run failed because the planted fault miller_tenth could not build its layout: the kit's PCell library writes bondpad_code_pre.py into the temp folder and removes it again, and another drawing running at the same time (the faults build side by side) had removed it first. scripts/layout.py now gives each drawing a temp folder of its own. Four drawings started at once then all finished with the same cells as before.

The model held no nonlinear lock
--------------------------------
The hazard record of 2026-12-24 found no point of the model's map in the nonlinear mode, while transistor runs with the whole bias divided through the constant-gm resistor locked at an eighth of the bias at tt and a quarter at slow_cold. The model's amplifier was one pole with a slope limit and an output current limit that acted and released at once, so once the load took more than the sink, the output followed again as soon as the demand fell. On transistors the first stage is driven to the supply while the sink is short and takes microseconds to come back, and that lag holds the mode up. The amplifier model now carries the first stage's output y with its own range and the Miller capacitor, and its clamp's knee follows the replicas' bias. Its map finds the transistors' first locking scale at every corner (hazard record, The model against the transistors).

Sense sources stopped the operating point
-----------------------------------------
The first transistor map put a 0 V source in series with each amplifier's source and sink legs in its copy of the extracted amplifier. The operating point then failed, or fell back to source stepping and missed its preload, in 39 of the 168 runs, most of them at slow_cold. One of those runs converged with the plain extracted amplifier. The copy now only renames the legs, and the deck saves each device's drain current. With the bias divided, some runs still stopped on the bias cell's divider at slow_cold. More DC iterations (itl1=1000) with rshunt=1e12 let them converge. Four runs from rest at slow_cold with the whole bias at an eighth and a twelfth, clamped, still find no operating point and stay listed as failed in the map.

The small preload kicked the loop
---------------------------------
The map first checked each lock with a 30 mV preload by .ic. The operating point under .ic holds the summing nodes at vdd/2 while vcm sits a few millivolts away, so each integrator's first stage saturates (y at 0.5 V at tt, 238 uA through the .ic's conductances), and its release kicked v2 to nearly 0.4 V in the first millisecond. The small check now starts from rest with a 5 us input pulse through R_in that leaves 16 to 30 mV on the first capacitor, and the burst starts from rest too.

The clamp bench could not read the knee at a divided bias
---------------------------------------------------------
At a quarter of the whole bias clamp_dc stopped with "the clamp never passes -100 nA", because its divided amplifier ran short of sink current before the clamp carried 100 nA. The map's copy of the bench feeds the clamps' gates from the divided bias cell and runs its amplifiers and vcm from an undivided copy, and reads 0.376 and 0.366 V at tt.

The model's lock frequency at tt
--------------------------------
The model's map finds the transistors' first locking scale everywhere and every lock's amplitude within 20 %, but at the first lock at tt (whole bias at an eighth) its frequency reads 6.80 kHz against 7.34 kHz clamped and 6.61 against 7.28 kHz unclamped, and 3.94 against 4.88 kHz at a twelfth. The model's period runs 11 us long, mostly in the half where the inverter is short (85 against 77 us), with the same state at the shortage's start and end but larger slow states (v2 peaks at 0.314 against 0.287 V). Four attempts were recorded, each judged on the model's map points at tt and slow_cold:

1. The first stage's range on its net current instead of on its push and pull: 6.58 kHz at tt, an eighth, clamped. The split into push and pull gave 6.80 kHz and stays.
2. The block values measured at an eighth of the bias instead of the power laws through full and a quarter: 6.89 kHz.
3. A 10 ns step instead of 20 ns: 0.2 % on the lock.
4. The first stage's transconductance corrected for the load of the gain run. The bench takes the open-loop GBW into one core resistor as gm/C_Miller, but the second stage's gain into that load is only about 53 at full bias, 17 at a quarter and 9 at an eighth, so the fitted first stage is 4.5 % weak at full bias and about 10 % at an eighth (a fit of each summing node against its Miller current reads 14 to 17 % more transconductance on transistors than on the model at tt, an eighth). Solving the model's own nodes under that load brought every tt lock within 2.2 % except a twelfth (-9.2 %), with model_agreement met at every corner, but moved slow_cold at a quarter, clamped, to +6.8 % and -15 % in amplitude and lost the locks at a third and a quarter of the amplifiers' bias alone at slow_cold. There integrator 1 runs short against its clamp on transistors (n1 60 mV off vcm, y1 at 1.06 V) while the model's does not, so a second lag that the model lacks had hidden the first error. The change was not kept.

The model therefore stays as in attempts 1 to 3, and the frequency at the first lock at tt stays open, 7 to 9 % low.
