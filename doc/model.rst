Real-number model
=================

The model (model/*.sv, top module ``biquad_model``) is a SystemVerilog description of the filter with
its calibration switches, written so that the calibration logic can run against it in Icarus and so
that long records, which would take hours on transistors, take seconds. It has one module a block,
and every node moves on one fixed time step (``STEP_S``, 10 ns unless a bench sets another). On each
step the modules first take their currents and slopes from the node voltages of the last step (at
the half step), and then the nodes move (on the full step).

Blocks and equations
--------------------

``amplifier`` is a two-stage Miller OTA as the filter sees it. Its first stage charges the Miller
capacitor, so its output wants to move at

    dv/dt = 2 pi GBW (v+ - v- - (v - vcm) / A0)

until the tail current runs out, where the slope stops at ``SLEW_RISE_V_S`` or ``SLEW_FALL_V_S``.
The output stays within ``V_OUT_LOW`` to ``V_OUT_HIGH`` and its class-A stage can source
``I_SOURCE_A`` and sink ``I_SINK_A``. ``BIAS_SCALE`` multiplies GBW, both slew rates and both
currents, because all four follow the bias current.

``clamp`` passes 100 nA at its knee on each side and one decade more for every
``CLAMP_DECADE_*_V``:

    i = 100 nA 10^((v - KNEE_POS) / DECADE_POS) - 100 nA 10^((-v - KNEE_NEG) / DECADE_NEG)

where v is the output less the summing node. Above 10 uA a side goes on with the conductance it
has there, since the devices are then leaving weak inversion, which keeps a preload to the rails
finite.

``integrator`` holds the amplifier, the trim capacitance C = C_FIXED + code C_LSB and the clamp
between its output and summing node, with ``C_SUM_F`` from the summing node to ground and the load
on its output. While the output stage keeps within its limits the output follows the amplifier and
the summing node follows through C:

    (C + C_sum) d(v_sum) = i_in dt + C d(v_out)

Otherwise the output stage delivers its limit, and the output and summing node move together with
the charge they receive (two equations in the two node voltages). A change of code shares the charge
of the bits that stay selected with the new capacitance, since an unselected bit is shorted and
holds none.

``inverter`` is the third amplifier with R23 and R33; its output node carries the lead capacitor to
the first summing node, counted as capacitance to ground because that node hardly moves.

``comparator`` compares v2 with vcm plus its offset, with ``CMP_HYST_V`` of hysteresis, and its
output follows after ``CMP_DELAY_S``. Disabled, its output is low.

``switches`` closes R_in and R_Q on the first summing node, and R_neg from v3 onto the second, as the
logic asks. Their on-resistance is a few kilohms against megohms and is left out. A kick edge puts
``C_KICK_F`` times its step onto the second summing node.

Parameters
----------

The model bench (benches/model.py) fits every parameter from block simulations at the corner it
runs, on the extracted amplifiers, clamps and bias, and writes them to model_parameters.txt in its
run folder, where ``make hazard`` takes them. It then times the undamped loop at codes 0 and 63 on
the model and on the transistors; their difference, ``model.fosc_error_pct``, is the row of the
specification that holds the two within 3 %. The fitted values of ``make hazard`` of 2026-12-24
(commit 6e3ce1f) are:

====================================  ==========  ==========  ==========
parameter                             tt          slow_cold   fast_hot
====================================  ==========  ==========  ==========
R (Mohm)                              1.000       1.391       0.655
C_FIXED (pF), C_LSB (fF)              9.90, 280   10.89, 308  8.91, 252
summing node, at the centred code     247 fF      160 fF      438 fF
GBW (MHz)                             1.334       0.757       2.345
A0 (dB)                               78.2        78.9        74.9
slew rise, fall (V/us)                0.82, 0.82  0.36, 0.51  1.86, 1.48
sink current (uA)                     2.24        1.23        4.38
source current (uA)                   194         155         236
clamp knee, positive, negative (V)    0.301       0.289       0.300
                                      0.297       0.289       0.292
clamp slope (mV a decade)             75.6        65.7        87.5
comparator hysteresis (mV)            7.15        6.40        7.44
comparator delay (us)                 0.229       0.305       0.173
====================================  ==========  ==========  ==========

The undamped frequencies (kHz) and the row's figure:

=========  ===================  ===================  ===============
corner     code 0, model / tr.  code 63, model / tr. error (%)
=========  ===================  ===================  ===============
tt         15.821 / 15.701      5.737 / 5.719        +0.77, +0.31
slow_cold  10.320 / 10.248      3.749 / 3.738        +0.70, +0.29
fast_hot   26.825 / 26.598      9.720 / 9.686        +0.85, +0.35
=========  ===================  ===================  ===============

The transistors' loop runs with the comparator disabled, because its switching stopped the run at
slow_cold (see the failure log). The model's clamp extends the slope between 100 nA and 1 uA down
to rest, where the real clamp passes less, so the model settles about 4 % lower on its clamps
(0.251 V against 0.262 V at tt).

Long records
------------

``make hazard`` also runs whole calibrations from power-up on the model with the logic
(benches/model_calibration_tb.sv), at each corner, with and without clamps, and rings the damped
filter afterwards to read its f0 and Q. The model finds the transistors' codes at every corner
(21, 1 and 60) and settles within 10 mV of rest 2.95 to 3.10 ms after power-up. Its damped f0 and Q
read 10.12 kHz and 5.28 at tt, 9.97 kHz and 5.23 at slow_cold, and 10.42 kHz and 5.65 at fast_hot,
against 9.995 kHz and 5.03, 10.065 kHz and 5.27, and 10.041 kHz and 4.99 on transistors (sign-off
run of commit b89e7c1). The damped filter depends on the amplifiers' excess phase near 10 kHz, which
a single pole with a current-limited output carries only roughly, most at fast_hot. The records
without clamps are in the hazard record, section What the clamps buy the calibration.

Testbenches
-----------

================================  ==========================================================
benches/model_undamped_tb.sv      undamped loop at a fixed code, kicked once, as in a trial
benches/model_hazard_tb.sv        damped filter after a preload or an input burst
benches/model_calibration_tb.sv   whole calibration from power-up with the logic, then a ring
benches/logic_tb.sv               the logic bench's cases around the model
benches/model_parameters.svh      the model's parameters as the first three take them
benches/model_cycles.sv           the crossings and cycle peaks that the first two print
================================  ==========================================================
