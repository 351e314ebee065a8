`timescale 1ns/1ps

// Unity inverter: the amplifier with R23 from its input and R33 back from its
// output. The output node carries the lead capacitor to the first summing
// node, which moves little, so we count it as capacitance to ground here.
module inverter #(
    parameter real STEP_S        = 10e-9,
    parameter real VCM           = 0.6,
    parameter real R_OHM         = 1e6,
    parameter real C_SUM_F       = 0.2e-12,
    parameter real C_OUT_F       = 0.5e-12,
    parameter real GBW_HZ        = 1.2e6,
    parameter real A0_DB         = 75.0,
    parameter real SLEW_RISE_V_S = 0.5e6,
    parameter real SLEW_FALL_V_S = 0.5e6,
    parameter real I_SOURCE_A    = 20e-6,
    parameter real I_SINK_A      = 2e-6,
    parameter real V_OUT_LOW     = 0.05,
    parameter real V_OUT_HIGH    = 1.15,
    parameter real BIAS_SCALE    = 1.0
) (
    input  logic step,
    input  real  vin,
    input  real  i_load,   // out of the output into R31, R_neg and the lead
    output real  out,
    output real  sum,
    output real  slope_out
);

    real slope, i_source, i_sink, v_low, v_high;

    amplifier #(
        .VCM(VCM), .GBW_HZ(GBW_HZ), .A0_DB(A0_DB),
        .SLEW_RISE_V_S(SLEW_RISE_V_S), .SLEW_FALL_V_S(SLEW_FALL_V_S),
        .I_SOURCE_A(I_SOURCE_A), .I_SINK_A(I_SINK_A),
        .V_OUT_LOW(V_OUT_LOW), .V_OUT_HIGH(V_OUT_HIGH), .BIAS_SCALE(BIAS_SCALE)
    ) amp (
        .step(step), .vp(VCM), .vn(sum), .out(out), .slope(slope),
        .i_source(i_source), .i_sink(i_sink), .v_low(v_low), .v_high(v_high)
    );

    real i_r23, i_r33, d_out, d_sum, out_next, i_drive, i_limit;

    initial begin
        out = VCM;
        sum = VCM;
        slope_out = 0.0;
    end

    always @(posedge step) begin
        i_r23 = (vin - sum) / R_OHM;
        i_r33 = (out - sum) / R_OHM;
        d_sum = (i_r23 + i_r33) * STEP_S / C_SUM_F;

        // Output follows the amplifier
        out_next = out + slope * STEP_S;
        if (out_next > v_high) out_next = v_high;
        if (out_next < v_low) out_next = v_low;
        d_out = out_next - out;
        i_drive = C_OUT_F * d_out / STEP_S + i_r33 + i_load;

        // Output stage at its limit
        if (i_drive > i_source || i_drive < -i_sink) begin
            i_limit = (i_drive > i_source) ? i_source : -i_sink;
            d_out = (i_limit - i_r33 - i_load) * STEP_S / C_OUT_F;
            if (out + d_out > v_high) d_out = v_high - out;
            if (out + d_out < v_low) d_out = v_low - out;
        end

        out <= out + d_out;
        sum <= sum + d_sum;
        slope_out <= d_out / STEP_S;
    end

endmodule
