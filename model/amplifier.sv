`timescale 1ns/1ps

// Two-stage Miller amplifier as seen by the filter. The first stage charges
// the Miller capacitor, so the output moves at gm/Cc times the input until the
// tail current runs out (slew). The class-A output stage can only source and
// sink so much, and the output stays within its range. The integrator or
// inverter around it decides whether the output follows this slope or is held
// by the current limit.
module amplifier #(
    parameter real VCM         = 0.6,
    parameter real GBW_HZ      = 1.2e6,
    parameter real A0_DB       = 75.0,
    parameter real SLEW_RISE_V_S = 0.5e6,
    parameter real SLEW_FALL_V_S = 0.5e6,
    parameter real I_SOURCE_A  = 20e-6,
    parameter real I_SINK_A    = 2e-6,
    parameter real V_OUT_LOW   = 0.05,
    parameter real V_OUT_HIGH  = 1.15,
    parameter real BIAS_SCALE  = 1.0
) (
    input  logic step,
    input  real vp,
    input  real vn,
    input  real out,
    output real slope,
    output real i_source,
    output real i_sink,
    output real v_low,
    output real v_high
);

    localparam real PI = 3.14159265358979;

    // GBW, slew and output current all follow the bias current
    localparam real OMEGA_T = 2.0 * PI * GBW_HZ * BIAS_SCALE;
    localparam real A0 = 10.0 ** (A0_DB / 20.0);

    real wanted;

    always @(negedge step) begin
        wanted = OMEGA_T * ((vp - vn) - (out - VCM) / A0);
        if (wanted > SLEW_RISE_V_S * BIAS_SCALE)
            slope = SLEW_RISE_V_S * BIAS_SCALE;
        else if (wanted < -SLEW_FALL_V_S * BIAS_SCALE)
            slope = -SLEW_FALL_V_S * BIAS_SCALE;
        else
            slope = wanted;
    end

    assign i_source = I_SOURCE_A * BIAS_SCALE;
    assign i_sink   = I_SINK_A * BIAS_SCALE;
    assign v_low    = V_OUT_LOW;
    assign v_high   = V_OUT_HIGH;

endmodule
