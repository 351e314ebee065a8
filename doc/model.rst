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
runs, and prints them with the undamped frequency of the model and of the transistors at codes 0
and 63. Its figure ``model.fosc_error_pct`` is the row of the specification that holds the two
within 3 %. The fitted values of each corner are in doc/hazard.rst with the run that made them.

Testbenches
-----------

================================  ==========================================================
benches/model_undamped_tb.sv      undamped loop at a fixed code, kicked once, as in a trial
benches/model_hazard_tb.sv        damped filter after a preload or an input burst
benches/model_calibration_tb.sv   whole calibration from power-up with the logic, then a ring
benches/logic_tb.sv               the logic bench's cases around the model
================================  ==========================================================
