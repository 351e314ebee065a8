// Parameters of biquad_model as a model testbench takes them, with their check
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

`define MODEL_PARAMETERS \
    .STEP_S(STEP_S), .VDD(VDD), .VCM(VCM), .R_OHM(R_OHM), \
    .C_FIXED_F(C_FIXED_F), .C_LSB_F(C_LSB_F), .C_LEAD_F(C_LEAD_F), .C_KICK_F(C_KICK_F), \
    .C_SUM_F(C_SUM_F), .C_LOAD_F(C_LOAD_F), .GBW_HZ(GBW_HZ), .A0_DB(A0_DB), \
    .SLEW_RISE_V_S(SLEW_RISE_V_S), .SLEW_FALL_V_S(SLEW_FALL_V_S), \
    .I_SOURCE_A(I_SOURCE_A), .I_SINK_A(I_SINK_A), .V_OUT_LOW(V_OUT_LOW), .V_OUT_HIGH(V_OUT_HIGH), \
    .CLAMP_KNEE_POS_V(CLAMP_KNEE_POS_V), .CLAMP_KNEE_NEG_V(CLAMP_KNEE_NEG_V), \
    .CLAMP_DECADE_POS_V(CLAMP_DECADE_POS_V), .CLAMP_DECADE_NEG_V(CLAMP_DECADE_NEG_V), \
    .CMP_HYST_V(CMP_HYST_V), .CMP_OFFSET_V(CMP_OFFSET_V), .CMP_DELAY_S(CMP_DELAY_S), \
    .BIAS_SCALE(BIAS_SCALE), .CLAMPED(CLAMPED)

    initial begin
        if (STEP_S <= 0.0 || R_OHM <= 0.0 || C_FIXED_F <= 0.0 || C_LSB_F < 0.0 || GBW_HZ <= 0.0 ||
            SLEW_RISE_V_S <= 0.0 || SLEW_FALL_V_S <= 0.0 || I_SOURCE_A <= 0.0 || I_SINK_A <= 0.0 ||
            V_OUT_HIGH <= V_OUT_LOW || BIAS_SCALE <= 0.0)
            $fatal(1, "a model parameter is out of its range");
    end
