`timescale 1ns/1ps

// Two-stage Miller amplifier with its own internal nodes. The first stage
// steers its tail current into node y, which has its own capacitance and
// range. y drives the PMOS second stage in weak inversion, and the Miller
// capacitor with its nulling resistor ties y to the output through node z. The
// class-A sink is a fixed current, so the output's current limit and the time
// y needs to come back from its rail both follow from these node equations.
// Each step the amplifier hands its host (integrator or inverter) the current
// it delivers into the output as a linear function of the step's change of
// output and inverting input, and moves y and z once the host has solved the
// step (backward Euler, laws linearised at the start of the step).
module amplifier #(
    parameter real STEP_S        = 10e-9,
    parameter real VDD           = 1.2,
    parameter real VCM           = 0.6,
    parameter real GBW_HZ        = 1.3e6,
    parameter real SLEW_RISE_V_S = 0.6e6,
    parameter real SLEW_FALL_V_S = 0.6e6,
    parameter real C_MILLER_F    = 0.72e-12,
    parameter real R_ZERO_OHM    = 145e3,
    parameter real C_Y_F         = 0.18e-12,
    parameter real G_Y_S         = 17e-9,
    parameter real Y_LOW_V       = 0.33,
    parameter real Y_HIGH_V      = 1.2,
    parameter real C_OUTPUT_F    = 50e-15,
    parameter real SECOND_SPEC_A = 4e-6,
    parameter real SECOND_THRESHOLD_V = 0.36,
    parameter real SECOND_SLOPE_V = 32e-3,
    parameter real I_SINK_A      = 2.2e-6,
    parameter real SINK_EARLY_V  = 2.0,
    parameter real V_OUT_LOW     = 0.0,
    parameter real V_OUT_HIGH    = 1.2,
    parameter real THERMAL_V     = 25.9e-3,
    parameter real TAIL_POWER    = 1.0,
    parameter real GBW_POWER     = 1.0,
    parameter real G_Y_POWER     = 1.0,
    parameter real SINK_POWER    = 1.0,
    parameter real Y_LOW_DECADE_V = 0.0,
    parameter real BIAS_SCALE    = 1.0
) (
    input  logic step,
    input  real  vp,
    input  real  vn,
    input  real  out,
    output real  i_out,   // into the output with no change over the step
    output real  g_out,   // its change per volt of output change
    output real  g_in     // its change per volt of inverting-input change
);

    localparam real PI = 3.14159265358979;
    localparam real M = C_MILLER_F / STEP_S;

    // Bias-scaled currents and levels
    real i_rise, i_fall, gm, u_rest, v_in, g_y, i_sink, y_low, y_rest, v_rest;
    real g_z, a22, y_self, out_self, room_floor, room_free;

    real y, z, out_last, vn_last;
    real y_c, y_o, y_n, z_c, z_o, z_n;

    initial begin
        i_rise = SLEW_RISE_V_S * C_MILLER_F * BIAS_SCALE ** TAIL_POWER;
        i_fall = SLEW_FALL_V_S * C_MILLER_F * BIAS_SCALE ** TAIL_POWER;
        gm = 2.0 * PI * GBW_HZ * C_MILLER_F * BIAS_SCALE ** GBW_POWER;

        // Steering that balances push and pull at rest, and its input scale for gm
        u_rest = $atanh((i_fall - i_rise) / (i_fall + i_rise));
        v_in = (i_fall + i_rise) * (1.0 - $tanh(u_rest) ** 2) / (2.0 * gm);
        g_y = G_Y_S * BIAS_SCALE ** G_Y_POWER;
        i_sink = I_SINK_A * BIAS_SCALE ** SINK_POWER;
        y_low = Y_LOW_V + Y_LOW_DECADE_V * $log10(BIAS_SCALE);

        // At rest the second stage carries the sink current
        v_rest = SECOND_THRESHOLD_V + 2.0 * SECOND_SLOPE_V * $ln($exp($sqrt(i_sink / SECOND_SPEC_A)) - 1.0);
        y_rest = VDD - v_rest;

        // Constants of the step
        g_z = 1.0 / R_ZERO_OHM;
        a22 = M + g_z;
        y_self = C_Y_F / STEP_S + g_y + g_z;
        out_self = M + C_OUTPUT_F / STEP_S;
        room_floor = -20.0 * THERMAL_V;
        room_free = 15.0 * THERMAL_V;

        y = y_rest;
        z = y_rest;
        out_last = VCM;
        vn_last = VCM;
        y_c = 0.0;
        y_o = 0.0;
        y_n = 0.0;
        z_c = 0.0;
        z_o = 0.0;
        z_n = 0.0;
        i_out = 0.0;
        g_out = 0.0;
        g_in = 0.0;
    end

    real t, push, pull, lost_up, lost_down, i_y, i_y_y, i_y_vn;
    real u, e_u, channel, logistic, lost_source, i_second, i_source, source_y, source_o;
    real room, lost_sink, early, i_sink_out, sink_o;
    real a11, f1, f2, det;

    always @(negedge step) begin
        // y and z take the host's solution of the last step
        y = y + y_c + y_o * (out - out_last) + y_n * (vn - vn_last);
        z = z + z_c + z_o * (out - out_last) + z_n * (vn - vn_last);
        out_last = out;
        vn_last = vn;

        // First stage into y: the mirror pushes, the pair pulls, each losing its current as
        // its device leaves saturation at the edge of y's range (exp(-room / UT)). Beyond
        // 15 UT of room the loss is left out, which saves most of the step's exponentials.
        t = $tanh((vp - vn) / v_in + u_rest);
        push = i_fall * (1.0 - t) / 2.0;
        pull = i_rise * (1.0 + t) / 2.0;
        room = Y_HIGH_V - y;
        lost_up = (room > room_free) ? 0.0 : $exp(-(room > room_floor ? room : room_floor) / THERMAL_V);
        room = y - y_low;
        lost_down = (room > room_free) ? 0.0 : $exp(-(room > room_floor ? room : room_floor) / THERMAL_V);
        i_y = push * (1.0 - lost_up) - pull * (1.0 - lost_down);
        i_y_y = -(push * lost_up + pull * lost_down) / THERMAL_V;
        i_y_vn = (i_fall * (1.0 - lost_up) + i_rise * (1.0 - lost_down)) * (1.0 - t * t) / (2.0 * v_in);

        // Second stage from y, weak to strong inversion: SPEC ln^2(1 + e^u)
        u = (VDD - y - SECOND_THRESHOLD_V) / (2.0 * SECOND_SLOPE_V);
        if (u > 30.0) begin
            channel = u;
            logistic = 1.0;
        end else begin
            e_u = $exp(u);
            channel = $ln(1.0 + e_u);
            logistic = e_u / (1.0 + e_u);
        end
        room = V_OUT_HIGH - out;
        lost_source = (room > room_free) ? 0.0 : $exp(-(room > room_floor ? room : room_floor) / THERMAL_V);
        i_second = SECOND_SPEC_A * channel * channel;
        i_source = i_second * (1.0 - lost_source);
        source_y = -SECOND_SPEC_A * channel * logistic / SECOND_SLOPE_V * (1.0 - lost_source);
        source_o = -i_second * lost_source / THERMAL_V;

        // Class-A sink, with its drain's pull
        room = out - V_OUT_LOW;
        lost_sink = (room > room_free) ? 0.0 : $exp(-(room > room_floor ? room : room_floor) / THERMAL_V);
        early = 1.0 + (out - VCM) / SINK_EARLY_V;
        i_sink_out = i_sink * early * (1.0 - lost_sink);
        sink_o = i_sink * ((1.0 - lost_sink) / SINK_EARLY_V + early * lost_sink / THERMAL_V);

        // Nodes y and z, in terms of the output's and the input's change
        a11 = y_self - i_y_y;
        f1 = i_y - g_y * (y - y_rest) + (z - y) * g_z;
        f2 = (y - z) * g_z;
        det = a11 * a22 - g_z * g_z;
        y_c = (a22 * f1 + g_z * f2) / det;
        y_o = g_z * M / det;
        y_n = a22 * i_y_vn / det;
        z_c = (a11 * f2 + g_z * f1) / det;
        z_o = a11 * M / det;
        z_n = g_z * i_y_vn / det;

        // Current into the output: second stage, sink, Miller and own capacitance
        i_out = i_source - i_sink_out + source_y * y_c + M * z_c;
        g_out = source_o - sink_o - out_self + source_y * y_o + M * z_o;
        g_in = source_y * y_n + M * z_n;
    end

endmodule
