`timescale 1ns/1ps

// Zero-crossing comparator with hysteresis about its offset, and its delay to
// the buffered output. Disabled, it holds its output low.
module comparator #(
    parameter real HYST_V   = 7e-3,
    parameter real OFFSET_V = 0.0,
    parameter real DELAY_S  = 0.5e-6
) (
    input  real  vp,
    input  real  vn,
    input  logic en,
    output logic out
);

    logic decision = 1'b0;

    always @* begin
        if (en !== 1'b1)
            decision = 1'b0;
        else if (vp - vn > OFFSET_V + HYST_V / 2.0)
            decision = 1'b1;
        else if (vp - vn < OFFSET_V - HYST_V / 2.0)
            decision = 1'b0;
    end

    initial out = 1'b0;

    always @(decision)
        out <= #(DELAY_S * 1e9) decision;

endmodule
