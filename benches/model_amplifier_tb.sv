`timescale 1ns/1ps

// The model's amplifier in the open loop of the slew run: inputs stepped
// differentially about vcm, down and then up, the output on its load alone
module model_amplifier_tb;

    `include "model_parameters.svh"

    parameter real LOAD_F = 0.1e-12;
    parameter real STEP_V = 0.15;
    parameter real DOWN_S = 2e-6;
    parameter real UP_S   = 20e-6;
    parameter real STOP_S = 50e-6;

    logic step = 1'b0;
    always #(STEP_S * 0.5e9) step = ~step;

    real vp, vn, out, i_amp, g_amp_out, g_amp_in;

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
        .step(step), .vp(vp), .vn(vn), .out(out),
        .i_out(i_amp), .g_out(g_amp_out), .g_in(g_amp_in)
    );

    real now, half;

    initial begin
        if (STEP_S <= 0.0 || LOAD_F <= 0.0 || !(0.0 < DOWN_S && DOWN_S < UP_S && UP_S < STOP_S))
            $fatal(1, "STEP_S and LOAD_F must be positive and DOWN_S, UP_S, STOP_S in order");
        vp = VCM;
        vn = VCM;
        out = VCM;
    end

    always @(posedge step) begin
        now = $realtime * 1e-9;
        $display("wave %.6e %.6e %.6e", now, out, amp.y);
        half = (now >= UP_S) ? STEP_V / 2.0 : (now >= DOWN_S) ? -STEP_V / 2.0 : 0.0;
        out <= out + (i_amp + g_amp_in * (VCM - half - vn)) / (LOAD_F / STEP_S - g_amp_out);
        vp <= VCM + half;
        vn <= VCM - half;
        if (now >= STOP_S) begin
            $display("done");
            $finish;
        end
    end

endmodule
