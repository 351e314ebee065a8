`timescale 1ns/1ps

// Damped filter of the model after a preload or an input burst
module model_hazard_tb;

    parameter real STEP_S             = 10e-9;
    parameter real VDD                = 1.2;
    parameter real VCM                = 0.6;
    parameter real R_OHM              = 1e6;
    parameter real C_FIXED_F          = 9.9e-12;
    parameter real C_LSB_F            = 0.28e-12;
    parameter real C_LEAD_F           = 0.5e-12;
    parameter real C_KICK_F           = 0.5e-12;
    parameter real C_SUM_F            = 0.2e-12;
    parameter real C_LOAD_F           = 2e-12;
    parameter real GBW_HZ             = 1.45e6;
    parameter real A0_DB              = 75.0;
    parameter real SLEW_RISE_V_S      = 0.5e6;
    parameter real SLEW_FALL_V_S      = 0.5e6;
    parameter real I_SOURCE_A         = 20e-6;
    parameter real I_SINK_A           = 1.8e-6;
    parameter real V_OUT_LOW          = 0.05;
    parameter real V_OUT_HIGH         = 1.15;
    parameter real CLAMP_KNEE_POS_V   = 0.30;
    parameter real CLAMP_KNEE_NEG_V   = 0.30;
    parameter real CLAMP_DECADE_POS_V = 0.06;
    parameter real CLAMP_DECADE_NEG_V = 0.06;
    parameter real CMP_HYST_V         = 7e-3;
    parameter real CMP_OFFSET_V       = 0.0;
    parameter real CMP_DELAY_S        = 0.5e-6;
    parameter real BIAS_SCALE         = 1.0;
    parameter bit  CLAMPED            = 1'b1;
    parameter integer CODE            = 21;
    parameter real PRELOAD1_V         = 0.0;
    parameter real PRELOAD2_V         = 0.0;
    parameter real BURST_V            = 0.0;
    parameter real BURST_HZ           = 10e3;
    parameter integer BURST_CYCLES    = 0;
    parameter real STOP_S             = 8e-3;

    real vin, vout, v2, vcm;
    logic [5:0] trim;
    logic cmp;

    biquad_model #(
        .STEP_S(STEP_S), .VDD(VDD), .VCM(VCM), .R_OHM(R_OHM),
        .C_FIXED_F(C_FIXED_F), .C_LSB_F(C_LSB_F), .C_LEAD_F(C_LEAD_F), .C_KICK_F(C_KICK_F),
        .C_SUM_F(C_SUM_F), .C_LOAD_F(C_LOAD_F), .GBW_HZ(GBW_HZ), .A0_DB(A0_DB),
        .SLEW_RISE_V_S(SLEW_RISE_V_S), .SLEW_FALL_V_S(SLEW_FALL_V_S),
        .I_SOURCE_A(I_SOURCE_A), .I_SINK_A(I_SINK_A), .V_OUT_LOW(V_OUT_LOW), .V_OUT_HIGH(V_OUT_HIGH),
        .CLAMP_KNEE_POS_V(CLAMP_KNEE_POS_V), .CLAMP_KNEE_NEG_V(CLAMP_KNEE_NEG_V),
        .CLAMP_DECADE_POS_V(CLAMP_DECADE_POS_V), .CLAMP_DECADE_NEG_V(CLAMP_DECADE_NEG_V),
        .CMP_HYST_V(CMP_HYST_V), .CMP_OFFSET_V(CMP_OFFSET_V), .CMP_DELAY_S(CMP_DELAY_S),
        .BIAS_SCALE(BIAS_SCALE), .CLAMPED(CLAMPED)
    ) dut (
        .vin(vin), .trim(trim), .in_on(1'b1), .q_on(1'b1), .neg_on(1'b0), .cmp_en(1'b0),
        .kick(1'b1), .vout(vout), .v2(v2), .vcm(vcm), .cmp(cmp)
    );

    localparam real PI = 3.14159265358979;

    // Preload across each capacitor with the summing nodes at rest, as .ic does
    // on the transistors, before the first step
    initial begin
        if (CODE < 0 || CODE > 63)
            $fatal(1, "CODE %0d is outside 0 to 63", CODE);
        if (STEP_S <= 0.0 || STOP_S <= 0.0 || BURST_CYCLES < 0 || BURST_HZ <= 0.0)
            $fatal(1, "STEP_S, STOP_S, BURST_HZ and BURST_CYCLES must be positive");
        if (R_OHM <= 0.0 || C_FIXED_F <= 0.0 || C_LSB_F < 0.0 || GBW_HZ <= 0.0 ||
            SLEW_RISE_V_S <= 0.0 || SLEW_FALL_V_S <= 0.0 || I_SOURCE_A <= 0.0 || I_SINK_A <= 0.0 ||
            V_OUT_HIGH <= V_OUT_LOW || BIAS_SCALE <= 0.0)
            $fatal(1, "a model parameter is out of its range");
        trim = CODE[5:0];
        vin = VCM;
        #0.001;
        dut.integrator1.out = VCM + PRELOAD1_V;
        dut.integrator2.out = VCM + PRELOAD2_V;
    end

    // Input burst at f0
    initial begin
        if (BURST_CYCLES > 0) begin
            while ($realtime * 1e-9 < BURST_CYCLES / BURST_HZ) begin
                vin = VCM + BURST_V * $sin(2.0 * PI * BURST_HZ * $realtime * 1e-9);
                #(STEP_S * 1e9);
            end
            vin = VCM;
        end
    end

    // Rising crossings of v2 through vcm
    real last, peak, t_now;
    initial begin
        last = 0.0;
        peak = 0.0;
        forever begin
            #(STEP_S * 1e9);
            t_now = $realtime * 1e-9;
            if (v2 - vcm > peak) peak = v2 - vcm;
            if (vcm - v2 > peak) peak = vcm - v2;
            if (last < 0.0 && v2 - vcm >= 0.0) begin
                $display("cycle %.9e %.6e", t_now - STEP_S * (v2 - vcm) / (v2 - vcm - last), peak);
                peak = 0.0;
            end
            last = v2 - vcm;
            if (t_now >= STOP_S) begin
                $display("final %.6e", peak);
                $display("done");
                $finish;
            end
        end
    end

endmodule
