`timescale 1ns/1ps

// Source-driven MOS clamp across an integrator capacitor. Each side passes
// 100 nA at its knee and rises one decade per DECADE volts. Above 10 uA the
// devices leave weak inversion; we continue with the conductance reached
// there, which keeps the current finite for a preload to the rails.
module clamp #(
    parameter real KNEE_POS_V   = 0.30,
    parameter real KNEE_NEG_V   = 0.30,
    parameter real DECADE_POS_V = 0.06,
    parameter real DECADE_NEG_V = 0.06,
    parameter bit  PRESENT      = 1'b1
) (
    input  logic step,
    input  real v,     // out - sum
    output real i      // from out into sum
);

    localparam real I_KNEE = 100e-9;
    localparam real I_TOP  = 10e-6;
    localparam real LN10   = 2.302585093;

    function automatic real side(input real x, input real knee, input real decade);
        real top_v;
        top_v = knee + decade * $log10(I_TOP / I_KNEE);
        if (x < top_v)
            side = I_KNEE * 10.0 ** ((x - knee) / decade);
        else
            side = I_TOP * (1.0 + LN10 * (x - top_v) / decade);
    endfunction

    initial i = 0.0;

    always @(negedge step)
        i = PRESENT ? side(v, KNEE_POS_V, DECADE_POS_V) - side(-v, KNEE_NEG_V, DECADE_NEG_V) : 0.0;

endmodule
