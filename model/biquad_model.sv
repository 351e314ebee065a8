`timescale 1ns/1ps

// Real-number model of the wrapsafe biquad with its calibration switches. Two
// integrators and an inverter close the Tow-Thomas loop; each block keeps its
// own equations and every node moves on one fixed time step. The amplifiers
// carry their first-stage and Miller nodes, so they slew, run short of sink
// current and come back from their rails like the transistors, and the clamps
// hold the capacitor voltages near knees that follow the replicas' bias.
module biquad_model #(
    parameter real STEP_S             = 10e-9,
    parameter real VDD                = 1.2,
    parameter real VCM                = 0.6,
    parameter real R_OHM              = 1e6,
    parameter real C_FIXED_F          = 9.9e-12,
    parameter real C_LSB_F            = 0.28e-12,
    parameter real C_LEAD_F           = 0.5e-12,
    parameter real C_KICK_F           = 0.5e-12,
    parameter real C_SUM_F            = 0.2e-12,
    parameter real C_LOAD_F           = 2e-12,
    parameter real GBW_HZ             = 1.33e6,
    parameter real SLEW_RISE_V_S      = 0.6e6,
    parameter real SLEW_FALL_V_S      = 0.6e6,
    parameter real C_MILLER_F         = 0.72e-12,
    parameter real R_ZERO_OHM         = 145e3,
    parameter real C_Y_F              = 0.18e-12,
    parameter real G_Y_S              = 17e-9,
    parameter real Y_LOW_V            = 0.33,
    parameter real Y_HIGH_V           = 1.2,
    parameter real C_OUTPUT_F         = 50e-15,
    parameter real SECOND_SPEC_A      = 4e-6,
    parameter real SECOND_THRESHOLD_V = 0.36,
    parameter real SECOND_SLOPE_V     = 32e-3,
    parameter real I_SINK_A           = 2.2e-6,
    parameter real SINK_EARLY_V       = 2.0,
    parameter real V_OUT_LOW          = 0.0,
    parameter real V_OUT_HIGH         = 1.2,
    parameter real THERMAL_V          = 25.9e-3,
    parameter real TAIL_POWER         = 1.0,
    parameter real GBW_POWER          = 1.0,
    parameter real G_Y_POWER          = 1.0,
    parameter real SINK_POWER         = 1.0,
    parameter real Y_LOW_DECADE_V     = 0.0,
    parameter real CLAMP_KNEE_POS_V   = 0.30,
    parameter real CLAMP_KNEE_NEG_V   = 0.30,
    parameter real CLAMP_DECADE_POS_V = 0.075,
    parameter real CLAMP_DECADE_NEG_V = 0.075,
    parameter real CLAMP_PULL_POS_V   = 0.045,
    parameter real CLAMP_PULL_NEG_V   = 0.045,
    parameter real CLAMP_REPLICA_POWER = 1.0,
    parameter real CMP_HYST_V         = 7e-3,
    parameter real CMP_OFFSET_V       = 0.0,
    parameter real CMP_DELAY_S        = 0.5e-6,
    parameter real BIAS_SCALE         = 1.0,
    parameter real REPLICA_SCALE      = 1.0,
    parameter bit  CLAMPED            = 1'b1
) (
    input  real        vin,
    input  logic [5:0] trim,
    input  logic       in_on,
    input  logic       q_on,
    input  logic       neg_on,
    input  logic       cmp_en,
    input  logic       kick,
    output real        vout,
    output real        v2,
    output real        vcm,
    output logic       cmp
);

    // Wire loads of the schematic
    localparam real C_WIRE_V1 = 40e-15;
    localparam real C_WIRE_V2 = 40e-15;
    localparam real C_WIRE_V3 = 30e-15;

    logic step = 1'b0;
    always #(STEP_S * 0.5e9) step = ~step;

    assign vcm = VCM;

    real n1, n2, n3, v3;
    real slope_v1, slope_v2, slope_v3;
    real i_in, i_q, i_neg, i_kick;
    real i_r12, i_r31, i_r23, i_lead;

    // Loop resistors and the lead across R31
    initial begin
        i_r12 = 0.0;
        i_r31 = 0.0;
        i_r23 = 0.0;
        i_lead = 0.0;
    end

    always @(negedge step) begin
        i_r12  = (vout - n2) / R_OHM;
        i_r31  = (v3 - n1) / R_OHM;
        i_r23  = (v2 - n3) / R_OHM;
        i_lead = C_LEAD_F * slope_v3;
    end

    switches #(
        .STEP_S(STEP_S), .VDD(VDD), .R_IN_OHM(5.0 * R_OHM), .R_Q_OHM(5.0 * R_OHM),
        .R_NEG_OHM(10.0 * R_OHM), .C_KICK_F(C_KICK_F)
    ) calibration (
        .step(step), .in_on(in_on), .q_on(q_on), .neg_on(neg_on), .kick(kick),
        .vin(vin), .v1(vout), .n1(n1), .v3(v3), .n2(n2),
        .i_in(i_in), .i_q(i_q), .i_neg(i_neg), .i_kick(i_kick)
    );

    // Amplifier parameters, the same for all three
`define AMPLIFIER_OF_THE_MODEL \
        .GBW_HZ(GBW_HZ), .SLEW_RISE_V_S(SLEW_RISE_V_S), .SLEW_FALL_V_S(SLEW_FALL_V_S), \
        .C_MILLER_F(C_MILLER_F), .R_ZERO_OHM(R_ZERO_OHM), .C_Y_F(C_Y_F), .G_Y_S(G_Y_S), \
        .Y_LOW_V(Y_LOW_V), .Y_HIGH_V(Y_HIGH_V), .C_OUTPUT_F(C_OUTPUT_F), \
        .SECOND_SPEC_A(SECOND_SPEC_A), .SECOND_THRESHOLD_V(SECOND_THRESHOLD_V), \
        .SECOND_SLOPE_V(SECOND_SLOPE_V), .I_SINK_A(I_SINK_A), .SINK_EARLY_V(SINK_EARLY_V), \
        .V_OUT_LOW(V_OUT_LOW), .V_OUT_HIGH(V_OUT_HIGH), .THERMAL_V(THERMAL_V), \
        .TAIL_POWER(TAIL_POWER), .GBW_POWER(GBW_POWER), .G_Y_POWER(G_Y_POWER), \
        .SINK_POWER(SINK_POWER), .Y_LOW_DECADE_V(Y_LOW_DECADE_V), .BIAS_SCALE(BIAS_SCALE)

    // Lossy summing integrator, band-pass output
    integrator #(
        .STEP_S(STEP_S), .VDD(VDD), .VCM(VCM), .C_FIXED_F(C_FIXED_F), .C_LSB_F(C_LSB_F),
        .C_SUM_F(C_SUM_F + C_LEAD_F), .C_OUT_F(C_LOAD_F + C_WIRE_V1),
        `AMPLIFIER_OF_THE_MODEL,
        .KNEE_POS_V(CLAMP_KNEE_POS_V), .KNEE_NEG_V(CLAMP_KNEE_NEG_V),
        .DECADE_POS_V(CLAMP_DECADE_POS_V), .DECADE_NEG_V(CLAMP_DECADE_NEG_V),
        .PULL_POS_V(CLAMP_PULL_POS_V), .PULL_NEG_V(CLAMP_PULL_NEG_V),
        .REPLICA_POWER(CLAMP_REPLICA_POWER), .REPLICA_SCALE(REPLICA_SCALE), .CLAMPED(CLAMPED)
    ) integrator1 (
        .step(step), .code(trim),
        .i_in(i_r31 + i_lead + i_in + i_q), .i_load(i_r12 + i_q),
        .out(vout), .sum(n1), .slope_out(slope_v1)
    );

    // Integrator, low-pass node v2
    integrator #(
        .STEP_S(STEP_S), .VDD(VDD), .VCM(VCM), .C_FIXED_F(C_FIXED_F), .C_LSB_F(C_LSB_F),
        .C_SUM_F(C_SUM_F + C_KICK_F), .C_OUT_F(C_WIRE_V2),
        `AMPLIFIER_OF_THE_MODEL,
        .KNEE_POS_V(CLAMP_KNEE_POS_V), .KNEE_NEG_V(CLAMP_KNEE_NEG_V),
        .DECADE_POS_V(CLAMP_DECADE_POS_V), .DECADE_NEG_V(CLAMP_DECADE_NEG_V),
        .PULL_POS_V(CLAMP_PULL_POS_V), .PULL_NEG_V(CLAMP_PULL_NEG_V),
        .REPLICA_POWER(CLAMP_REPLICA_POWER), .REPLICA_SCALE(REPLICA_SCALE), .CLAMPED(CLAMPED)
    ) integrator2 (
        .step(step), .code(trim),
        .i_in(i_r12 + i_neg + i_kick), .i_load(i_r23),
        .out(v2), .sum(n2), .slope_out(slope_v2)
    );

    // Unity inverter, v3 = -v2
    inverter #(
        .STEP_S(STEP_S), .VDD(VDD), .VCM(VCM), .R_OHM(R_OHM), .C_SUM_F(C_SUM_F), .C_OUT_F(C_WIRE_V3 + C_LEAD_F),
        `AMPLIFIER_OF_THE_MODEL
    ) inverter3 (
        .step(step), .vin(v2), .i_load(i_r31 + i_neg),
        .out(v3), .sum(n3), .slope_out(slope_v3)
    );

    // Zero-crossing comparator on v2
    comparator #(
        .HYST_V(CMP_HYST_V), .OFFSET_V(CMP_OFFSET_V), .DELAY_S(CMP_DELAY_S)
    ) detector (
        .vp(v2), .vn(vcm), .en(cmp_en), .out(cmp)
    );

endmodule

`undef AMPLIFIER_OF_THE_MODEL
