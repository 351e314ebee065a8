`timescale 1ns/1ps

// Damped filter of the model after a preload or an input burst
module model_hazard_tb;

    `include "model_parameters.svh"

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
        `MODEL_PARAMETERS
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

    // Highest and lowest v2 about vcm in the last millisecond, as the transistor map reads them
    real high = -1.0, low = 1.0;
    always #(STEP_S * 1e9)
        if ($realtime * 1e-9 >= STOP_S - 1e-3) begin
            if (v2 - vcm > high) high = v2 - vcm;
            if (v2 - vcm < low) low = v2 - vcm;
        end
    final $display("span %.6e %.6e", high, low);

    model_cycles #(.STEP_S(STEP_S), .STOP_S(STOP_S)) crossings (.v(v2), .reference(vcm));

endmodule
