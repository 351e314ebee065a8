`timescale 1ns/1ps

// Unity inverter: the amplifier with R23 from its input and R33 back from its
// output, both nodes solved together each step. The output node carries the
// lead capacitor to the first summing node, which moves little, so we count
// it as capacitance to ground here.
module inverter #(
    parameter real STEP_S        = 10e-9,
    parameter real VDD           = 1.2,
    parameter real VCM           = 0.6,
    parameter real R_OHM         = 1e6,
    parameter real C_SUM_F       = 0.2e-12,
    parameter real C_OUT_F       = 0.5e-12,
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
    input  real  vin,
    input  real  i_load,   // out of the output into R31, R_neg and the lead
    output real  out,
    output real  sum,
    output real  slope_out
);

    real i_amp, g_amp_out, g_amp_in;

    amplifier #(
        .STEP_S(STEP_S), .VDD(VDD), .VCM(VCM), .GBW_HZ(GBW_HZ),
        .SLEW_RISE_V_S(SLEW_RISE_V_S), .SLEW_FALL_V_S(SLEW_FALL_V_S),
        .C_MILLER_F(C_MILLER_F), .R_ZERO_OHM(R_ZERO_OHM), .C_Y_F(C_Y_F), .G_Y_S(G_Y_S),
        .Y_LOW_V(Y_LOW_V), .Y_HIGH_V(Y_HIGH_V), .C_OUTPUT_F(C_OUTPUT_F),
        .SECOND_SPEC_A(SECOND_SPEC_A), .SECOND_THRESHOLD_V(SECOND_THRESHOLD_V),
        .SECOND_SLOPE_V(SECOND_SLOPE_V), .I_SINK_A(I_SINK_A), .SINK_EARLY_V(SINK_EARLY_V),
        .V_OUT_LOW(V_OUT_LOW), .V_OUT_HIGH(V_OUT_HIGH), .THERMAL_V(THERMAL_V),
        .TAIL_POWER(TAIL_POWER), .GBW_POWER(GBW_POWER), .G_Y_POWER(G_Y_POWER),
        .SINK_POWER(SINK_POWER), .Y_LOW_DECADE_V(Y_LOW_DECADE_V), .BIAS_SCALE(BIAS_SCALE)
    ) amp (
        .step(step), .vp(VCM), .vn(sum), .out(out),
        .i_out(i_amp), .g_out(g_amp_out), .g_in(g_amp_in)
    );

    localparam real G = 1.0 / R_OHM;

    real a11, a12, a21, a22, b1, b2, det, d_out, d_sum;

    initial begin
        out = VCM;
        sum = VCM;
        slope_out = 0.0;
    end

    always @(posedge step) begin
        a11 = C_OUT_F / STEP_S + G - g_amp_out;
        a12 = -G - g_amp_in;
        a21 = -G;
        a22 = C_SUM_F / STEP_S + 2.0 * G;
        b1 = i_amp - i_load - (out - sum) * G;
        b2 = (vin - sum) * G + (out - sum) * G;
        det = a11 * a22 - a12 * a21;
        d_out = (b1 * a22 - a12 * b2) / det;
        d_sum = (a11 * b2 - a21 * b1) / det;

        out <= out + d_out;
        sum <= sum + d_sum;
        slope_out <= d_out / STEP_S;
    end

endmodule
