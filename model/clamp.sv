`timescale 1ns/1ps

// Source-driven MOS clamp across an integrator capacitor. Each side's gate
// comes from a replica that carries the replica current from a divider tap,
// so the side passes that current where the output reaches the tap, and one
// decade more for every DECADE volts beyond. The replica current follows the
// replicas' bias, and the pull it gives each tap towards vcm is proportional
// to it, so at a lower bias the tap and the 100 nA knee move outward. Above
// 10 uA the devices leave weak inversion; we continue with the conductance
// reached there, which keeps the current finite for a preload to the rails.
module clamp #(
    parameter real KNEE_POS_V    = 0.30,
    parameter real KNEE_NEG_V    = 0.30,
    parameter real DECADE_POS_V  = 0.075,
    parameter real DECADE_NEG_V  = 0.075,
    parameter real PULL_POS_V    = 0.045,
    parameter real PULL_NEG_V    = 0.045,
    parameter real REPLICA_POWER = 1.0,
    parameter real REPLICA_SCALE = 1.0,
    parameter bit  PRESENT       = 1'b1
) (
    input  logic step,
    input  real v,     // out - sum
    output real i,     // from out into sum
    output real g      // di/dv
);

    localparam real I_KNEE = 100e-9;
    localparam real I_TOP  = 10e-6;
    localparam real LN10   = 2.302585093;

    real share, knee_pos, knee_neg;

    // Replica current against full bias, and the knees it leaves
    initial begin
        share = REPLICA_SCALE ** REPLICA_POWER;
        knee_pos = KNEE_POS_V + PULL_POS_V * (1.0 - share) - DECADE_POS_V * $log10(share);
        knee_neg = KNEE_NEG_V + PULL_NEG_V * (1.0 - share) - DECADE_NEG_V * $log10(share);
        i = 0.0;
        g = 0.0;
    end

    real side_i, side_g;

    task automatic side(input real x, input real knee, input real decade);
        real top_v;
        top_v = knee + decade * $log10(I_TOP / I_KNEE);
        if (x < top_v) begin
            side_i = I_KNEE * 10.0 ** ((x - knee) / decade);
            side_g = side_i * LN10 / decade;
        end else begin
            side_i = I_TOP * (1.0 + LN10 * (x - top_v) / decade);
            side_g = I_TOP * LN10 / decade;
        end
    endtask

    real i_pos, g_pos;

    always @(negedge step) begin
        if (PRESENT) begin
            side(v, knee_pos, DECADE_POS_V);
            i_pos = side_i;
            g_pos = side_g;
            side(-v, knee_neg, DECADE_NEG_V);
            i = i_pos - side_i;
            g = g_pos + side_g;
        end else begin
            i = 0.0;
            g = 0.0;
        end
    end

endmodule
