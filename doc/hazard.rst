Oscillatory mode and the clamps
===============================

Two-integrator loops can sit in a stationary nonlinear oscillation, held up by the amplifiers'
saturation and slew rate while the linear poles stay in the left half-plane (Banahene, Strong,
Gadogbe, Chen and Geiger, "Vulnerability of State Variable Filter and Switched Capacitor Filters to
Self-oscillatory Mode of Operation", Section III). Neither an AC analysis nor a transient from the
operating point shows it; a preload of the capacitors or a large input burst triggers it. This note
records where the mode lives in our filter, what holds it up, how far the design sits from it, and
what the clamps buy the power-up calibration.

Where the mode lives
--------------------

The transistor map runs the filter at the code each corner calibrated to (21 at tt, 1 at slow_cold,
60 at fast_hot, sign-off run of commit b89e7c1) with its bias divided in a copy of the netlist, for
8 ms after a trigger. The bias is divided in two ways: the whole bias, through a constant-gm
resistor K times longer, and the amplifiers' bias alone, through a vbn diode K times wider, which
leaves the clamp replicas at full bias. K runs over 1, 2, 3, 4, 6, 8 and 12, at tt, slow_cold and
fast_hot, with the clamps and without. The triggers are both capacitors preloaded to opposite rails
and a 0.5 V burst of 20 cycles at 10 kHz at the input, which starts from rest. A point is

- locked when v2 crosses vcm in the last millisecond with more than 20 mV of amplitude and has not
  fallen since the millisecond before,
- held when v2 stays more than 20 mV off vcm without crossing,
- and decays otherwise.

At every point that locks or holds, the filter is also started from rest by a 5 us input pulse that
leaves 16 to 30 mV on the first capacitor. If that grows too, the poles have left the left
half-plane and the point is a linear instability rather than the nonlinear mode. The knee is taken
at each scale by the clamp bench, with the clamps' gates from the divided bias cell and the
bench's amplifiers on an undivided copy, because the divided amplifiers run short of sink current
before the clamp passes 100 nA. The amplifiers and clamps are the extracted netlists, the bias
cell is its schematic, and each amplifier's output legs are named in the copy so that their
currents can be saved. A 0 V source in series with them stopped the operating point at slow_cold.

The runs below are ``make hazard``'s transistor map (``python3 scripts/hazard_map.py transistors``)
of 2026-12-25 on commit 1136d91, 239 runs in 17 minutes on six workers. The first lock going down in
bias, with the margin as the ratio of the full bias to that scale:

.. list-table::
   :header-rows: 1

   * - corner, bias divided
     - first lock, clamped
     - first lock, unclamped
     - margin, clamped and unclamped
   * - tt, whole bias
     - 1/8, 278 mV at 7.34 kHz
     - 1/8, 280 mV at 7.28 kHz
     - 8 and 8
   * - slow_cold, whole bias
     - 1/4, 299 mV at 8.60 kHz
     - 1/4, 383 mV at 7.35 kHz
     - 4 and 4
   * - fast_hot, whole bias
     - none down to 1/12
     - none down to 1/12
     - above 12 and above 12
   * - tt, amplifiers' bias alone
     - 1/6, 249 mV at 6.17 kHz
     - 1/6, 281 mV at 5.28 kHz (burst)
     - 6 and 6
   * - slow_cold, amplifiers' bias alone
     - 1/3, 254 mV at 8.68 kHz
     - 1/3, 387 mV at 6.26 kHz
     - 3 and 3
   * - fast_hot, amplifiers' bias alone
     - 1/12, 174 mV at 6.29 kHz
     - 1/12, 178 mV at 6.13 kHz (burst)
     - 12 and 12

Amplitudes are v2 about vcm, half its peak-to-peak swing. The clamps do not move the border at any
corner. With the whole bias divided, slow_cold at a quarter is the nonlinear mode proper, since the
30 mV start decays there while both triggers lock. At tt an eighth is already linearly unstable on
the extracted amplifiers, because the 30 mV start grows there, slowly, from 35 to 54 mV of v2 over
8 ms with and without the clamps. With the amplifiers' bias alone divided every lock is linear as
well. The wider diode divides the amplifiers' current by more than K: their sinks carry 9.5, 4.5
and 16 times less than at full bias at the first locks at tt, slow_cold and fast_hot, against 7.2
and 3.8 times less at the whole-bias locks, so in current the border lies lower with the knee at
its full-bias place. Below the first lock the filter either locks at a lower frequency (4.4 to 5.9
kHz from a sixth to a twelfth of the whole bias) or is held off rest, near the clamps' knee with
them and near a rail without them. Four runs at slow_cold with the whole bias at an eighth and a
twelfth, clamped, failed because no operating point at rest was found (gmin and source stepping
failed), so their burst and 30 mV start are missing.

Each lock has every amplifier's sink fully used at its peak: the source legs' current falls to
zero (0 to 3 % of the sink current left). The knee moves outward as the whole bias falls, because
the replica currents that pull the divider taps toward vcm fall with it:

.. list-table::
   :header-rows: 1

   * - whole bias
     - knee at tt (V)
     - knee at slow_cold (V)
     - knee at fast_hot (V)
   * - 1
     - +0.301, -0.297
     - +0.289, -0.289
     - +0.300, -0.292
   * - 1/2
     - +0.345, -0.339
     - +0.324, -0.323
     - +0.356, -0.345
   * - 1/4
     - +0.376, -0.366
     - +0.349, -0.345
     - +0.393, -0.376
   * - 1/8
     - +0.400, -0.385
     - +0.370, -0.362
     - +0.422, -0.395
   * - 1/12
     - +0.414, -0.392
     - +0.381, -0.369
     - +0.437, -0.401

With the amplifiers' bias alone divided the knee reads the same as at full bias to 0.01 mV.
Point by point, the map reads as below (tables written by scripts/hazard_record.py from that run).
Amplitudes are in mV about vcm, and the last column gives each amplifier's sink current left at
its peak after the opposite-rail preload (integrator 1, integrator 2 and inverter, clamped and
unclamped).

The whole bias divided:

.. list-table::
   :header-rows: 1

   * - corner, bias
     - knee +, - (V)
     - clamped, rails
     - clamped, burst
     - unclamped, rails
     - unclamped, burst
     - sink left at the peak, rails (%)
   * - tt, 1/1
     - 0.301, 0.297
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - tt, 1/2
     - 0.345, 0.339
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - tt, 1/3
     - 0.364, 0.356
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - tt, 1/4
     - 0.376, 0.366
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - tt, 1/6
     - 0.390, 0.378
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - tt, 1/8
     - 0.400, 0.385
     - locked, 278 mV at 7.34 kHz, 30 mV start grows
     - locked, 278 mV at 7.34 kHz, 30 mV start grows
     - locked, 280 mV at 7.28 kHz, 30 mV start grows
     - locked, 280 mV at 7.28 kHz, 30 mV start grows
     - 0/0/0, 0/0/0
   * - tt, 1/12
     - 0.414, 0.392
     - locked, 277 mV at 4.88 kHz, 30 mV start grows
     - locked, 277 mV at 4.89 kHz, 30 mV start grows
     - held at +591 mV, 30 mV start grows
     - locked, 281 mV at 4.75 kHz, 30 mV start grows
     - 0/0/0, 73/197/0
   * - slow_cold, 1/1
     - 0.289, 0.289
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - slow_cold, 1/2
     - 0.324, 0.323
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - slow_cold, 1/3
     - 0.340, 0.337
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - slow_cold, 1/4
     - 0.349, 0.345
     - locked, 299 mV at 8.60 kHz, 30 mV start decays
     - locked, 299 mV at 8.60 kHz, 30 mV start decays
     - locked, 383 mV at 7.35 kHz, 30 mV start decays
     - locked, 384 mV at 7.35 kHz, 30 mV start decays
     - 0/0/0, 0/0/0
   * - slow_cold, 1/6
     - 0.362, 0.356
     - locked, 325 mV at 5.94 kHz, 30 mV start grows
     - locked, 325 mV at 5.94 kHz, 30 mV start grows
     - locked, 389 mV at 4.69 kHz, 30 mV start grows
     - locked, 389 mV at 4.69 kHz, 30 mV start grows
     - 0/0/0, 0/0/0
   * - slow_cold, 1/8
     - 0.370, 0.362
     - locked, 309 mV at 4.43 kHz, 30 mV start decays
     - run failed
     - held at +535 mV, 30 mV start grows
     - held at +535 mV, 30 mV start grows
     - 0/0/0, 90/184/0
   * - slow_cold, 1/12
     - 0.381, 0.369
     - held at +359 mV, 30 mV start decays
     - run failed
     - held at +534 mV, 30 mV start grows
     - held at +534 mV, 30 mV start grows
     - 47/223/0, 42/211/0
   * - fast_hot, 1/1
     - 0.300, 0.292
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - fast_hot, 1/2
     - 0.356, 0.345
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - fast_hot, 1/3
     - 0.379, 0.365
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - fast_hot, 1/4
     - 0.393, 0.376
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - fast_hot, 1/6
     - 0.411, 0.389
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - fast_hot, 1/8
     - 0.422, 0.395
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - fast_hot, 1/12
     - 0.437, 0.401
     - decays
     - decays
     - decays
     - decays
     - 100/100/99, 100/100/99

The amplifiers' bias alone divided:

.. list-table::
   :header-rows: 1

   * - corner, bias
     - knee +, - (V)
     - clamped, rails
     - clamped, burst
     - unclamped, rails
     - unclamped, burst
     - sink left at the peak, rails (%)
   * - tt, 1/1
     - 0.301, 0.297
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - tt, 1/2
     - 0.301, 0.297
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - tt, 1/3
     - 0.301, 0.297
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - tt, 1/4
     - 0.301, 0.297
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - tt, 1/6
     - 0.301, 0.297
     - locked, 249 mV at 6.17 kHz, 30 mV start grows
     - locked, 250 mV at 6.17 kHz, 30 mV start grows
     - held at +597 mV, 30 mV start grows
     - locked, 281 mV at 5.28 kHz, 30 mV start grows
     - 0/0/0, 80/192/0
   * - tt, 1/8
     - 0.301, 0.297
     - locked, 227 mV at 3.14 kHz, 30 mV start grows
     - locked, 227 mV at 3.14 kHz, 30 mV start grows
     - held at +598 mV, 30 mV start grows
     - held at +598 mV, 30 mV start grows
     - 0/0/0, 0/232/0
   * - tt, 1/12
     - 0.301, 0.297
     - held at +282 mV, 30 mV start grows
     - held at +282 mV, 30 mV start grows
     - held at +597 mV, 30 mV start grows
     - held at +597 mV, 30 mV start grows
     - 0/285/0, 0/287/0
   * - slow_cold, 1/1
     - 0.289, 0.289
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - slow_cold, 1/2
     - 0.289, 0.289
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - slow_cold, 1/3
     - 0.289, 0.289
     - locked, 254 mV at 8.68 kHz, 30 mV start grows
     - locked, 254 mV at 8.68 kHz, 30 mV start grows
     - locked, 387 mV at 6.26 kHz, 30 mV start grows
     - locked, 387 mV at 6.26 kHz, 30 mV start grows
     - 0/1/0, 0/0/0
   * - slow_cold, 1/4
     - 0.289, 0.289
     - locked, 270 mV at 5.55 kHz, 30 mV start grows
     - locked, 270 mV at 5.55 kHz, 30 mV start grows
     - held at +538 mV, 30 mV start grows
     - held at +538 mV, 30 mV start grows
     - 0/0/0, 92/182/0
   * - slow_cold, 1/6
     - 0.289, 0.289
     - decays
     - decays
     - held at +538 mV, 30 mV start grows
     - held at +538 mV, 30 mV start grows
     - 0/0/0, 0/236/0
   * - slow_cold, 1/8
     - 0.289, 0.289
     - held at +265 mV, 30 mV start grows
     - held at +265 mV, 30 mV start grows
     - held at +538 mV, 30 mV start grows
     - held at +538 mV, 30 mV start grows
     - 0/282/0, 0/277/0
   * - slow_cold, 1/12
     - 0.289, 0.289
     - held at +237 mV, 30 mV start grows
     - held at +237 mV, 30 mV start grows
     - held at +485 mV, 30 mV start grows
     - held at +490 mV, 30 mV start grows
     - 0/318/0, 0/346/0
   * - fast_hot, 1/1
     - 0.300, 0.292
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - fast_hot, 1/2
     - 0.300, 0.292
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - fast_hot, 1/3
     - 0.300, 0.292
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - fast_hot, 1/4
     - 0.300, 0.292
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - fast_hot, 1/6
     - 0.300, 0.292
     - decays
     - decays
     - decays
     - decays
     - 100/100/100, 100/100/100
   * - fast_hot, 1/8
     - 0.300, 0.292
     - decays
     - decays
     - decays
     - decays
     - 99/100/99, 99/100/99
   * - fast_hot, 1/12
     - 0.300, 0.292
     - locked, 174 mV at 6.29 kHz, 30 mV start grows
     - locked, 174 mV at 6.30 kHz, 30 mV start grows
     - held at +656 mV, 30 mV start grows
     - locked, 178 mV at 6.13 kHz, 30 mV start grows
     - 2/3/1, 5/228/1

.. image:: images/hazard_map.png

What holds the mode up
----------------------

.. image:: images/hazard_cycle.png

The plot shows one period of v2 at the first clamped lock at tt (whole bias at an eighth) and at
slow_cold (a quarter). In both, the inverter is the first to run short as v2 rises, and it stays
short longest. As v2 rises past about 0.12 V, the inverter's sink (0.31 uA at tt, 0.32 uA at
slow_cold) can no longer carry the current of R33 and R31, whose far ends sit on virtual grounds.
Its source legs turn off, its first stage drives y to the supply, and the Miller node z follows y
within a few millivolts, so the output is left to the sink alone. v3 then stays flat near -0.11 V
at tt (-0.16 V at slow_cold) for 54 us of the 136 us period (42 of 116 us at slow_cold), while its
summing node n3 leaves vcm by up to 92 mV. When v2 turns down, y comes off the supply within about
8 us and v3 swings through late. Integrator 2 runs short the same way near its negative peak (22 us
at tt, 10 us at slow_cold), and integrator 1 after it (32 and 24 us). Each amplifier thus spends
part of every cycle with its first stage saturated and its Miller capacitor held, and we read the
lag this adds on the way back as what makes up for the damping of RQ, since the model, which
carries that lag through its node y, locks at the same scales. The amplitude is set by where the
sinks run short, not by the clamps, which stay below their 100 nA knee all the way (1.7 nA at most
at tt, 29 nA at slow_cold), because at these scales the knee has moved out to 0.40 V and 0.35 V
while the capacitors swing 0.29 and 0.30 V.

The amplifiers' bias alone at an eighth at tt behaves differently: the 30 mV start grows within
half a millisecond into a 3.1 kHz oscillation of 227 mV, the same as after both triggers, so there
the rest state itself is unstable, and what it grows into runs at a third of f0 with every sink
used up.

The model against the transistors
---------------------------------

The model's map runs the same grid on the real-number model at the parameters that ``make
hazard``'s model step fitted at each corner on the extracted core (commit 1ae0af1), 8 ms on a
20 ns step, with the same two triggers and, at every lock, a 30 mV preload of the first capacitor.
With the whole bias divided, both of the model's scales (amplifiers and replicas) are 1/K, because
the model bench fits its laws on exactly that variant, at full and at a quarter of the bias. With
the amplifiers' bias alone divided, the replicas stay at full bias and the amplifiers run at the
scale at which the model's sink carries what the transistors' sinks carried at that point, since
the wider diode divides their current by more than K. Those sink currents are the only figures the
model's map takes from the transistor map. The map above shows both, and ``python3
scripts/hazard_map.py model`` of 2026-12-25 on commit 1ae0af1 made the model's half (228 runs in
18 minutes on six workers, 168 points and 60 small starts).

The first locking scale agrees at every corner and both ways, with and without the clamps (12 of
12, the criterion being one step of the grid). The amplitude agrees within 20 % at every one of the
30 transistor locks, from -5 to +9 %. The frequency agrees within 5 % at 17 of them, among them
every lock at slow_cold a quarter and a third, at fast_hot and with the amplifiers' bias alone at
a sixth at tt, clamped. It is low at tt with the whole bias divided and below the first lock:

.. list-table::
   :header-rows: 1

   * - point
     - transistors
     - model
     - frequency
   * - tt, whole bias 1/8, clamped
     - 278 mV, 7.34 kHz
     - 298 mV, 6.80 kHz
     - -7.4 %
   * - tt, whole bias 1/8, unclamped
     - 280 mV, 7.28 kHz
     - 306 mV, 6.61 kHz
     - -9.2 %
   * - tt, whole bias 1/12, clamped
     - 277 mV, 4.88 kHz
     - 294 mV, 3.94 kHz
     - -19 %
   * - slow_cold, whole bias 1/6, unclamped
     - 389 mV, 4.69 kHz
     - 425 mV, 3.82 kHz
     - -19 %
   * - slow_cold, whole bias 1/8, clamped
     - 309 mV, 4.43 kHz
     - 312 mV, 4.21 kHz
     - -5.1 %
   * - tt, amplifiers' bias alone 1/6, unclamped, burst
     - 281 mV, 5.28 kHz
     - 305 mV, 4.92 kHz
     - -6.7 %
   * - tt, amplifiers' bias alone 1/8, clamped
     - 227 mV, 3.14 kHz
     - 229 mV, 3.33 kHz
     - +5.9 %

At tt with the whole bias at a twelfth, unclamped, the burst ends locked on transistors (281 mV at
4.75 kHz) and held at +595 mV on the model; after the opposite-rail preload both are held. The
frequency at the first lock at tt is therefore the one figure of the model's map that misses, by
7 to 9 %. The failure log (The model's lock frequency at tt) traces most of it to the first
stage's transconductance, which the model bench reads from a loaded open loop and so fits 4.5 %
weak at full bias and about 10 % at an eighth. Correcting that alone moved slow_cold out of
agreement, where a lag that the model also lacks had hidden it, so the fit was left as it is. The model's own 30 mV start grows or
holds wherever the transistors' does and decays wherever theirs decays, at every lock where both
ran. Below the first lock the two maps differ at one point, slow_cold with the amplifiers' bias
alone at a sixth, clamped, where the model locks and the transistors decay.

What the clamps buy the calibration
-----------------------------------

During a trial the loop runs undamped until it reaches its limits. With the clamps those are the
knees, about 0.25 V of v2, where the amplifiers are still linear. Without them the loop grows into
the rails and runs slow. The undamped loop at the code each corner calibrated to, kicked once and
read early while small and late once grown (frequency in kHz, amplitude of v2). Model rows come
from ``make hazard``'s model records of 2026-12-25 (``python3 scripts/hazard_map.py records``, on
the parameters of its model step, commit 1ae0af1), transistor rows from ``make hazard`` of
2026-12-24 on commit 1e73c32, whose circuits the later commits leave as they are:

.. list-table::
   :header-rows: 1

   * - corner, code
     - source
     - clamped, early
     - clamped, late
     - unclamped, early
     - unclamped, late
   * - tt, 21
     - model
     - 9.977 at 61 mV
     - 9.969 at 252 mV (-0.08 %)
     - 9.977 at 61 mV
     - 9.308 at 598 mV (-6.7 %)
   * - tt, 21
     - transistors
     - 9.932 at 58 mV
     - 9.925 at 262 mV (-0.07 %)
     - 9.932 at 59 mV
     - 9.292 at 596 mV (-6.4 %)
   * - slow_cold, 1
     - model
     - 10.038 at 87 mV
     - 10.030 at 241 mV (-0.08 %)
     - 10.038 at 88 mV
     - 9.179 at 539 mV (-8.6 %)
   * - slow_cold, 1
     - transistors
     - 9.980 at 81 mV
     - 9.973 at 252 mV (-0.07 %)
     - run stopped
     - run stopped
   * - fast_hot, 60
     - model
     - 10.025 at 39 mV
     - 10.019 at 255 mV (-0.06 %)
     - 10.025 at 40 mV
     - 9.423 at 658 mV (-6.0 %)
   * - fast_hot, 60
     - transistors
     - 9.976 at 37 mV
     - 9.988 at 264 mV (+0.12 %)
     - 9.977 at 37 mV
     - 9.451 at 653 mV (-5.3 %)

The unclamped transistor loop at slow_cold stopped with an ngspice error, recorded by make hazard.
The model's unclamped loop at tt now lands within 0.2 % of the transistors' once grown, where the
single-pole model of 2026-12-24 read 9.453 kHz against 9.292 kHz.

A code found on the slow loop leaves f0 high. Whole calibrations from power-up, with the clamps
and without:

.. list-table::
   :header-rows: 1

   * - corner
     - source
     - code, clamped
     - f0 after trim, clamped
     - code, unclamped
     - f0 after trim, unclamped
   * - tt
     - transistors
     - 21
     - 9.995 kHz
     - 20
     - 10.174 kHz (+1.8 %)
   * - tt
     - model
     - 21
     - 10.113 kHz
     - 20
     - 10.287 kHz (+1.7 %)
   * - slow_cold
     - model
     - 1
     - 9.977 kHz
     - 0
     - 10.350 kHz (+3.7 %)
   * - fast_hot
     - model
     - 60
     - 10.327 kHz
     - 57
     - 10.618 kHz (+2.8 %)

The clamped transistor figure is from the sign-off run of commit b89e7c1 (calibration bench, tt),
and the unclamped one from make hazard of 2026-12-24. Without the clamps the transistors at tt take
code 20, settle in 3.109 ms, pass a 10 kHz tone at -0.119 dB and leave cal_err low, so the filter
still works, but f0 lies 1.8 % higher. At slow_cold the model's unclamped f0 of 10.35 kHz would miss
the specification's 9.7 to 10.3 kHz. The model's damped f0 reads high at fast_hot (10.33 kHz against
10.04 kHz on transistors) because it carries less of the amplifiers' excess phase near 10 kHz than
the transistors; its undamped frequency, which the logic measures, agrees with the transistors
within 0.8 % at every corner (model bench).

Recovery with and without the clamps
------------------------------------

The recovery bench at tt on the extracted core, input at signal ground and the capacitors preloaded
to +vdd/2 and -vdd/2, settles within 10 mV of rest in 0.486 ms with the clamps and 0.696 ms without
them (make hazard of 2026-12-24). At full bias the mode is not triggered without the clamps either,
as the map says.
