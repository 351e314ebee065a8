`timescale 1ns/1ps

// Self-checking testbench for biquad_cal, with a square-wave stand-in for the loop
module biquad_cal_tb;

    localparam real CLOCK_NS = 1000.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cmp = 1'b0;
    logic clock_on = 1'b0;

    logic [5:0] trim;
    logic in_on, q_on, neg_on, cmp_en, kick, cal_done, cal_err;

    biquad_cal dut (.*);

    int checks = 0;
    int errors = 0;

    // Icarus misreads $isunknown on a concatenation of port nets, so we use
    // the reduction XOR, which is X whenever any bit is X or Z.
    function automatic logic outputs_unknown();
        return (^{trim, in_on, q_on, neg_on, cmp_en, kick, cal_done, cal_err}) === 1'bx;
    endfunction

    task automatic check(input logic ok, input string what);
        checks++;
        if (!ok) begin
            errors++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // Clock, 1 MHz while clock_on
    always begin
        #(CLOCK_NS / 2.0);
        if (clock_on) clk = ~clk;
    end

    // Loop stand-in
    // The loop runs at 10 kHz when the array holds C(target), and its period
    // scales with C(code) = 9.9 pF + code x 0.28 pF. It oscillates only while
    // it is undamped with the comparator on, and only while alive is set.
    real  target = 21.0;
    logic alive = 1'b1;
    logic revive_on_kick = 1'b0;
    logic ring_on_kick = 1'b0;
    int   ring_left = 0;

    wire running = cmp_en && neg_on && !q_on && !in_on && alive;

    function automatic real half_period_ns(input logic [5:0] code);
        return 0.5e5 * (9.9 + 0.28 * code) / (9.9 + 0.28 * target);
    endfunction

    // Crossings start 333 ns after a clock edge so that none lands on one.
    initial forever begin
        cmp = 1'b0;
        wait (running);
        #333;
        while (running) begin
            #(half_period_ns(trim));
            cmp = running ? ~cmp : 1'b0;
            if (ring_on_kick && ring_left > 0) begin
                ring_left--;
                if (ring_left == 0) alive = 1'b0;
            end
        end
    end

    int kick_edges = 0;

    // A damped loop rings for eight periods after each kick
    always @(kick) begin
        kick_edges++;
        if (revive_on_kick) alive = 1'b1;
        if (ring_on_kick) begin
            alive = 1'b1;
            ring_left = 16;
        end
    end

    // No unknown output while the clock runs
    int unknown_clocks = 0;

    always @(posedge clk) begin
        if (rst_n && outputs_unknown()) unknown_clocks++;
    end

    task automatic check_safe(input string when);
        check(!outputs_unknown(), {when, ": an output is unknown"});
        check(trim === 6'd21, {when, ": trim is not 21"});
        check(in_on === 1'b1 && q_on === 1'b1, {when, ": input or damping is off"});
        check(neg_on === 1'b0 && cmp_en === 1'b0, {when, ": negative damping or comparator is on"});
        check(kick === 1'b1, {when, ": kick is not high"});
        check(cal_done === 1'b0 && cal_err === 1'b0, {when, ": cal_done or cal_err is set"});
    endtask

    task automatic check_restored(input string name);
        check(cal_done === 1'b1, {name, ": cal_done is low"});
        check(in_on === 1'b1 && q_on === 1'b1, {name, ": input or damping not restored"});
        check(neg_on === 1'b0 && cmp_en === 1'b0, {name, ": negative damping or comparator left on"});
    endtask

    // Trials ended, including those of the nearest step
    int trials = 0;

    always @(posedge clk) if (rst_n && dut.trial_end) trials++;

    // Reset with the clock running, then release on a falling clock edge
    task automatic reset_and_release();
        rst_n = 1'b0;
        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk);
        kick_edges = 0;
        trials = 0;
        rst_n = 1'b1;
    endtask

    task automatic wait_done(input string name);
        for (int n = 0; n < 20000 && cal_done !== 1'b1; n++) @(posedge clk);
        check(cal_done === 1'b1, {name, ": no cal_done within 20 ms"});
        @(negedge clk);
    endtask

    task automatic calibrate(input real where, input logic [5:0] expected,
                             input logic expected_err, input string name);
        target = where;
        alive = 1'b1;
        revive_on_kick = 1'b0;
        reset_and_release();
        wait_done(name);
        check_restored(name);
        check(trim === expected, $sformatf("%s: code %0d, expected %0d", name, trim, expected));
        check(cal_err === expected_err, $sformatf("%s: cal_err %b", name, cal_err));
        check(kick_edges == 1, $sformatf("%s: %0d kick edges, expected 1", name, kick_edges));
    endtask

    initial begin
        int clocks;

        $timeformat(-6, 1, " us", 0);

        // Reset without a clock
        #2000;
        rst_n = 1'b0;
        #1000;
        check_safe("reset without clock");

        // Settle and start lengths, then a full run at the typical corner
        target = 21.0;
        reset_and_release();
        clocks = 0;
        while (in_on === 1'b1 && clocks < 1000) begin
            @(posedge clk);
            #1;
            clocks++;
        end
        check(clocks == 130, $sformatf("settle took %0d clocks, expected 128 plus 2 for the reset release", clocks));
        check(q_on === 1'b0 && neg_on === 1'b1 && cmp_en === 1'b1, "start: switches not in calibration state");
        check(kick === 1'b0 && kick_edges == 1, "start: kick did not fall exactly once");
        check(trim === 6'd21, "start: trim left 21 before the search");
        clocks = 0;
        while (trim === 6'd21 && clocks < 1000) begin
            @(posedge clk);
            #1;
            clocks++;
        end
        check(clocks == 64, $sformatf("start took %0d clocks, expected 64", clocks));
        check(trim === 6'd32, "first trial code is not 32");
        wait_done("typical");
        check_restored("typical");
        check(trim === 6'd21 && cal_err === 1'b0, $sformatf("typical: code %0d", trim));
        // Bits were kept, so only the upper code is timed after the search
        check(trials == 7, $sformatf("typical: %0d trials, expected 7", trials));
        $display("typical: code %0d", trim);

        // Known codes across the range
        calibrate(2.0,  6'd2,  1'b0, "slow_cold end");
        calibrate(61.0, 6'd61, 1'b0, "fast_hot end");
        calibrate(0.0,  6'd0,  1'b0, "code 0");
        calibrate(63.0, 6'd63, 1'b0, "code 63");
        calibrate(-2.0, 6'd0,  1'b0, "below range");
        // No bit was kept, so codes 0 and 1 are both timed after the search
        check(trials == 8, $sformatf("below range: %0d trials, expected 8", trials));
        calibrate(66.0, 6'd63, 1'b0, "above range");
        calibrate(13.7, 6'd14, 1'b0, "13.7");
        calibrate(40.3, 6'd40, 1'b0, "40.3");
        calibrate(31.7, 6'd32, 1'b0, "31.7");
        calibrate(32.3, 6'd32, 1'b0, "32.3");
        calibrate(7.5,  6'd7,  1'b0, "7.5");

        // Missing oscillation
        target = 21.0;
        alive = 1'b0;
        revive_on_kick = 1'b0;
        reset_and_release();
        wait_done("no oscillation");
        check_restored("no oscillation");
        check(cal_err === 1'b1, "no oscillation: cal_err is low");
        check(trim === 6'd0, $sformatf("no oscillation: code %0d, expected 0", trim));
        // The start kick and one retry; once cal_err is set, later trials end without a kick
        check(kick_edges == 2, $sformatf("no oscillation: %0d kick edges, expected 2", kick_edges));

        // A damped loop that only rings after each kick
        target = 21.0;
        alive = 1'b0;
        ring_on_kick = 1'b1;
        reset_and_release();
        wait_done("damped ring");
        check_restored("damped ring");
        check(cal_err === 1'b1, "damped ring: cal_err is low");
        ring_on_kick = 1'b0;

        // Oscillation lost at the start of the third trial and brought back by a kick
        target = 40.3;
        alive = 1'b1;
        revive_on_kick = 1'b1;
        reset_and_release();
        for (int n = 0; n < 3; n++) @(trim);
        alive = 1'b0;
        wait_done("lost oscillation");
        check_restored("lost oscillation");
        check(trim === 6'd40, $sformatf("lost oscillation: code %0d, expected 40", trim));
        check(cal_err === 1'b0, "lost oscillation: cal_err is set");
        check(kick_edges == 2, $sformatf("lost oscillation: %0d kick edges, expected 2", kick_edges));

        // A crossing 0.8 us before the first trial must not start its count.
        // Counted from there, two periods would end at 150 clocks and keep the MSB.
        alive = 1'b0;
        revive_on_kick = 1'b0;
        reset_and_release();
        @(negedge in_on);
        fork
            begin
                #(64 * CLOCK_NS - 800.0);
                cmp = 1'b1;
                #1000.0;
                cmp = 1'b0;
                for (int n = 0; n < 6; n++) begin
                    #50000.0;
                    cmp = ~cmp;
                end
            end
        join_none
        @(trim);
        check(trim === 6'd32, "stale crossing: first trial code is not 32");
        @(trim);
        check(trim === 6'd16, $sformatf("stale crossing: second trial code %0d, expected 16", trim));
        wait fork;

        // Reset during the search with the clock stopped
        target = 40.3;
        alive = 1'b1;
        revive_on_kick = 1'b0;
        reset_and_release();
        for (int n = 0; n < 1500; n++) @(posedge clk);
        clock_on = 1'b0;
        #20000;
        check(neg_on === 1'b1, "clock stopped: expected to be still in calibration");
        rst_n = 1'b0;
        #1;
        check_safe("reset during search, no clock");
        #50000;
        check_safe("reset held, no clock");
        calibrate(40.3, 6'd40, 1'b0, "after reset");

        // Reset after a finished calibration
        rst_n = 1'b0;
        #1;
        check_safe("reset after done");

        check(unknown_clocks == 0, $sformatf("an output was unknown on %0d clocks", unknown_clocks));

        $display("%0d passed, %0d failed", checks - errors, errors);
        if (errors != 0) $fatal(1, "biquad_cal_tb: %0d checks failed", errors);
        $finish;
    end

endmodule
