Real-number model
=================

The model (``model/*.sv``, top module ``biquad_model``) is a SystemVerilog description of the filter with
its calibration switches, written so that the calibration logic can run against it in Icarus and so
that long records, which would take hours on transistors, take seconds. It has one module a block,
and every node moves on one fixed time step (``STEP_S``, 10 ns unless a bench sets another). On each
step the modules first take their currents and slopes from the node voltages of the last step (at
the half step), and then the nodes move (on the full step). Between blocks the currents are those of
the last step. Within a block the nodes are solved together.

Blocks and equations
--------------------

``amplifier`` is the two-stage Miller OTA with the first stage's output y and the Miller node z as
nodes of its own, because the mode's border lies where an amplifier's class-A sink runs short and
y has to come back from its rail. The input pair steers its tail current between the mirror, which
pushes into y, and the pair's own side, which pulls out of it:

    push = I_fall (1 - t) / 2,   pull = I_rise (1 + t) / 2,   t = tanh((v+ - v-) / V_in + u_0)

Here I_rise and I_fall are the tail current each way (``SLEW_RISE_V_S`` and ``SLEW_FALL_V_S`` times
``C_MILLER_F``), u_0 balances push and pull at rest, and V_in gives the first stage its
transconductance 2 pi GBW C_MILLER. Each half fades as its device leaves saturation at an edge of
y's range, the push by exp(-(``Y_HIGH_V`` - y) / U_T) and the pull by exp(-(y - ``Y_LOW_V``) / U_T),
with U_T the corner's thermal voltage (``THERMAL_V``). At the upper rail the pull therefore still
acts while the push has nothing left, and y leaves the rail before the input has come back to
vcm, as the transistors do. Node y also carries ``C_Y_F`` to ground, the first stage's output
conductance ``G_Y_S`` towards its rest level, and ``R_ZERO_OHM`` to z, and ``C_MILLER_F`` ties z to
the output. The PMOS second stage follows

    i_2 = SECOND_SPEC_A ln^2(1 + exp((vdd - y - SECOND_THRESHOLD_V) / (2 SECOND_SLOPE_V)))

which is exponential in vdd - y in weak inversion and square-law far above it. The sink is a fixed
current with the pull of its drain, ``I_SINK_A`` (1 + (v - vcm) / ``SINK_EARLY_V``). Near
``V_OUT_HIGH`` and ``V_OUT_LOW`` the second stage and the sink fade as the first stage does at y's
edges, and the output node has its own ``C_OUTPUT_F``. The output's current limit is what these
nodes give. Once the load needs more than the sink, the first stage drives y to its upper rail and
the second stage is off, and when the demand reverses, y must come down through ``C_Y_F`` and
``C_MILLER_F`` on the tail current before the output follows again. At rest the second stage carries
the sink current, which fixes y's rest level.

``BIAS_SCALE`` s moves the amplifiers' currents by their own power laws: the tail as
s^``TAIL_POWER``, the first stage's transconductance as s^``GBW_POWER``, ``G_Y_S`` as
s^``G_Y_POWER`` and the sink, and with it the second stage's quiescent current, as
s^``SINK_POWER``. The bottom of y's range moves by ``Y_LOW_DECADE_V`` a decade of s. The second
stage's law is a property of its device and does not move.

Each step, the amplifier hands its host (integrator or inverter) the current it delivers into the
output as a linear function of the step's change of output and inverting input. The host solves its
output and summing node together with that, and the amplifier then moves y and z. The step is
backward Euler with the laws linearised at its start, which holds at 10 ns and at 20 ns: the
undamped loop moves by 0.014 % at code 0 between the two, and the lock at an eighth of the bias at
tt by 0.2 %.

``clamp`` passes 100 nA at its knee on each side and one decade more for every
``CLAMP_DECADE_*_V``:

    i = 100 nA 10^((v - knee_pos) / DECADE_POS) - 100 nA 10^((-v - knee_neg) / DECADE_NEG)

where v is the output less the summing node. Each side's gate comes from a replica that carries the
replica current from a divider tap, and that current pulls the tap towards vcm. At a replica share
r = ``REPLICA_SCALE``^``CLAMP_REPLICA_POWER`` of the full-bias current the pull falls in proportion,
and the side passes r times as much at the tap, so the knee moves outward to

    knee = CLAMP_KNEE_V + CLAMP_PULL_V (1 - r) - CLAMP_DECADE_V log10(r)

Above 10 uA a side goes on with the conductance it has there, since the devices are then leaving
weak inversion, which keeps a preload to the rails finite. The host takes the clamp's conductance
into its step as it takes the amplifier's.

``REPLICA_SCALE`` is the replicas' share of their bias. Dividing the whole bias through the
constant-gm resistor moves both scales, and dividing only the amplifiers' bias through a wider vbn
diode moves ``BIAS_SCALE`` alone.

``integrator`` holds the amplifier, the trim capacitance C = C_FIXED + code C_LSB and the clamp
between its output and summing node, with ``C_SUM_F`` from the summing node to ground and the load
on its output. A change of code shares the charge of the bits that stay selected with the new
capacitance, since an unselected bit is shorted and holds none.

``inverter`` is the third amplifier with R23 and R33, its output and summing node solved together.
Its output node carries the lead capacitor to the first summing node, counted as capacitance to
ground because that node hardly moves.

``comparator`` compares v2 with vcm plus its offset, with ``CMP_HYST_V`` of hysteresis, and its
output follows after ``CMP_DELAY_S``. Disabled, its output is low.

``switches`` closes R_in and R_Q on the first summing node, and R_neg from v3 onto the second, as the
logic asks. Their on-resistance is a few kilohms against megohms and is left out. A kick edge puts
``C_KICK_F`` times its step onto the second summing node.

Parameters
----------

The model bench (benches/model.py) fits every parameter from block simulations at the corner it
runs, on the extracted amplifiers, clamps and bias, and writes them to model_parameters.txt in its
run folder, where ``make hazard`` takes them. It runs the amplifier and clamp blocks twice, on the
extracted bias cell and on a copy of it in the bench's deck whose constant-gm resistor is four
times longer, and fits each law against the bias scale through the two.

=====================================  ==========================================================
figure                                 block run
=====================================  ==========================================================
R, R_ZERO, output range                operating point; one core resistor and one nulling resistor
C_FIXED, C_LSB, summing node, lead     AC at 10 kHz of the trim arrays, amplifier input and clamp
I_SINK, SINK_EARLY                     output held at vcm and then swept 0.3 V each way, input
                                       overdriven downward
second stage                           the amplifier with y brought out as a pin, y swept with the
                                       output at vcm, least squares on the logarithm of the current
                                       from a fiftieth of the sink current up to y's lower edge
C_Y, G_Y, C_MILLER, C_OUTPUT           AC at 10 kHz at rest, a current into y with the output on
                                       1 F, and into the output with y on 1 F
GBW, A0                                open loop with one core resistor, AC at 100 kHz and 1 Hz
slew, y's range                        open loop with 0.1 pF, a 0.15 V differential step about vcm
                                       down to the lower rail and then up
clamp knee, decade, replica current    clamp swept with its summing node at vcm, and read where the
                                       output reaches each replica's tap
=====================================  ==========================================================

The open loop's slope falls a little short of the whole tail current, because its step leaves the
pair about 3 % short of fully steered. The bench takes I tanh(0.15 V gm / I) = C_MILLER times the
slope for the tail current I, and the slew parameters are that current over ``C_MILLER_F``. The
model keeps the full-bias Miller capacitor at every scale, so the tail's law carries the slew and
the transconductance's law the GBW. The pull that sets the knee's law is the one that puts the
quarter-bias knee where that run finds it. The taps themselves move by a little more (the taps'
pull below), because between the replica current and 100 nA the clamp's slope is steeper than its
decade above the knee.

The fitted values of ``make hazard``'s model step of 2026-12-25 (``signoff sim signoff/biquad.toml
model --corner tt,slow_cold,fast_hot -j 3`` on commit 1ae0af1) are, at full bias:

====================================  =============  =============  =============
parameter                             tt             slow_cold      fast_hot
====================================  =============  =============  =============
R (Mohm)                              1.000          1.391          0.655
C_FIXED (pF), C_LSB (fF)              9.90, 280      10.89, 308     8.91, 252
summing node, at the centred code     247 fF         160 fF         438 fF
GBW (MHz)                             1.334          0.757          2.345
A0 (dB)                               78.2           78.9           74.9
open-loop slope, rise, fall (V/us)    0.620, 0.614   0.296, 0.292   1.351, 1.354
slew, rise, fall (V/us)               0.646, 0.638   0.301, 0.297   1.501, 1.506
tail current, rise, fall (uA)         0.445, 0.440   0.225, 0.222   0.948, 0.952
Miller capacitor (fF)                 690            749            632
nulling resistor (kohm)               146            203            95.8
y capacitance (fF), conductance (nS)  145, 17.5      137, 10.4      156, 39.4
y's range (V)                         0.327, 1.199   0.221, 1.080   0.437, 1.318
output node (fF)                      63             68             55
second stage: spec (uA)               2.71           2.24           3.29
second stage: threshold (V)           0.333          0.405          0.245
second stage: slope (mV)              27.8           23.4           33.2
sink current (uA)                     2.24           1.23           4.38
sink's early voltage (V)              2.02           1.59           2.75
source current, output at vcm (uA)    194            155            236
clamp knee, positive, negative (V)    0.301, 0.297   0.289, 0.289   0.300, 0.292
clamp slope (mV a decade)             75.6, 75.2     65.7, 64.8     87.5, 87.9
replica current, pos., neg. (nA)      95.8, 108      54.6, 54.8     187, 235
comparator hysteresis (mV)            7.15           6.40           7.44
comparator delay (us)                 0.229          0.305          0.173
====================================  =============  =============  =============

At a quarter of the bias, and the laws through both:

====================================  =============  =============  =============
figure                                tt             slow_cold      fast_hot
====================================  =============  =============  =============
open-loop slope, rise, fall (V/us)    0.166, 0.162   0.078, 0.077   0.386, 0.372
GBW (MHz)                             0.362          0.193          0.717
A0 (dB)                               72.3           71.6           69.9
y: conductance (nS), lower edge (V)   5.28, 0.365    3.52, 0.254    12.1, 0.480
sink current (uA)                     0.588          0.319          1.205
clamp knee, positive, negative (V)    0.374, 0.368   0.348, 0.346   0.392, 0.378
replica current, pos., neg. (nA)      22.5, 29.2     12.9, 14.7     43.4, 66.4
TAIL_POWER                            0.958          0.961          0.942
GBW_POWER                             0.941          0.985          0.855
G_Y_POWER                             0.863          0.784          0.854
SINK_POWER                            0.966          0.975          0.932
Y_LOW_DECADE_V (mV)                   -63.1          -55.1          -72.7
CLAMP_REPLICA_POWER                   0.997          0.993          0.982
CLAMP_PULL, pos., neg. (mV)           37.4, 33.7     27.1, 24.8     53.9, 46.0
taps' pull, pos., neg. (mV)           46.0, 44.2     36.5, 35.4     58.6, 57.6
====================================  =============  =============  =============

The bench then runs the model's own amplifier in the same open loop (benches/model_amplifier_tb.sv)
at both scales, against the transistors above. The recovery is the time from the rising step until
the output has left its lower rail by 50 mV, which y's way down from its upper rail sets:

==============  ============================  ============================
corner, bias    slope rise, fall (V/us)       recovery (us)
                model / transistors           model / transistors
==============  ============================  ============================
tt, 1           0.607, 0.613 / 0.620, 0.614   0.670 / 0.706
tt, 1/4         0.162, 0.158 / 0.166, 0.162   2.378 / 2.425
slow_cold, 1    0.290, 0.280 / 0.296, 0.292   1.630 / 1.666
slow_cold, 1/4  0.076, 0.074 / 0.078, 0.077   5.950 / 6.014
fast_hot, 1     1.321, 1.432 / 1.351, 1.354   0.256 / 0.286
fast_hot, 1/4   0.372, 0.369 / 0.386, 0.372   0.815 / 0.857
==============  ============================  ============================

It then times the undamped loop at codes 0 and 63 on the model and on the transistors; their
difference, ``model.fosc_error_pct``, is the row of the specification that holds the two within
3 %. In the same runs (kHz):

=========  =====================  =====================  ===============
corner     code 0, model / tr.    code 63, model / tr.   error (%)
=========  =====================  =====================  ===============
tt         15.805 / 15.701        5.735 / 5.719          +0.67, +0.27
slow_cold  10.309 / 10.248        3.747 / 3.738          +0.59, +0.25
fast_hot   26.795 / 26.598        9.715 / 9.686          +0.74, +0.30
=========  =====================  =====================  ===============

The transistors' loop runs with the comparator disabled, because its switching stopped the run at
slow_cold (see the failure log). The transistors' loop settles at 0.262 to 0.264 V on its clamps
and the model's at 0.239 to 0.256 V, since the model's clamp extends the slope between 100 nA and
1 uA down to rest, where the real clamp passes less.

Long records
------------

``make hazard`` also runs whole calibrations from power-up on the model with the logic
(benches/model_calibration_tb.sv), at each corner, with and without clamps, and rings the damped
filter afterwards to read its f0 and Q. Run with the clamps on the parameters above (10 ns steps),
the model finds the transistors' codes at every corner (21, 1 and 60), raises cal_done at 2.00,
2.07 and 2.17 ms and settles within 10 mV of rest 2.50, 2.57 and 2.63 ms after power-up at tt,
slow_cold and fast_hot. Its damped f0 and Q read 10.11 kHz and 5.35 at tt, 9.98 kHz and 5.32 at
slow_cold, and 10.33 kHz and 5.68 at fast_hot, against 9.995 kHz and 5.03, 10.065 kHz and 5.27, and
10.041 kHz and 4.99 on transistors (sign-off run of commit b89e7c1). The damped filter depends on
the amplifiers' excess phase near 10 kHz, and the model still carries less of it than the
transistors, most at fast_hot. The records without clamps are in the hazard record, section What
the clamps buy the calibration.

Testbenches
-----------

================================  ==========================================================
benches/model_undamped_tb.sv      undamped loop at a fixed code, kicked once, as in a trial
benches/model_hazard_tb.sv        damped filter after a preload or an input burst
benches/model_calibration_tb.sv   whole calibration from power-up with the logic, then a ring
benches/model_amplifier_tb.sv     the model's amplifier in the open loop of the slew run
benches/logic_tb.sv               the logic bench's cases around the model
benches/model_parameters.svh      the model's parameters as these testbenches take them
benches/model_cycles.sv           the crossings and cycle peaks that the first two print
================================  ==========================================================
