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
    parameter real GBW_HZ             = 1.334e6;
    parameter real SLEW_RISE_V_S      = 0.646e6;
    parameter real SLEW_FALL_V_S      = 0.638e6;
    parameter real C_MILLER_F         = 0.690e-12;
    parameter real R_ZERO_OHM         = 146e3;
    parameter real C_Y_F              = 0.145e-12;
    parameter real G_Y_S              = 17.5e-9;
    parameter real Y_LOW_V            = 0.327;
    parameter real Y_HIGH_V           = 1.199;
    parameter real C_OUTPUT_F         = 63e-15;
    parameter real SECOND_SPEC_A      = 2.71e-6;
    parameter real SECOND_THRESHOLD_V = 0.333;
    parameter real SECOND_SLOPE_V     = 27.8e-3;
    parameter real I_SINK_A           = 2.24e-6;
    parameter real SINK_EARLY_V       = 2.02;
    parameter real V_OUT_LOW          = 0.0;
    parameter real V_OUT_HIGH         = 1.197;
    parameter real THERMAL_V          = 25.9e-3;
    parameter real TAIL_POWER         = 0.958;
    parameter real GBW_POWER          = 0.941;
    parameter real G_Y_POWER          = 0.863;
    parameter real SINK_POWER         = 0.966;
    parameter real Y_LOW_DECADE_V     = -0.063;
    parameter real CLAMP_KNEE_POS_V   = 0.301;
    parameter real CLAMP_KNEE_NEG_V   = 0.297;
    parameter real CLAMP_DECADE_POS_V = 0.0756;
    parameter real CLAMP_DECADE_NEG_V = 0.0752;
    parameter real CLAMP_PULL_POS_V   = 0.0374;
    parameter real CLAMP_PULL_NEG_V   = 0.0337;
    parameter real CLAMP_REPLICA_POWER = 0.997;
    parameter real CMP_HYST_V         = 7e-3;
    parameter real CMP_OFFSET_V       = 0.0;
    parameter real CMP_DELAY_S        = 0.5e-6;
    parameter real BIAS_SCALE         = 1.0;
    parameter real REPLICA_SCALE      = 1.0;
    parameter bit  CLAMPED            = 1'b1;

`define MODEL_PARAMETERS \
    .STEP_S(STEP_S), .VDD(VDD), .VCM(VCM), .R_OHM(R_OHM), \
    .C_FIXED_F(C_FIXED_F), .C_LSB_F(C_LSB_F), .C_LEAD_F(C_LEAD_F), .C_KICK_F(C_KICK_F), \
    .C_SUM_F(C_SUM_F), .C_LOAD_F(C_LOAD_F), .GBW_HZ(GBW_HZ), \
    .SLEW_RISE_V_S(SLEW_RISE_V_S), .SLEW_FALL_V_S(SLEW_FALL_V_S), \
    .C_MILLER_F(C_MILLER_F), .R_ZERO_OHM(R_ZERO_OHM), .C_Y_F(C_Y_F), .G_Y_S(G_Y_S), \
    .Y_LOW_V(Y_LOW_V), .Y_HIGH_V(Y_HIGH_V), .C_OUTPUT_F(C_OUTPUT_F), \
    .SECOND_SPEC_A(SECOND_SPEC_A), .SECOND_THRESHOLD_V(SECOND_THRESHOLD_V), \
    .SECOND_SLOPE_V(SECOND_SLOPE_V), .I_SINK_A(I_SINK_A), .SINK_EARLY_V(SINK_EARLY_V), \
    .V_OUT_LOW(V_OUT_LOW), .V_OUT_HIGH(V_OUT_HIGH), .THERMAL_V(THERMAL_V), \
    .TAIL_POWER(TAIL_POWER), .GBW_POWER(GBW_POWER), .G_Y_POWER(G_Y_POWER), \
    .SINK_POWER(SINK_POWER), .Y_LOW_DECADE_V(Y_LOW_DECADE_V), \
    .CLAMP_KNEE_POS_V(CLAMP_KNEE_POS_V), .CLAMP_KNEE_NEG_V(CLAMP_KNEE_NEG_V), \
    .CLAMP_DECADE_POS_V(CLAMP_DECADE_POS_V), .CLAMP_DECADE_NEG_V(CLAMP_DECADE_NEG_V), \
    .CLAMP_PULL_POS_V(CLAMP_PULL_POS_V), .CLAMP_PULL_NEG_V(CLAMP_PULL_NEG_V), \
    .CLAMP_REPLICA_POWER(CLAMP_REPLICA_POWER), \
    .CMP_HYST_V(CMP_HYST_V), .CMP_OFFSET_V(CMP_OFFSET_V), .CMP_DELAY_S(CMP_DELAY_S), \
    .BIAS_SCALE(BIAS_SCALE), .REPLICA_SCALE(REPLICA_SCALE), .CLAMPED(CLAMPED)

    initial begin
        if (STEP_S <= 0.0 || R_OHM <= 0.0 || C_FIXED_F <= 0.0 || C_LSB_F < 0.0 || GBW_HZ <= 0.0 ||
            SLEW_RISE_V_S <= 0.0 || SLEW_FALL_V_S <= 0.0 || C_MILLER_F <= 0.0 || R_ZERO_OHM <= 0.0 ||
            C_Y_F <= 0.0 || G_Y_S < 0.0 || Y_HIGH_V <= Y_LOW_V || SECOND_SPEC_A <= 0.0 ||
            SECOND_SLOPE_V <= 0.0 || I_SINK_A <= 0.0 || SINK_EARLY_V <= 0.0 || THERMAL_V <= 0.0 ||
            V_OUT_HIGH <= V_OUT_LOW || BIAS_SCALE <= 0.0 || REPLICA_SCALE <= 0.0)
            $fatal(1, "a model parameter is out of its range");
    end
