`timescale 1ns/1ps

// Real-number model of the wrapsafe biquad with its calibration switches. Two
// integrators and an inverter close the Tow-Thomas loop; each block keeps its
// own equations and every node moves on one fixed time step. The amplifiers
// slew, run out of output current and saturate like the transistors, and the
// clamps hold the capacitor voltages near their knees.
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
    parameter real GBW_HZ             = 1.45e6,
    parameter real A0_DB              = 75.0,
    parameter real SLEW_RISE_V_S      = 0.5e6,
    parameter real SLEW_FALL_V_S      = 0.5e6,
    parameter real I_SOURCE_A         = 20e-6,
    parameter real I_SINK_A           = 1.8e-6,
    parameter real V_OUT_LOW          = 0.05,
    parameter real V_OUT_HIGH         = 1.15,
    parameter real CLAMP_KNEE_POS_V   = 0.30,
    parameter real CLAMP_KNEE_NEG_V   = 0.30,
    parameter real CLAMP_DECADE_POS_V = 0.06,
    parameter real CLAMP_DECADE_NEG_V = 0.06,
    parameter real CMP_HYST_V         = 7e-3,
    parameter real CMP_OFFSET_V       = 0.0,
    parameter real CMP_DELAY_S        = 0.5e-6,
    parameter real BIAS_SCALE         = 1.0,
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

    // Lossy summing integrator, band-pass output
    integrator #(
        .STEP_S(STEP_S), .VCM(VCM), .C_FIXED_F(C_FIXED_F), .C_LSB_F(C_LSB_F),
        .C_SUM_F(C_SUM_F + C_LEAD_F), .C_OUT_F(C_LOAD_F + C_WIRE_V1),
        .GBW_HZ(GBW_HZ), .A0_DB(A0_DB), .SLEW_RISE_V_S(SLEW_RISE_V_S), .SLEW_FALL_V_S(SLEW_FALL_V_S),
        .I_SOURCE_A(I_SOURCE_A), .I_SINK_A(I_SINK_A), .V_OUT_LOW(V_OUT_LOW), .V_OUT_HIGH(V_OUT_HIGH),
        .BIAS_SCALE(BIAS_SCALE), .KNEE_POS_V(CLAMP_KNEE_POS_V), .KNEE_NEG_V(CLAMP_KNEE_NEG_V),
        .DECADE_POS_V(CLAMP_DECADE_POS_V), .DECADE_NEG_V(CLAMP_DECADE_NEG_V), .CLAMPED(CLAMPED)
    ) integrator1 (
        .step(step), .code(trim),
        .i_in(i_r31 + i_lead + i_in + i_q), .i_load(i_r12 + i_q),
        .out(vout), .sum(n1), .slope_out(slope_v1)
    );

    // Integrator, low-pass node v2
    integrator #(
        .STEP_S(STEP_S), .VCM(VCM), .C_FIXED_F(C_FIXED_F), .C_LSB_F(C_LSB_F),
        .C_SUM_F(C_SUM_F + C_KICK_F), .C_OUT_F(C_WIRE_V2),
        .GBW_HZ(GBW_HZ), .A0_DB(A0_DB), .SLEW_RISE_V_S(SLEW_RISE_V_S), .SLEW_FALL_V_S(SLEW_FALL_V_S),
        .I_SOURCE_A(I_SOURCE_A), .I_SINK_A(I_SINK_A), .V_OUT_LOW(V_OUT_LOW), .V_OUT_HIGH(V_OUT_HIGH),
        .BIAS_SCALE(BIAS_SCALE), .KNEE_POS_V(CLAMP_KNEE_POS_V), .KNEE_NEG_V(CLAMP_KNEE_NEG_V),
        .DECADE_POS_V(CLAMP_DECADE_POS_V), .DECADE_NEG_V(CLAMP_DECADE_NEG_V), .CLAMPED(CLAMPED)
    ) integrator2 (
        .step(step), .code(trim),
        .i_in(i_r12 + i_neg + i_kick), .i_load(i_r23),
        .out(v2), .sum(n2), .slope_out(slope_v2)
    );

    // Unity inverter, v3 = -v2
    inverter #(
        .STEP_S(STEP_S), .VCM(VCM), .R_OHM(R_OHM), .C_SUM_F(C_SUM_F), .C_OUT_F(C_WIRE_V3 + C_LEAD_F),
        .GBW_HZ(GBW_HZ), .A0_DB(A0_DB), .SLEW_RISE_V_S(SLEW_RISE_V_S), .SLEW_FALL_V_S(SLEW_FALL_V_S),
        .I_SOURCE_A(I_SOURCE_A), .I_SINK_A(I_SINK_A), .V_OUT_LOW(V_OUT_LOW), .V_OUT_HIGH(V_OUT_HIGH),
        .BIAS_SCALE(BIAS_SCALE)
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
