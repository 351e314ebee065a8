`timescale 1ns/1ps

// Rising crossings of a node through its reference, each with the cycle's peak deviation
module model_cycles #(
    parameter real STEP_S = 10e-9,
    parameter real STOP_S = 2e-3
) (
    input real v,
    input real reference
);

    real last, peak, now, deviation;

    initial begin
        last = 0.0;
        peak = 0.0;
        forever begin
            #(STEP_S * 1e9);
            now = $realtime * 1e-9;
            deviation = v - reference;
            if (deviation > peak) peak = deviation;
            if (-deviation > peak) peak = -deviation;
            if (last < 0.0 && deviation >= 0.0) begin
                $display("cycle %.9e %.6e", now - STEP_S * deviation / (deviation - last), peak);
                peak = 0.0;
            end
            last = deviation;
            if (now >= STOP_S) begin
                $display("final %.6e", peak);
                $display("done");
                $finish;
            end
        end
    end

endmodule
