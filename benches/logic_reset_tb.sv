`timescale 1ns/1ps

// Reset test of biquad_cal: unknown outputs after power-up and after a reset in every sequencer state
module logic_reset_tb;

    localparam real CLOCK_NS = 1000.0;
    localparam int  STATE_LIMIT_CLOCKS = 40000;

    int resets = 0;
    int unknown_outputs = 0;
    int unreached = 0;

    // Count each output that is X or Z in any bit
    function automatic int unknown_count(input logic [5:0] trim, input logic in_on, q_on, neg_on,
                                         cmp_en, kick, cal_done, cal_err);
        return int'((^trim) === 1'bx) + int'(in_on !== 1'b0 && in_on !== 1'b1) +
               int'(q_on !== 1'b0 && q_on !== 1'b1) + int'(neg_on !== 1'b0 && neg_on !== 1'b1) +
               int'(cmp_en !== 1'b0 && cmp_en !== 1'b1) + int'(kick !== 1'b0 && kick !== 1'b1) +
               int'(cal_done !== 1'b0 && cal_done !== 1'b1) + int'(cal_err !== 1'b0 && cal_err !== 1'b1);
    endfunction

    task automatic record(input string name, input int count, input string outputs);
        resets++;
        unknown_outputs += count;
        if (count != 0) $display("FAIL %s: %0d unknown (%s)", name, count, outputs);
        else $display("PASS %s: every output known", name);
    endtask

    function automatic string listing(input logic [5:0] trim, input logic in_on, q_on, neg_on,
                                      cmp_en, kick, cal_done, cal_err);
        return $sformatf("trim %b, in_on %b, q_on %b, neg_on %b, cmp_en %b, kick %b, cal_done %b, cal_err %b",
                         trim, in_on, q_on, neg_on, cmp_en, kick, cal_done, cal_err);
    endfunction

    // Power-up, with and without a clock
    // rst_n is driven low at time 0 by #0, after every flop process waits on
    // its edge, as a pad driver that starts low at power-up would do.
    logic power_clk = 1'b0;
    logic power_rst_n, quiet_rst_n;
    logic power_cmp = 1'b0;
    logic [5:0] power_trim, quiet_trim;
    logic power_in_on, power_q_on, power_neg_on, power_cmp_en, power_kick, power_done, power_err;
    logic quiet_in_on, quiet_q_on, quiet_neg_on, quiet_cmp_en, quiet_kick, quiet_done, quiet_err;

    initial begin
        #0;
        power_rst_n = 1'b0;
        quiet_rst_n = 1'b0;
    end

    always #(CLOCK_NS / 2.0) power_clk = ~power_clk;

    biquad_cal power_clocked (
        .clk(power_clk), .rst_n(power_rst_n), .cmp(power_cmp), .trim(power_trim),
        .in_on(power_in_on), .q_on(power_q_on), .neg_on(power_neg_on), .cmp_en(power_cmp_en),
        .kick(power_kick), .cal_done(power_done), .cal_err(power_err));

    biquad_cal power_quiet (
        .clk(1'b0), .rst_n(quiet_rst_n), .cmp(1'b0), .trim(quiet_trim),
        .in_on(quiet_in_on), .q_on(quiet_q_on), .neg_on(quiet_neg_on), .cmp_en(quiet_cmp_en),
        .kick(quiet_kick), .cal_done(quiet_done), .cal_err(quiet_err));

    // Sequencer under test
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp = 1'b0;
    logic clock_on = 1'b1;
    logic [5:0] trim;
    logic in_on, q_on, neg_on, cmp_en, kick, cal_done, cal_err;

    biquad_cal dut (.*);

    always begin
        #(CLOCK_NS / 2.0);
        if (clock_on) clk = ~clk;
    end

    // Loop stand-in
    // A square wave at 10 kHz for code 40.3, its period following the array
    // capacitance. The lower code is timed again only when the search kept no
    // bit, so the LOWER resets put 10 kHz below code 0.
    logic alive = 1'b1;
    real  centre = 40.3;
    wire running = cmp_en && neg_on && !q_on && !in_on && alive;

    function automatic real half_period_ns(input logic [5:0] code);
        return 0.5e5 * (9.9 + 0.28 * code) / (9.9 + 0.28 * centre);
    endfunction

    initial forever begin
        cmp = 1'b0;
        wait (running);
        #333;
        while (running) begin
            #(half_period_ns(trim));
            cmp = running ? ~cmp : 1'b0;
        end
    end

    // States to reset in
    typedef enum {SETTLE, START, SEARCH_WAIT, SEARCH_COUNT, LOWER, UPPER, RETRY, DONE, DONE_ERROR} target_t;

    function automatic logic in_state(input target_t target);
        case (target)
            SETTLE:       return dut.reset_n === 1'b1 && dut.state === dut.SETTLE;
            START:        return dut.state === dut.START;
            SEARCH_WAIT:  return dut.state === dut.WAIT && dut.phase === dut.SEARCH && dut.retry === 1'b0;
            SEARCH_COUNT: return dut.state === dut.COUNT && dut.phase === dut.SEARCH && dut.retry === 1'b0;
            LOWER:        return dut.state === dut.COUNT && dut.phase === dut.LOWER;
            UPPER:        return dut.state === dut.COUNT && dut.phase === dut.UPPER;
            RETRY:        return dut.state === dut.WAIT && dut.retry === 1'b1;
            DONE:         return dut.state === dut.DONE && dut.cal_err === 1'b0;
            DONE_ERROR:   return dut.state === dut.DONE && dut.cal_err === 1'b1;
            default:      return 1'b0;
        endcase
    endfunction

    function automatic int dut_unknown();
        return unknown_count(trim, in_on, q_on, neg_on, cmp_en, kick, cal_done, cal_err);
    endfunction

    // Release, run to the state, then reset with or without the clock
    task automatic reset_in(input target_t target, input logic clock_running);
        string name;
        int clocks;
        int count;

        name = $sformatf("reset in %s, clock %s", target.name(), clock_running ? "running" : "stopped");
        alive = target != RETRY && target != DONE_ERROR;
        centre = (target == LOWER) ? -2.0 : 40.3;
        clock_on = 1'b1;
        @(negedge clk);
        rst_n = 1'b1;
        clocks = 0;
        while (!in_state(target) && clocks < STATE_LIMIT_CLOCKS) begin
            @(posedge clk);
            #1;
            clocks++;
        end
        if (!in_state(target)) begin
            unreached++;
            $display("FAIL %s: state not reached in %0d clocks", name, STATE_LIMIT_CLOCKS);
        end

        if (clock_running) begin
            #(CLOCK_NS / 4.0);
        end else begin
            @(negedge clk);
            clock_on = 1'b0;
            #(3.0 * CLOCK_NS);
        end

        rst_n = 1'b0;
        #10;
        count = dut_unknown();

        // Held in reset, the clock running or not
        #(5.0 * CLOCK_NS);
        if (dut_unknown() > count) count = dut_unknown();
        record(name, count, listing(trim, in_on, q_on, neg_on, cmp_en, kick, cal_done, cal_err));
    endtask

    initial begin
        #(5.0 * CLOCK_NS);
        record("power-up, clock running",
               unknown_count(power_trim, power_in_on, power_q_on, power_neg_on, power_cmp_en,
                             power_kick, power_done, power_err),
               listing(power_trim, power_in_on, power_q_on, power_neg_on, power_cmp_en,
                       power_kick, power_done, power_err));
        record("power-up, no clock",
               unknown_count(quiet_trim, quiet_in_on, quiet_q_on, quiet_neg_on, quiet_cmp_en,
                             quiet_kick, quiet_done, quiet_err),
               listing(quiet_trim, quiet_in_on, quiet_q_on, quiet_neg_on, quiet_cmp_en,
                       quiet_kick, quiet_done, quiet_err));

        for (int index = 0; index < 9; index++) begin
            reset_in(target_t'(index), 1'b1);
            reset_in(target_t'(index), 1'b0);
        end

        $display("logic_reset_tb: %0d resets, %0d unknown outputs, %0d states not reached",
                 resets, unknown_outputs, unreached);
        if (unreached != 0) $fatal(1, "logic_reset_tb: %0d states not reached", unreached);
        $finish;
    end

endmodule
