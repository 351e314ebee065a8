`timescale 1ns/1ps

// Integrator: amplifier, trim capacitance and clamp between the output and the
// summing node. Each step solves the output and summing node together, with
// the amplifier's and the clamp's currents linearised over the step, so the
// output follows whatever current the amplifier can deliver. A new trim code
// shares the charge of the bits that stay selected with the whole new
// capacitance, since an unselected bit is shorted and holds none.
module integrator #(
    parameter real STEP_S        = 10e-9,
    parameter real VDD           = 1.2,
    parameter real VCM           = 0.6,
    parameter real C_FIXED_F     = 9.9e-12,
    parameter real C_LSB_F       = 0.28e-12,
    parameter real C_SUM_F       = 0.2e-12,
    parameter real C_OUT_F       = 0.05e-12,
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
    parameter real BIAS_SCALE    = 1.0,
    parameter real KNEE_POS_V    = 0.30,
    parameter real KNEE_NEG_V    = 0.30,
    parameter real DECADE_POS_V  = 0.075,
    parameter real DECADE_NEG_V  = 0.075,
    parameter real PULL_POS_V    = 0.045,
    parameter real PULL_NEG_V    = 0.045,
    parameter real REPLICA_POWER = 1.0,
    parameter real REPLICA_SCALE = 1.0,
    parameter bit  CLAMPED       = 1'b1
) (
    input  logic       step,
    input  logic [5:0] code,
    input  real        i_in,     // into the summing node: resistors, lead, kick
    input  real        i_load,   // out of the output node into its resistors
    output real        out,
    output real        sum,
    output real        slope_out
);

    real i_amp, g_amp_out, g_amp_in, i_clamp, g_clamp;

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

    clamp #(
        .KNEE_POS_V(KNEE_POS_V), .KNEE_NEG_V(KNEE_NEG_V),
        .DECADE_POS_V(DECADE_POS_V), .DECADE_NEG_V(DECADE_NEG_V),
        .PULL_POS_V(PULL_POS_V), .PULL_NEG_V(PULL_NEG_V),
        .REPLICA_POWER(REPLICA_POWER), .REPLICA_SCALE(REPLICA_SCALE), .PRESENT(CLAMPED)
    ) limiter (
        .step(step), .v(out - sum), .i(i_clamp), .g(g_clamp)
    );

    function automatic real capacitance(input logic [5:0] bits);
        capacitance = C_FIXED_F + C_LSB_F * bits;
    endfunction

    logic [5:0] code_last;
    real c, c_kept, held, k, a11, a12, a21, a22, b1, b2, det, d_out, d_sum;

    initial begin
        out = VCM;
        sum = VCM;
        slope_out = 0.0;
        code_last = 6'd0;
    end

    always @(posedge step) begin
        c = capacitance(code);
        held = sum;

        // Code change: only the bits selected before and after keep charge
        if (code !== code_last) begin
            c_kept = capacitance(code & code_last);
            held = out - (out - sum) * c_kept / c;
        end

        // Output and summing node over the step
        k = c / STEP_S;
        a11 = C_OUT_F / STEP_S + k + g_clamp - g_amp_out;
        a12 = -k - g_clamp - g_amp_in;
        a21 = -k - g_clamp;
        a22 = C_SUM_F / STEP_S + k + g_clamp;
        b1 = i_amp - i_load - i_clamp + (g_amp_in + g_clamp) * (held - sum);
        b2 = i_in + i_clamp - g_clamp * (held - sum);
        det = a11 * a22 - a12 * a21;
        d_out = (b1 * a22 - a12 * b2) / det;
        d_sum = (a11 * b2 - a21 * b1) / det;

        out <= out + d_out;
        sum <= held + d_sum;
        slope_out <= d_out / STEP_S;
        code_last <= code;
    end

endmodule
