`timescale 1ns/1ps

// Power-up f0 calibration of the wrapsafe biquad. After reset we open the
// damping path, kick the undamped loop and time its oscillation on the
// comparator against the 1 MHz clock. Six SAR trials keep a bit when two
// periods end within 200 clocks. The found code keeps the count of the last
// trial that kept a bit, the code plus one is timed over two periods with no
// stop at 200, and the one nearer 200 clocks wins. Reset forces the damped,
// connected state at any time, with or without a clock. A trial that sees no
// crossing kicks again and repeats once, counting only once the ring of a
// damped loop would have died, and a second miss sets cal_err.
module biquad_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       in_on,
    output logic       q_on,
    output logic       neg_on,
    output logic       cmp_en,
    output logic       kick,
    output logic       cal_done,
    output logic       cal_err
);

    localparam logic [5:0]  RESET_CODE     = 6'd21;
    localparam logic [12:0] SETTLE_CLOCKS  = 13'd128;
    localparam logic [12:0] START_CLOCKS   = 13'd64;
    localparam logic [12:0] TIMEOUT_CLOCKS = 13'd1024;
    localparam logic [12:0] SYNC_CLOCKS    = 13'd2;
    localparam logic [12:0] HOLD_CLOCKS    = 13'd4096;
    localparam logic [11:0] TARGET_CLOCKS  = 12'd200;
    localparam logic [11:0] COUNT_MAX      = 12'hfff;

    localparam logic [2:0] SETTLE = 3'd0;
    localparam logic [2:0] START  = 3'd1;
    localparam logic [2:0] WAIT   = 3'd2;
    localparam logic [2:0] COUNT  = 3'd3;
    localparam logic [2:0] DONE   = 3'd4;

    localparam logic [1:0] SEARCH = 2'd0;
    localparam logic [1:0] LOWER  = 2'd1;
    localparam logic [1:0] UPPER  = 2'd2;

    // Reset release synchroniser
    // rst_n takes effect at once but is released two clocks later, in step
    // with clk, so no flop sees its release near a clock edge.
    logic reset_meta, reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // Comparator synchroniser and rising-edge detect
    logic cmp_meta, cmp_sync, cmp_last, rise;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
            cmp_last <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
            cmp_last <= cmp_sync;
        end
    end

    assign rise = cmp_sync & ~cmp_last;

    // Sequencer state
    logic [2:0]  state, state_next;
    logic [1:0]  phase, phase_next;
    logic [2:0]  bit_index, bit_index_next;
    logic [5:0]  code, code_next;
    logic [5:0]  trim_next;
    logic [12:0] timer, timer_next;
    logic [11:0] count, count_next;
    logic [11:0] count_lower, count_lower_next;
    logic        crossed, crossed_next;
    logic        counted, counted_next;
    logic        retry, retry_next;
    logic        kick_next, err_next;

    // Trial outcome
    logic        timeout, trial_end, bit_keep;
    logic [11:0] measured, count_step;
    logic [5:0]  mask, found;
    logic [11:0] distance_lower, distance_upper;
    logic        upper_wins, undamped_next;
    logic [12:0] ignore_until, timeout_at;

    assign count_step = (count == COUNT_MAX) ? COUNT_MAX : count + 12'd1;
    assign mask  = 6'd1 << bit_index;
    assign found = bit_keep ? (code | mask) : code;
    assign distance_lower = (count_lower > TARGET_CLOCKS) ?
                            count_lower - TARGET_CLOCKS : TARGET_CLOCKS - count_lower;
    assign distance_upper = (measured > TARGET_CLOCKS) ?
                            measured - TARGET_CLOCKS : TARGET_CLOCKS - measured;
    assign upper_wins = distance_upper < distance_lower;
    assign undamped_next = (state_next == START) || (state_next == WAIT) ||
                           (state_next == COUNT);

    // A retried trial ignores crossings for 4 ms after its kick. A healthy
    // loop grows and goes on crossing; a damped one rings for a few periods
    // after a kick (longer at code 63), and that ring must not pass for an
    // oscillation.
    assign ignore_until = retry ? HOLD_CLOCKS : SYNC_CLOCKS;
    assign timeout_at   = retry ? HOLD_CLOCKS + TIMEOUT_CLOCKS - 13'd1 : TIMEOUT_CLOCKS - 13'd1;

    always_comb begin
        state_next       = state;
        phase_next       = phase;
        bit_index_next   = bit_index;
        code_next        = code;
        trim_next        = trim;
        timer_next       = (timer == timeout_at) ? timer : timer + 13'd1;
        count_next       = count;
        count_lower_next = count_lower;
        crossed_next     = crossed;
        counted_next     = counted;
        retry_next       = retry;
        kick_next        = kick;
        err_next         = cal_err;
        timeout          = 1'b0;
        trial_end        = 1'b0;
        bit_keep         = 1'b0;
        measured         = COUNT_MAX;

        case (state)
            SETTLE: begin
                if (timer == SETTLE_CLOCKS - 13'd1) begin
                    state_next = START;
                    timer_next = '0;
                    kick_next  = 1'b0;
                end
            end

            START: begin
                if (timer == START_CLOCKS - 13'd1) begin
                    state_next     = WAIT;
                    phase_next     = SEARCH;
                    bit_index_next = 3'd5;
                    code_next      = '0;
                    trim_next      = 6'b100000;
                    timer_next     = '0;
                    counted_next   = 1'b0;
                    retry_next     = 1'b0;
                end
            end

            // A crossing that was still in the synchroniser when the code
            // changed belongs to the old code, so the first two clocks of a
            // trial ignore rises.
            WAIT: begin
                if (rise && timer >= ignore_until) begin
                    state_next   = COUNT;
                    timer_next   = '0;
                    count_next   = '0;
                    crossed_next = 1'b0;
                end else if (timer == timeout_at) begin
                    timeout = 1'b1;
                end
            end

            COUNT: begin
                count_next = count_step;
                if (phase == SEARCH && count_step >= TARGET_CLOCKS) begin
                    trial_end = 1'b1;
                end else if (rise) begin
                    timer_next   = '0;
                    crossed_next = 1'b1;
                    if (crossed) begin
                        trial_end = 1'b1;
                        bit_keep  = 1'b1;
                        measured  = count_step;
                    end
                end else if (timer == TIMEOUT_CLOCKS - 13'd1) begin
                    timeout = 1'b1;
                end
            end

            default: begin
                timer_next = timer;
            end
        endcase

        // A first time-out kicks again and repeats the trial. A second one
        // ends it with the bit cleared and no valid count, and once cal_err
        // is set a time-out ends the trial at once.
        if (timeout) begin
            timer_next = '0;
            if (!retry && !cal_err) begin
                retry_next = 1'b1;
                kick_next  = ~kick;
                state_next = WAIT;
            end else begin
                err_next  = 1'b1;
                trial_end = 1'b1;
            end
        end

        // Next trial, nearest step or done
        if (trial_end) begin
            retry_next = 1'b0;
            timer_next = '0;
            state_next = WAIT;
            case (phase)
                // A kept bit's count belongs to the code found so far, since
                // the trials after it only clear bits. The nearest step then
                // times the lower code only when no bit was kept.
                SEARCH: begin
                    code_next = found;
                    if (bit_keep) begin
                        count_lower_next = measured;
                        counted_next     = 1'b1;
                    end
                    if (bit_index != 3'd0) begin
                        bit_index_next = bit_index - 3'd1;
                        trim_next      = found | (mask >> 1);
                    end else if (found == 6'd63) begin
                        trim_next  = found;
                        state_next = DONE;
                    end else if (counted_next) begin
                        phase_next = UPPER;
                        trim_next  = found + 6'd1;
                    end else begin
                        phase_next = LOWER;
                        trim_next  = found;
                    end
                end

                LOWER: begin
                    count_lower_next = measured;
                    phase_next       = UPPER;
                    trim_next        = code + 6'd1;
                end

                default: begin
                    code_next  = upper_wins ? code + 6'd1 : code;
                    trim_next  = upper_wins ? code + 6'd1 : code;
                    state_next = DONE;
                end
            endcase
        end
    end

    // Registers
    // Every output comes straight from a flop because it drives an analog
    // switch, and a decoded glitch would open the loop for a moment.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= SETTLE;
            phase       <= SEARCH;
            bit_index   <= 3'd5;
            code        <= '0;
            timer       <= '0;
            count       <= '0;
            count_lower <= '0;
            crossed     <= 1'b0;
            counted     <= 1'b0;
            retry       <= 1'b0;
            trim        <= RESET_CODE;
            kick        <= 1'b1;
            cal_err     <= 1'b0;
            in_on       <= 1'b1;
            q_on        <= 1'b1;
            neg_on      <= 1'b0;
            cmp_en      <= 1'b0;
            cal_done    <= 1'b0;
        end else begin
            state       <= state_next;
            phase       <= phase_next;
            bit_index   <= bit_index_next;
            code        <= code_next;
            timer       <= timer_next;
            count       <= count_next;
            count_lower <= count_lower_next;
            crossed     <= crossed_next;
            counted     <= counted_next;
            retry       <= retry_next;
            trim        <= trim_next;
            kick        <= kick_next;
            cal_err     <= err_next;
            in_on       <= !undamped_next;
            q_on        <= !undamped_next;
            neg_on      <= undamped_next;
            cmp_en      <= undamped_next;
            cal_done    <= state_next == DONE;
        end
    end

endmodule
