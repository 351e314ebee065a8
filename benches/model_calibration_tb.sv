`timescale 1ns/1ps

// Power-up calibration of the model with the logic, then a ring of the damped filter
module model_calibration_tb;

    `include "model_parameters.svh"

    parameter real RESET_AT_S         = 50e-6;
    parameter real SETTLE_BAND_V      = 10e-3;
    parameter real RING_AT_S          = 5e-3;
    parameter real STOP_S             = 7e-3;

    real vin, vout, v2, vcm;
    logic clk, rst_n, clock_on;
    logic [5:0] trim;
    logic in_on, q_on, neg_on, cmp_en, kick, cmp, cal_done, cal_err;

    biquad_cal logic_block (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .trim(trim), .in_on(in_on), .q_on(q_on),
        .neg_on(neg_on), .cmp_en(cmp_en), .kick(kick), .cal_done(cal_done), .cal_err(cal_err)
    );

    biquad_model #(
        `MODEL_PARAMETERS
    ) dut (
        .vin(vin), .trim(trim), .in_on(in_on), .q_on(q_on), .neg_on(neg_on), .cmp_en(cmp_en),
        .kick(kick), .vout(vout), .v2(v2), .vcm(vcm), .cmp(cmp)
    );

    // 1 MHz clock, stopped once cal_done rises
    initial begin
        clk = 1'b0;
        clock_on = 1'b1;
        forever begin
            #500 clk = clock_on;
            #500 clk = 1'b0;
        end
    end

    always @(posedge cal_done) clock_on = 1'b0;

    real done_at, settled_at, t_now, rest;
    initial begin
        if (STEP_S <= 0.0 || RING_AT_S >= STOP_S)
            $fatal(1, "STEP_S must be positive and RING_AT_S before STOP_S");
        done_at = -1.0;
        settled_at = -1.0;
        vin = VCM;
        rst_n = 1'b0;
        #(RESET_AT_S * 1e9) rst_n = 1'b1;
    end

    always @(posedge cal_done) begin
        done_at = $realtime * 1e-9;
        $display("cal_done_ms %.4f", done_at * 1e3);
        $display("trim_code %0d", trim);
        $display("cal_err %0d", cal_err);
    end

    // Settling to rest, then a 1 us, 50 mV input pulse and the ring
    real last, peak, crossing_last;
    integer crossings;
    initial begin
        last = 0.0;
        peak = 0.0;
        crossings = 0;
        forever begin
            #(STEP_S * 1e9);
            t_now = $realtime * 1e-9;
            if (done_at > 0.0 && t_now < RING_AT_S) begin
                if (vout - vcm > SETTLE_BAND_V || vcm - vout > SETTLE_BAND_V)
                    settled_at = -1.0;
                else if (settled_at < 0.0)
                    settled_at = t_now;
            end
            if (t_now >= RING_AT_S && t_now < RING_AT_S + 1e-6)
                vin = VCM + 0.05;
            else
                vin = VCM;
            if (t_now >= RING_AT_S + 1e-6) begin
                if (vout - vcm > peak) peak = vout - vcm;
                if (vcm - vout > peak) peak = vcm - vout;
                if (last < 0.0 && vout - vcm >= 0.0) begin
                    $display("ring %.9e %.6e", t_now - STEP_S * (vout - vcm) / (vout - vcm - last), peak);
                    peak = 0.0;
                end
            end
            last = vout - vcm;
            if (t_now >= STOP_S) begin
                if (done_at < 0.0)
                    $display("cal_done never rose");
                else if (settled_at < 0.0)
                    $display("never settled");
                else
                    $display("settle_ms %.4f", settled_at * 1e3);
                $display("done");
                $finish;
            end
        end
    end

endmodule
