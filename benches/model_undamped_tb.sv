`timescale 1ns/1ps

// Undamped loop of the model at a fixed code, kicked once as in a trial
module model_undamped_tb;

    `include "model_parameters.svh"

    parameter integer CODE            = 21;
    parameter real KICK_AT_S          = 20e-6;
    parameter real STOP_S             = 2e-3;
    parameter real PRELOAD_V          = 0.0;

    real vin, vout, v2, vcm;
    logic [5:0] trim;
    logic kick, cmp;

    biquad_model #(
        `MODEL_PARAMETERS
    ) dut (
        .vin(vin), .trim(trim), .in_on(1'b0), .q_on(1'b0), .neg_on(1'b1), .cmp_en(1'b1),
        .kick(kick), .vout(vout), .v2(v2), .vcm(vcm), .cmp(cmp)
    );

    initial begin
        if (CODE < 0 || CODE > 63)
            $fatal(1, "CODE %0d is outside 0 to 63", CODE);
        if (STEP_S <= 0.0 || STOP_S <= KICK_AT_S || KICK_AT_S <= 0.0)
            $fatal(1, "STEP_S, KICK_AT_S and STOP_S must be positive and in order");
        trim = CODE[5:0];
        kick = 1'b1;
        vin = VCM;
        // A charged second capacitor brings the loop to its clamps sooner
        #0.001 dut.integrator2.out = VCM + PRELOAD_V;
        #(KICK_AT_S * 1e9 - 0.001) kick = 1'b0;
    end

    model_cycles #(.STEP_S(STEP_S), .STOP_S(STOP_S)) crossings (.v(v2), .reference(vcm));

endmodule
