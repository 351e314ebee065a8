`timescale 1ns/1ps

// Self-checking bench of biquad_cal around the real-number model of the filter
module logic_tb;

    // Case, set by benches/logic.py
    // SEQUENCE "calibrate" runs one calibration from rest, "typical" the reset
    // and repeat cases one after another, and "no_oscillation" a calibration
    // with the model's R_neg held off (and S_Q held on with DAMPED).
    // Model parameters come from benches/logic.py, which also times the
    // model's own undamped loop to judge the found code.
    parameter string CASE = "typical";
    parameter string SEQUENCE = "typical";
    parameter bit    DAMPED = 1'b0;

    `include "model_parameters.svh"

    localparam real CLOCK_NS = 1000.0;
    localparam real RELEASE_NS = 50.0e3;
    localparam int  DONE_CLOCKS = 6000;
    localparam int  DONE_ERROR_CLOCKS = 20000;

    // Logic and model
    logic clk = 1'b0;
    logic rst_n;
    logic clock_on = 1'b1;
    logic cmp;
    logic [5:0] trim;
    logic in_on, q_on, neg_on, cmp_en, kick, cal_done, cal_err;
    real vout, v2, vcm;

    // The model's neg_on and q_on go through their own nets, so that forcing
    // them leaves the logic's own outputs free to check.
    wire model_neg_on = neg_on;
    wire model_q_on = q_on;

    biquad_cal dut (.*);

    biquad_model #(
        `MODEL_PARAMETERS
    ) model (
        .vin(vcm), .trim(trim), .in_on(in_on), .q_on(model_q_on), .neg_on(model_neg_on),
        .cmp_en(cmp_en), .kick(kick), .vout(vout), .v2(v2), .vcm(vcm), .cmp(cmp));

    always begin
        #(CLOCK_NS / 2.0);
        if (clock_on) clk = ~clk;
    end

    // Checks
    int passed = 0;
    int failed = 0;

    task automatic check(input logic ok, input string name, input string what);
        if (ok === 1'b1) begin
            passed++;
            $display("PASS %s: %s", name, what);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, what);
        end
    endtask

    // Outputs unknown on a clock while out of reset
    int unknown_clocks = 0;

    always @(posedge clk) begin
        if (dut.reset_n === 1'b1 &&
            (^{trim, in_on, q_on, neg_on, cmp_en, kick, cal_done, cal_err}) === 1'bx) unknown_clocks++;
    end

    task automatic check_safe(input string name, input string when);
        check(trim === 6'd21 && in_on === 1'b1 && q_on === 1'b1 && neg_on === 1'b0 &&
              cmp_en === 1'b0 && kick === 1'b1 && cal_done === 1'b0 && cal_err === 1'b0, name,
              $sformatf("%s: trim %0d, in_on %b, q_on %b, neg_on %b, cmp_en %b, kick %b, cal_done %b, cal_err %b, safe state is 21 1 1 0 0 1 0 0",
                        when, trim, in_on, q_on, neg_on, cmp_en, kick, cal_done, cal_err));
    endtask

    task automatic check_restored(input string name);
        check(cal_done === 1'b1 && in_on === 1'b1 && q_on === 1'b1 && neg_on === 1'b0 && cmp_en === 1'b0,
              name, $sformatf("cal_done %b, in_on %b, q_on %b, neg_on %b, cmp_en %b after the sequence, expected 1 1 1 0 0",
                              cal_done, in_on, q_on, neg_on, cmp_en));
    endtask

    // benches/logic.py judges the found code against the model's own
    // undamped frequencies
    task automatic check_code(input string name);
        check(trim !== 6'bx, name, "found code is known");
        $display("FOUND %s %0d", name, trim);
    endtask

    // Release on a falling clock edge with the clock running
    task automatic release_reset();
        clock_on = 1'b1;
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic wait_done(input string name, input int limit);
        int clocks = 0;

        while (cal_done !== 1'b1 && clocks < limit) begin
            @(posedge clk);
            clocks++;
        end
        check(cal_done === 1'b1, name, $sformatf("cal_done after %0d clocks, limit %0d", clocks, limit));
        @(negedge clk);
    endtask

    task automatic calibrate(input string name);
        release_reset();
        wait_done(name, DONE_CLOCKS);
        check_restored(name);
        check(cal_err === 1'b0, name, $sformatf("cal_err %b", cal_err));
        check_code(name);
    endtask

    // Into the third trial of the search, a quarter period after a rising clock edge
    task automatic enter_search();
        release_reset();
        wait (trim === 6'd32);
        @(trim);
        @(trim);
        @(posedge clk);
        #(CLOCK_NS / 4.0);
    endtask

    // Cases at R_NOMINAL
    task automatic typical_sequence();
        logic [5:0] first_code;

        calibrate("from_rest");
        first_code = trim;

        rst_n = 1'b0;
        #(3.0 * CLOCK_NS);
        enter_search();
        check(neg_on === 1'b1, "reset_in_search", $sformatf("loop open before the reset, neg_on %b", neg_on));
        rst_n = 1'b0;
        #1;
        check_safe("reset_in_search", "at once");
        #(5.0 * CLOCK_NS);
        check_safe("reset_in_search", "held 5 clocks");

        calibrate("second_calibration");
        check(trim === first_code, "second_calibration",
              $sformatf("code %0d, first calibration %0d", trim, first_code));

        rst_n = 1'b0;
        #(3.0 * CLOCK_NS);
        enter_search();
        @(negedge clk);
        clock_on = 1'b0;
        #(20.0 * CLOCK_NS);
        check(neg_on === 1'b1, "reset_without_clock", $sformatf("loop open with the clock stopped, neg_on %b", neg_on));
        rst_n = 1'b0;
        #1;
        check_safe("reset_without_clock", "at once");
        #(50.0 * CLOCK_NS);
        check_safe("reset_without_clock", "held 50 us");
    endtask

    // The logic opens the loop, but the model keeps R_neg off
    task automatic no_oscillation();
        force model_neg_on = 1'b0;
        if (DAMPED) force model_q_on = 1'b1;
        release_reset();
        wait_done(CASE, DONE_ERROR_CLOCKS);
        check_restored(CASE);
        check(cal_err === 1'b1, CASE, $sformatf("cal_err %b with R_neg held off%s", cal_err, DAMPED ? " and S_Q held on" : ""));
    endtask

    // Time limit of the whole run
    initial begin
        #(40.0e6);
        $fatal(1, "logic_tb %s: no end after 40 ms", CASE);
    end

    initial begin
        // rst_n falls at time 0 once every flop process waits on its edge
        #0;
        rst_n = 1'b0;
        #(RELEASE_NS);

        if (SEQUENCE == "typical") typical_sequence();
        else if (SEQUENCE == "calibrate") calibrate(CASE);
        else if (SEQUENCE == "no_oscillation") no_oscillation();
        else $fatal(1, "logic_tb: unknown sequence %s", SEQUENCE);

        check(unknown_clocks == 0, CASE, $sformatf("outputs unknown on %0d clocks out of reset", unknown_clocks));

        $display("logic_tb %s: %0d passed, %0d failed", CASE, passed, failed);
        $finish;
    end

endmodule
