`timescale 1ns/1ps

// Integrator: amplifier, trim capacitance and clamp between the output and the
// summing node. While the output stage keeps within its current, the output
// follows the amplifier and the summing node follows through the capacitor.
// Otherwise the output stage delivers its limit and both nodes move with the
// charge they receive. A new trim code shares the charge of the bits that
// stay selected with the whole new capacitance, since an unselected bit is
// shorted and holds none.
module integrator #(
    parameter real STEP_S        = 10e-9,
    parameter real VCM           = 0.6,
    parameter real C_FIXED_F     = 9.9e-12,
    parameter real C_LSB_F       = 0.28e-12,
    parameter real C_SUM_F       = 0.2e-12,
    parameter real C_OUT_F       = 0.05e-12,
    parameter real GBW_HZ        = 1.2e6,
    parameter real A0_DB         = 75.0,
    parameter real SLEW_RISE_V_S = 0.5e6,
    parameter real SLEW_FALL_V_S = 0.5e6,
    parameter real I_SOURCE_A    = 20e-6,
    parameter real I_SINK_A      = 2e-6,
    parameter real V_OUT_LOW     = 0.05,
    parameter real V_OUT_HIGH    = 1.15,
    parameter real BIAS_SCALE    = 1.0,
    parameter real KNEE_POS_V    = 0.30,
    parameter real KNEE_NEG_V    = 0.30,
    parameter real DECADE_POS_V  = 0.06,
    parameter real DECADE_NEG_V  = 0.06,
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

    real slope, i_source, i_sink, v_low, v_high, i_clamp;

    amplifier #(
        .VCM(VCM), .GBW_HZ(GBW_HZ), .A0_DB(A0_DB),
        .SLEW_RISE_V_S(SLEW_RISE_V_S), .SLEW_FALL_V_S(SLEW_FALL_V_S),
        .I_SOURCE_A(I_SOURCE_A), .I_SINK_A(I_SINK_A),
        .V_OUT_LOW(V_OUT_LOW), .V_OUT_HIGH(V_OUT_HIGH), .BIAS_SCALE(BIAS_SCALE)
    ) amp (
        .step(step), .vp(VCM), .vn(sum), .out(out), .slope(slope),
        .i_source(i_source), .i_sink(i_sink), .v_low(v_low), .v_high(v_high)
    );

    clamp #(
        .KNEE_POS_V(KNEE_POS_V), .KNEE_NEG_V(KNEE_NEG_V),
        .DECADE_POS_V(DECADE_POS_V), .DECADE_NEG_V(DECADE_NEG_V), .PRESENT(CLAMPED)
    ) limiter (
        .step(step), .v(out - sum), .i(i_clamp)
    );

    function automatic real capacitance(input logic [5:0] bits);
        capacitance = C_FIXED_F + C_LSB_F * bits;
    endfunction

    logic [5:0] code_last;
    real c, c_kept, held, d_out, d_sum, i_drive, i_limit, det, out_next;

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

        // Output follows the amplifier
        out_next = out + slope * STEP_S;
        if (out_next > v_high) out_next = v_high;
        if (out_next < v_low) out_next = v_low;
        d_out = out_next - out;
        d_sum = ((i_in + i_clamp) * STEP_S + c * d_out) / (c + C_SUM_F);
        i_drive = (C_OUT_F * d_out + c * (d_out - d_sum)) / STEP_S + i_load + i_clamp;

        // Output stage at its limit
        if (i_drive > i_source || i_drive < -i_sink) begin
            i_limit = (i_drive > i_source) ? i_source : -i_sink;
            det = c * C_OUT_F + c * C_SUM_F + C_OUT_F * C_SUM_F;
            d_out = ((i_limit - i_load - i_clamp) * (c + C_SUM_F) + c * (i_in + i_clamp)) * STEP_S / det;
            d_sum = ((i_in + i_clamp) * (c + C_OUT_F) + c * (i_limit - i_load - i_clamp)) * STEP_S / det;
            if (out + d_out > v_high) d_out = v_high - out;
            if (out + d_out < v_low) d_out = v_low - out;
        end

        out <= out + d_out;
        sum <= held + d_sum;
        slope_out <= d_out / STEP_S;
        code_last <= code;
    end

endmodule
