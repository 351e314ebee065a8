Oscillatory mode and the clamps
===============================

Two-integrator loops can sit in a stationary nonlinear oscillation, held up by the amplifiers'
saturation and slew rate while the linear poles stay in the left half-plane (Banahene, Strong,
Gadogbe, Chen and Geiger, "Vulnerability of State Variable Filter and Switched Capacitor Filters to
Self-oscillatory Mode of Operation", Section III). Neither an AC analysis nor a transient from the
operating point shows it; a preload of the capacitors or a large input burst triggers it. This note
records where the mode lives in our filter, how far the design sits from it, and what the clamps
buy the power-up calibration.

Every figure below comes from ``make hazard`` of 2026-12-24. Its model steps (fits at the three
corners, records and map) and the transistor runs at full and quarter bias ran on commit 6e3ce1f.
One transistor run failed and stopped that script, so its remaining steps ran on commit 1e73c32,
which records a failed run and goes on. The whole calibration without clamps ran by hand with the
deck that scripts/hazard_calibration.sh writes (gear integration with rshunt=1e12, see the failure
log). Model figures use the parameters that the model bench fitted at each corner on the extracted
core. Transistor figures use the extracted amplifiers, clamps and bias, except the lock checks,
which use the schematic bias cell so that its vbn diode can be widened.

Where the mode lives
--------------------

Each point of the map runs the damped filter of the model at the corner's calibrated code for
8 ms after a trigger: both capacitors preloaded to the same rail, to opposite rails, or a 0.3 V
burst of 20 cycles at 10 kHz at the input. A point is locked when the amplitude of v2 at the end is
above 20 mV and no longer falls. At every locked point a 10 mV preload is run as well; if that grows
too, the linear poles have left the left half-plane, and the lock is a linear instability, not the
nonlinear mode. The map has two parts:

- the amplifiers' bias scale, which moves GBW, slew rate and output current together as the
  transistors do, from 1 down to 0.08, at each corner, clamped and unclamped;
- the seed paper's axes at tt and full bias: slew rate from 1 down to 0.003 V/us against the
  output range from +-0.55 down to +-0.15 V about vcm, clamped and unclamped.

.. image:: images/hazard_map.png

No point of either part locked in the nonlinear mode, clamped or unclamped. On the seed paper's
axes nothing locked at all, down to a slew rate of 0.003 V/us (a 270th of the model's at tt) and a
range of +-0.15 V, which is the largest reduction tried. On the bias axis the filter locks only
where the bias is so low that the amplifiers' excess phase at 10 kHz outweighs the damping, so the
10 mV preload grows as well:

.. list-table::
   :header-rows: 1

   * - corner
     - first lock, clamped
     - first lock, unclamped
     - margin
     - clamp knee
     - slew bites at
     - sink current bites at
     - range ends at
   * - tt
     - 0.12, linear
     - 0.12, linear
     - 8.3
     - 0.297 V
     - 13 V
     - 1.6 V
     - 0.59 V
   * - slow_cold
     - 0.15, linear
     - 0.15, linear
     - 6.7
     - 0.289 V
     - 5.7 V
     - 1.2 V
     - 0.54 V
   * - fast_hot
     - none down to 0.08
     - none down to 0.08
     - above 12
     - 0.292 V
     - 24 V
     - 2.0 V
     - 0.65 V

The margin is the ratio of our operating point (bias scale 1) to the first bias scale that locks.
The last three columns give the amplitude of v2 about vcm at which each of the amplifiers' own
limits begins to bite at 10 kHz: the slew rate over 2 pi f0, the sink current times R over root 2
(the output stage carries its integrator's input current and its load, in quadrature), and the
output range. At every corner the slew rate and the sink current would bite only beyond the rails,
so the only limit in reach is the range, and the clamps hold the loop near 0.25 V, well inside it.
At and below the first lock the filter oscillates with 0.09 to 0.24 V of v2, or the unclamped one
is held at a rail without crossing (marked in the map).

Transistor checks
~~~~~~~~~~~~~~~~~

The map was checked on transistors at tt and slow_cold, at bias scales 1, 1/4 and 1/10 (the
amplifiers' vbn diode made 4 and 10 times wider in a copy of the bias cell), with the clamps and
without, each after a preload to opposite rails and after a 10 mV preload, for 8 ms. The figures
are the highest and lowest v2 about vcm in the last millisecond.

.. list-table::
   :header-rows: 1

   * - corner, bias
     - clamped, rails
     - clamped, 10 mV
     - unclamped, rails
     - unclamped, 10 mV
     - model at that scale
   * - tt, 1
     - at rest (0.14 mV)
     - at rest (0.14 mV)
     - at rest (0.14 mV)
     - at rest (0.14 mV)
     - decays
   * - tt, 1/4
     - at rest (0.13 mV)
     - at rest (0.13 mV)
     - at rest (0.13 mV)
     - at rest (0.13 mV)
     - decays
   * - tt, 1/10
     - held at +293 mV
     - held at +293 mV
     - held at +597 mV
     - held at +597 mV
     - locked, linear
   * - slow_cold, 1
     - at rest (0.04 mV)
     - at rest (0.04 mV)
     - at rest (0.04 mV)
     - at rest (0.04 mV)
     - decays
   * - slow_cold, 1/4
     - oscillates, +287 to -254 mV
     - oscillates, +287 to -254 mV
     - held at +538 mV
     - run stopped (timestep too small at 20 ns)
     - decays
   * - slow_cold, 1/10
     - held at +251 mV
     - held at +251 mV
     - held at +538 mV
     - held at +538 mV
     - locked, linear

The transistors agree with the model that the filter at full bias returns to rest from any preload,
with or without its clamps, and that it is unstable at a tenth of its bias. There the small preload
ends where the large one does, so that is a linear instability too; the transistors hold v2 at the
clamp or at the rail rather than oscillate. At slow_cold and a quarter of the bias the transistors
are already unstable while the model still decays; the model's first lock there is at 0.15. The
model's margin at slow_cold is therefore optimistic, and the transistors' lies between 1 and 4. The
model's amplifier is a single pole with a slew limit and a current-limited output, and it misses
the extra phase that the transistors' second stage loses at a quarter of its bias in the cold.

What the clamps buy the calibration
-----------------------------------

During a trial the loop runs undamped until it reaches its limits. With the clamps those are the
knees, about 0.25 V of v2, where the amplifiers are still linear. Without them the loop grows into
the rails and runs slow. The undamped loop at the code each corner calibrated to, kicked once and
read early while small and late once grown (frequency in kHz, amplitude of v2):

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
     - 9.983 at 60 mV
     - 9.975 at 251 mV (-0.07 %)
     - 9.983 at 60 mV
     - 9.453 at 602 mV (-5.3 %)
   * - tt, 21
     - transistors
     - 9.932 at 58 mV
     - 9.925 at 262 mV (-0.07 %)
     - 9.932 at 59 mV
     - 9.292 at 596 mV (-6.4 %)
   * - slow_cold, 1
     - model
     - 10.048 at 86 mV
     - 10.041 at 239 mV (-0.08 %)
     - 10.048 at 86 mV
     - 9.482 at 542 mV (-5.6 %)
   * - slow_cold, 1
     - transistors
     - 9.980 at 81 mV
     - 9.973 at 252 mV (-0.07 %)
     - run stopped
     - run stopped
   * - fast_hot, 60
     - model
     - 10.030 at 39 mV
     - 10.024 at 254 mV (-0.06 %)
     - 10.030 at 39 mV
     - 9.496 at 663 mV (-5.3 %)
   * - fast_hot, 60
     - transistors
     - 9.976 at 37 mV
     - 9.988 at 264 mV (+0.12 %)
     - 9.977 at 37 mV
     - 9.451 at 653 mV (-5.3 %)

The unclamped transistor loop at slow_cold stopped with an ngspice error, recorded by make hazard.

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
     - 10.121 kHz
     - 20
     - 10.183 kHz (+0.6 %)
   * - slow_cold
     - model
     - 1
     - 9.966 kHz
     - 0
     - 10.358 kHz (+3.9 %)
   * - fast_hot
     - model
     - 60
     - 10.417 kHz
     - 56
     - 10.486 kHz (+0.7 %)

The clamped transistor figure is from the sign-off run of commit b89e7c1 (calibration bench, tt).
Without the clamps the transistors at tt take code 20, settle in 3.109 ms, pass a 10 kHz tone at
-0.119 dB and leave cal_err low, so the filter still works, but f0 lies 1.8 % higher. At slow_cold
the model's unclamped f0 of 10.36 kHz would miss the specification's 9.7 to 10.3 kHz. The model's
damped f0 reads high at fast_hot (10.42 kHz against 10.04 kHz on transistors) because its single-pole
amplifiers do not carry the transistors' excess phase at 2.3 MHz of GBW; its undamped frequency,
which the logic measures, agrees with the transistors within 0.9 % at every corner.

Recovery with and without the clamps
------------------------------------

The recovery bench at tt on the extracted core, input at signal ground and the capacitors preloaded
to +vdd/2 and -vdd/2, settles within 10 mV of rest in 0.486 ms with the clamps and 0.696 ms without
them. The mode is not triggered without the clamps either, as the map says.
