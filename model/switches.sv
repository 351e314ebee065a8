`timescale 1ns/1ps

// Calibration switches. S_in and S_Q close the input and damping resistors on
// the first summing node, S_neg closes R_neg from v3 to the second. Their
// on-resistance is a few kohm against megohms, so we leave it out. The kick
// line steps C_kick onto the second summing node; its charge arrives in the
// step after the edge.
module switches #(
    parameter real STEP_S   = 10e-9,
    parameter real VDD      = 1.2,
    parameter real R_IN_OHM  = 5e6,
    parameter real R_Q_OHM   = 5e6,
    parameter real R_NEG_OHM = 10e6,
    parameter real C_KICK_F = 0.5e-12
) (
    input  logic step,
    input  logic in_on,
    input  logic q_on,
    input  logic neg_on,
    input  logic kick,
    input  real  vin,
    input  real  v1,
    input  real  n1,
    input  real  v3,
    input  real  n2,
    output real  i_in,     // vin into n1
    output real  i_q,      // v1 into n1
    output real  i_neg,    // v3 into n2
    output real  i_kick    // kick line into n2
);

    always @(negedge step) begin
        i_in  = (in_on === 1'b1) ? (vin - n1) / R_IN_OHM : 0.0;
        i_q   = (q_on === 1'b1) ? (v1 - n1) / R_Q_OHM : 0.0;
        i_neg = (neg_on === 1'b1) ? (v3 - n2) / R_NEG_OHM : 0.0;
    end

    real v_kick, v_kick_next;
    logic started = 1'b0;

    initial begin
        v_kick = 0.0;
        i_kick = 0.0;
        i_in = 0.0;
        i_q = 0.0;
        i_neg = 0.0;
    end

    always @(posedge step) begin
        if (kick === 1'b1)
            v_kick_next = VDD;
        else if (kick === 1'b0)
            v_kick_next = 0.0;
        else
            v_kick_next = v_kick;

        // The line's level at the first step is where it rests
        if (!started) begin
            i_kick <= 0.0;
            started <= 1'b1;
        end else begin
            i_kick <= C_KICK_F * (v_kick_next - v_kick) / STEP_S;
        end
        v_kick <= v_kick_next;
    end

endmodule
