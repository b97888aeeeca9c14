// Bring-up sequencer through delay-line calibration, CTLE mode choice, lock and PRBS check.
`timescale 1ns / 1ps
module sequencer #(
    parameter int BIAS_WORDS = 125,          // words from reset release before the first calibration, 1 us
    parameter int CAL_TIMEOUT = 1250,        // words, 10 us
    parameter int MODE_TIMEOUT = 2500,       // words for the whole mode choice
    parameter int MODE_LOCK_TIMEOUT = 250,   // words for one mode to lock
    parameter int MODE_SETTLE = 64,          // locked words before a mode's scan, for the frequency path
    parameter int SCAN_SKIP = 3,             // words between reaching a scan offset and counting
    parameter int SCAN_WORDS = 8,            // words counted at a scan point, a PRBS7 period
    parameter int SCAN_MAX = 10,             // largest scan offset in steps, at most 13
    parameter int SCAN_MIN_TRANSITIONS = 32, // transitions a clean point needs
    parameter int SCAN_WRONG_SHIFT = 4,      // clean when wrong votes <= transitions >> shift
    parameter int SCAN_REPEATS = 2,          // clean visits that settle a side, 1 to 4
    parameter int SCAN_MISSES = 2,           // unclean visits that move a side on, 1 to 4
    parameter int SCAN_SPACING = 42,         // words from one visit of an offset to the next, at most 127
    parameter int RELOCK_WORDS = 8,          // locked words after each scan point, at least 2
    parameter int FIRST_MODE = 1,            // mode scanned first
    parameter int SHORT_BONUS = 4,           // steps added to the short mode's score, which wins a tie
    parameter int ERROR_MARGIN = 2,          // PRBS errors by which a mode must beat the other, 1 to 15
    parameter int LOCK_TIMEOUT = 2500,       // words, 20 us
    parameter int PRBS_WORDS = 250           // words of PRBS check, 2 us
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             word_enable,
    input  logic             start,
    input  logic             mode_force,
    input  logic             mode_long,
    input  logic             prbs_fail_enable,
    input  logic             cal_done,
    input  logic             cal_fail,
    input  logic             cdr_locked,
    input  logic             cdr_settled,    // nothing pending and the last offset reached
    input  logic signed [2:0] centre_offset,
    input  logic [4:0]       early,          // edge votes of the word, from deser2
    input  logic [4:0]       late,
    input  logic             prbs_locked,
    input  logic [15:0]      prbs_errors,
    output logic [2:0]       state,
    output logic [2:0]       fail_reason,
    output logic             ready,
    output logic             fail,
    output logic             cal_run,
    output logic             cal_timeout,
    output logic             cdr_enable,
    output logic             cdr_freeze,
    output logic             lock_restart,
    output logic signed [5:0] offset_target,
    output logic             walk_enable,
    output logic             ctle_long,
    output logic             prbs_clear,
    output logic [4:0]       score_short,
    output logic [4:0]       score_long,
    output logic             locked_short,
    output logic             locked_long,
    output logic             mode_done,
    output logic [15:0]      elapsed
);
    // States and fail reasons
    localparam logic [2:0] RESET = 3'd0, DL_CAL = 3'd1, MODE = 3'd2, LOCK = 3'd3, PRBS_CHECK = 3'd4,
                           READY = 3'd5, FAIL = 3'd6;
    localparam logic [2:0] NO_FAIL = 3'd0, CAL = 3'd1, NO_EYE = 3'd2, MODE_TIME = 3'd3, LOCK_TIME = 3'd4,
                           PRBS_MISMATCH = 3'd5;
    localparam logic [2:0] M_LOCK = 3'd0, M_SETTLE = 3'd1, M_OUT = 3'd2, M_SKIP = 3'd3, M_MEASURE = 3'd4,
                           M_BACK = 3'd5, M_RELOCK = 3'd6;

    localparam logic [15:0] CAL_LIMIT = 16'(CAL_TIMEOUT);
    localparam logic [15:0] MODE_LIMIT = 16'(MODE_TIMEOUT);
    localparam logic [15:0] LOCK_LIMIT = 16'(LOCK_TIMEOUT);
    localparam logic [15:0] PRBS_LIMIT = 16'(PRBS_WORDS);
    localparam logic [11:0] MODE_LOCK_LIMIT = 12'(MODE_LOCK_TIMEOUT);
    localparam logic [11:0] SETTLE_LIMIT = 12'(MODE_SETTLE);
    localparam logic [11:0] SKIP_LIMIT = 12'(SCAN_SKIP);
    localparam logic [11:0] SCAN_LIMIT = 12'(SCAN_WORDS);
    localparam logic [11:0] RELOCK_LIMIT = 12'(RELOCK_WORDS);
    localparam logic [4:0]  FAR = 5'(SCAN_MAX + 1);
    localparam logic [4:0]  NEAREST_MISS = 5'(SCAN_MAX);
    localparam logic [1:0]  REPEAT_LAST = 2'(SCAN_REPEATS - 1);
    localparam logic [1:0]  MISS_LAST = 2'(SCAN_MISSES - 1);
    localparam logic [6:0]  SPACING = 7'(SCAN_SPACING);
    localparam logic [15:0] RESET_WORDS = 16'd2;     // cal_run low before a start, so dl_cal has cleared
    localparam int BIAS_BITS = $clog2(BIAS_WORDS + 1);
    localparam logic [BIAS_BITS-1:0] BIAS_LIMIT = BIAS_BITS'(BIAS_WORDS);
    localparam logic [5:0]  WIDTH_BASE = 6'd27;      // one UI of 26 steps, plus one for the two clean ends
    localparam logic [9:0]  MIN_TRANSITIONS = 10'(SCAN_MIN_TRANSITIONS);
    localparam logic        FIRST = FIRST_MODE != 0;
    localparam logic [5:0]  BONUS = 6'(SHORT_BONUS);
    localparam logic [3:0]  ERRORS_MAX = 4'd15;
    localparam logic [4:0]  MARGIN = 5'(ERROR_MARGIN);

    logic [15:0] timer;
    logic [11:0] sub_timer;
    logic [BIAS_BITS-1:0] bias_count;
    logic        bias_settled;
    logic [2:0]  phase;
    logic        second_mode, minus_side, plus_done, minus_done;
    logic [4:0]  plus_next, minus_next, plus_clean, minus_clean, first_score, offset;
    logic [9:0]  transitions, wrong;
    logic [3:0]  errors_first, errors_now;   // PRBS errors over a mode's settle words
    logic        count_unlocked;

    // SCAN BOOKKEEPING
    // A point is clean when nearly every transition votes the way the offset predicts: late for a
    // later clock (plus side), early for an earlier one. The first clean offsets k+ and k- bound the
    // crossing spread, about k+ + k- - 1 steps, and the score is the eye width left of one UI,
    // 27 - k+ - k- steps. A side with no clean point counts at SCAN_MAX + 1, and a mode with none
    // on either side scores zero. Near the eye's edge a single visit is a noisy verdict, and
    // sinusoidal jitter moves the crossings while the phase path is frozen, so an offset is clean
    // after SCAN_REPEATS clean visits and is passed after SCAN_MISSES unclean ones, or at once after
    // one with too few transitions to judge. The visits of one offset start at least SCAN_SPACING
    // words apart, so that they fall at different phases of a 1 us jitter period. The verdict is
    // taken from the sums as the walk back ends, and the score and the bound are registered, for use
    // at the end of the relock words.
    logic        clean, dirty, plus_open, minus_open, plus_open_next, minus_open_next, pick_minus;
    logic        plus_ready, minus_ready, go_minus, scan_live;
    logic [4:0]  shown;
    logic [6:0]  plus_since, minus_since;   // words since the side's last visit began
    logic [4:0]  plus_clean_next, minus_clean_next, plus_next_next, minus_next_next, score, bound;
    logic [1:0]  plus_hits, minus_hits, plus_hits_next, minus_hits_next;
    logic [1:0]  plus_misses, minus_misses, plus_misses_next, minus_misses_next;
    logic [5:0]  spread, spread_bound;

    assign clean = (transitions >= MIN_TRANSITIONS) && (wrong <= (transitions >> SCAN_WRONG_SHIFT));
    assign dirty = transitions < MIN_TRANSITIONS;

    always_comb begin
        plus_clean_next = plus_clean;
        minus_clean_next = minus_clean;
        plus_next_next = plus_next;
        minus_next_next = minus_next;
        plus_hits_next = plus_hits;
        minus_hits_next = minus_hits;
        plus_misses_next = plus_misses;
        minus_misses_next = minus_misses;
        if (!minus_side) begin
            if (!clean && (dirty || plus_misses == MISS_LAST)) begin
                plus_next_next = offset + 5'd1;
                plus_hits_next = 2'd0;
                plus_misses_next = 2'd0;
            end else if (!clean) begin
                plus_misses_next = plus_misses + 2'd1;
            end else if (plus_hits == REPEAT_LAST) begin
                plus_clean_next = offset;
            end else begin
                plus_hits_next = plus_hits + 2'd1;
            end
        end else begin
            if (!clean && (dirty || minus_misses == MISS_LAST)) begin
                minus_next_next = offset + 5'd1;
                minus_hits_next = 2'd0;
                minus_misses_next = 2'd0;
            end else if (!clean) begin
                minus_misses_next = minus_misses + 2'd1;
            end else if (minus_hits == REPEAT_LAST) begin
                minus_clean_next = offset;
            end else begin
                minus_hits_next = minus_hits + 2'd1;
            end
        end
    end

    assign plus_open = !plus_done;
    assign minus_open = !minus_done;
    assign plus_open_next = (plus_clean_next == FAR) && (plus_next_next <= NEAREST_MISS);
    assign minus_open_next = (minus_clean_next == FAR) && (minus_next_next <= NEAREST_MISS);
    assign pick_minus = minus_side ? !plus_open : minus_open;
    // A side waits while the visit it is due repeats an offset too soon, and the other side goes
    // first if it can.
    assign plus_ready = plus_open && !((plus_hits != 2'd0 || plus_misses != 2'd0) && plus_since < SPACING);
    assign minus_ready = minus_open && !((minus_hits != 2'd0 || minus_misses != 2'd0) && minus_since < SPACING);
    assign go_minus = pick_minus ? minus_ready : minus_ready && !plus_ready;
    assign spread = {1'b0, plus_clean} + {1'b0, minus_clean};
    // The score registered from the clean offsets found so far, an open side counting at SCAN_MAX + 1. It
    // still holds the first mode's in the second mode's first word of M_OUT, so scan_live rises a word later.
    assign shown = scan_live ? score : 5'd0;
    // Best score the scan in progress can still reach
    assign spread_bound = {1'b0, plus_done ? plus_clean : plus_next} + {1'b0, minus_done ? minus_clean : minus_next};

    // CHOICE
    // A mode that scored zero never wins. Otherwise a mode with ERROR_MARGIN fewer PRBS errors over its settle
    // words wins, because the crossings' width does not show an eye too low for the samplers' offsets. Closer
    // counts, as when the checker cannot follow the transmitter's pattern in either mode, leave it to the width,
    // where the short mode's score counts SHORT_BONUS more and wins a tie, so that the long mode is chosen only
    // for a clearly wider eye. The second mode's scan stops once its bound can no longer win.
    function automatic logic second_beats(input logic [4:0] second, input logic [4:0] first);
        logic [5:0] second_weighed, first_weighed;
        second_weighed = {1'b0, second} + (FIRST ? BONUS : 6'd0);
        first_weighed = {1'b0, first} + (FIRST ? 6'd0 : BONUS);
        if (second == 5'd0) return 1'b0;
        if (first == 5'd0) return 1'b1;
        if ({1'b0, errors_now} + MARGIN <= {1'b0, errors_first}) return 1'b1;
        if ({1'b0, errors_first} + MARGIN <= {1'b0, errors_now}) return 1'b0;
        return FIRST ? second_weighed >= first_weighed : second_weighed > first_weighed;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            score <= 5'd0;
            bound <= 5'd0;
        end else if (word_enable) begin
            score <= ((plus_clean == FAR && minus_clean == FAR) || spread >= WIDTH_BASE) ? 5'd0
                                                                                       : 5'(WIDTH_BASE - spread);
            bound <= (spread_bound >= WIDTH_BASE) ? 5'd0 : 5'(WIDTH_BASE - spread_bound);
        end
    end

    // WALK TARGET
    // A scan point's walk target is its offset less the code's distance from the dither's centre.
    // That distance comes from the loop filter late in the word, so the two are registered apart
    // and the target is their difference. The loop filter's offset flags compare its count with
    // the target of the word before, so the walk has reached the target when the filter reports
    // that one reached and the target is still the same. A write of the target keeps the old
    // target's distance from the new offset, which equals the new centre exactly when the target
    // has not moved.
    logic signed [5:0] target_offset, target_step;
    logic signed [2:0] target_centre;
    logic              target_moved, walk_settled;

    assign offset_target = target_offset - 6'(target_centre);
    assign walk_settled = cdr_settled && (!target_moved || target_step == 6'(target_centre));

    // BIAS HOLD
    // The delay line's starve bias settles within 800 ns of the supply reaching 95 %, and reset may
    // be released then, so the first calibration waits BIAS_WORDS at the reset code. A restart by
    // the host finds the bias settled.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) bias_count <= '0;
        else if (word_enable && !bias_settled) bias_count <= bias_count + 1'b1;
    end

    assign bias_settled = bias_count == BIAS_LIMIT;

    // SEQUENCE
    // A lock restart takes effect one word after its pulse, so the lock flag is read from the
    // second word of LOCK and of each mode on.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= RESET;
            fail_reason <= NO_FAIL;
            ready <= 1'b0;
            fail <= 1'b0;
            cal_run <= 1'b0;
            cdr_enable <= 1'b0;
            cdr_freeze <= 1'b0;
            lock_restart <= 1'b0;
            target_offset <= 6'sd0;
            target_centre <= 3'sd0;
            target_step <= 6'sd0;
            target_moved <= 1'b0;
            ctle_long <= 1'b0;
            prbs_clear <= 1'b0;
            score_short <= 5'd0;
            score_long <= 5'd0;
            locked_short <= 1'b0;
            locked_long <= 1'b0;
            mode_done <= 1'b0;
            elapsed <= 16'd0;
            timer <= 16'd0;
            sub_timer <= 12'd0;
            phase <= M_LOCK;
            second_mode <= 1'b0;
            minus_side <= 1'b0;
            plus_done <= 1'b0;
            minus_done <= 1'b0;
            plus_next <= 5'd1;
            minus_next <= 5'd1;
            plus_clean <= FAR;
            minus_clean <= FAR;
            plus_hits <= 2'd0;
            minus_hits <= 2'd0;
            plus_misses <= 2'd0;
            minus_misses <= 2'd0;
            plus_since <= 7'h7f;
            minus_since <= 7'h7f;
            first_score <= 5'd0;
            errors_first <= ERRORS_MAX;
            errors_now <= ERRORS_MAX;
            count_unlocked <= 1'b0;
            scan_live <= 1'b0;
            offset <= 5'd1;
            transitions <= 10'd0;
            wrong <= 10'd0;
        end else if (word_enable) begin
            target_moved <= 1'b0;
            lock_restart <= 1'b0;
            prbs_clear <= 1'b0;
            if (timer != 16'hffff) timer <= timer + 16'd1;
            if (sub_timer != 12'hfff) sub_timer <= sub_timer + 12'd1;
            if (plus_since != 7'h7f) plus_since <= plus_since + 7'd1;
            if (minus_since != 7'h7f) minus_since <= minus_since + 7'd1;
            if (state != RESET && state != READY && state != FAIL && elapsed != 16'hffff) elapsed <= elapsed + 16'd1;

            if (!start) begin
                state <= RESET;
                ready <= 1'b0;
                fail <= 1'b0;
                cal_run <= 1'b0;
                cdr_enable <= 1'b0;
                cdr_freeze <= 1'b0;
                clear_target();
                timer <= 16'd0;
            end else begin
                case (state)
                    RESET: begin
                        fail_reason <= NO_FAIL;
                        mode_done <= 1'b0;
                        score_short <= 5'd0;
                        score_long <= 5'd0;
                        locked_short <= 1'b0;
                        locked_long <= 1'b0;
                        elapsed <= 16'd0;
                        ctle_long <= mode_force & mode_long;
                        if (timer >= RESET_WORDS && bias_settled) begin
                            cal_run <= 1'b1;
                            timer <= 16'd0;
                            state <= DL_CAL;
                        end
                    end

                    DL_CAL: begin
                        if (cal_fail) begin
                            halt(CAL);
                        end else if (cal_done) begin
                            timer <= 16'd0;
                            state <= MODE;
                            cdr_enable <= 1'b1;
                            if (mode_force) begin
                                ctle_long <= mode_long;
                                mode_done <= 1'b1;
                            end else begin
                                second_mode <= 1'b0;
                                begin_mode(FIRST);
                            end
                        end
                    end

                    MODE: begin
                        if (mode_done) begin
                            enter_lock();
                        end else if (cal_fail) begin
                            halt(CAL);
                        end else if (timer >= MODE_LIMIT) begin
                            // Once the first mode has a score, the time-out ends the second mode's scan
                            // on what it has shown so far.
                            if (second_mode && (first_score != 5'd0 || shown != 5'd0)) record_score(shown, phase != M_LOCK);
                            else halt(MODE_TIME);
                        end else begin
                            scan_step();
                        end
                    end

                    LOCK: begin
                        if (cal_fail) begin
                            halt(CAL);
                        end else if (cdr_locked && timer >= 16'd2) begin
                            timer <= 16'd0;
                            prbs_clear <= 1'b1;
                            state <= PRBS_CHECK;
                        end else if (timer >= LOCK_LIMIT) begin
                            halt(LOCK_TIME);
                        end
                    end

                    PRBS_CHECK: begin
                        if (cal_fail) begin
                            halt(CAL);
                        end else if (timer >= PRBS_LIMIT) begin
                            if ((prbs_locked && prbs_errors == 16'd0) || !prbs_fail_enable) begin
                                state <= READY;
                                ready <= 1'b1;
                            end else begin
                                halt(PRBS_MISMATCH);
                            end
                        end
                    end

                    READY: begin
                        if (cal_fail) halt(CAL);
                    end

                    default: ;
                endcase
            end
        end
    end

    // SEQUENCE HELPERS
    task automatic clear_target();
        target_offset <= 6'sd0;
        target_centre <= 3'sd0;
        target_step <= offset_target;
        target_moved <= 1'b1;
    endtask

    task automatic halt(input logic [2:0] reason);
        state <= FAIL;
        fail <= 1'b1;
        ready <= 1'b0;
        fail_reason <= reason;
        cdr_freeze <= 1'b0;
        clear_target();
    endtask

    task automatic enter_lock();
        state <= LOCK;
        timer <= 16'd0;
        cdr_freeze <= 1'b0;
        clear_target();
        lock_restart <= 1'b1;
    endtask

    task automatic begin_mode(input logic long_mode);
        ctle_long <= long_mode;
        lock_restart <= 1'b1;
        cdr_freeze <= 1'b0;
        clear_target();
        phase <= M_LOCK;
        sub_timer <= 12'd0;
        scan_live <= 1'b0;
        errors_now <= ERRORS_MAX;
    endtask

    task automatic record_score(input logic [4:0] mode_score, input logic mode_locked);
        if (ctle_long) begin
            score_long <= mode_score;
            locked_long <= mode_locked;
        end else begin
            score_short <= mode_score;
            locked_short <= mode_locked;
        end
        if (!second_mode) begin
            first_score <= mode_score;
            errors_first <= errors_now;
            second_mode <= 1'b1;
            begin_mode(!ctle_long);
        end else begin
            mode_done <= 1'b1;
            if (second_beats(mode_score, first_score)) ctle_long <= ctle_long;
            else ctle_long <= !ctle_long;
            if (mode_score == 5'd0 && first_score == 5'd0) halt(NO_EYE);
        end
    endtask

    // Offsets are taken from the centre of the dither, so the walk from the code at the freeze
    // is the scan offset less the code's distance from that centre.
    task automatic next_point(input logic minus, input logic [4:0] distance);
        minus_side <= minus;
        offset <= distance;
        if (minus) minus_since <= 7'd0;
        else plus_since <= 7'd0;
        target_offset <= minus ? -$signed({1'b0, distance}) : $signed({1'b0, distance});
        target_centre <= centre_offset;
        // one sum of three terms, with one carry chain
        target_step <= 6'(target_centre) - target_offset
                       + (minus ? -$signed({1'b0, distance}) : $signed({1'b0, distance}));
        target_moved <= 1'b1;
        cdr_freeze <= 1'b1;
        phase <= M_OUT;
    endtask

    task automatic scan_step();
        case (phase)
            M_LOCK: begin
                if (cdr_locked && sub_timer >= 12'd2) begin
                    phase <= M_SETTLE;
                    sub_timer <= 12'd0;
                    prbs_clear <= 1'b1;
                    count_unlocked <= 1'b0;
                end else if (sub_timer >= MODE_LOCK_LIMIT) begin
                    record_score(5'd0, 1'b0);
                end
            end

            M_SETTLE: begin
                // The checker counts nothing while unlocked, so a count with a gap in its lock is not taken.
                if (!prbs_locked) count_unlocked <= 1'b1;
                if (sub_timer >= SETTLE_LIMIT) begin
                    if (count_unlocked || !prbs_locked || prbs_errors > 16'(ERRORS_MAX)) errors_now <= ERRORS_MAX;
                    else errors_now <= prbs_errors[3:0];
                    plus_done <= 1'b0;
                    minus_done <= 1'b0;
                    plus_next <= 5'd1;
                    minus_next <= 5'd1;
                    plus_clean <= FAR;
                    minus_clean <= FAR;
                    plus_hits <= 2'd0;
                    minus_hits <= 2'd0;
                    plus_misses <= 2'd0;
                    minus_misses <= 2'd0;
                    next_point(1'b0, 5'd1);
                end
            end

            M_OUT: begin
                scan_live <= 1'b1;
                if (walk_settled) begin
                    phase <= M_SKIP;
                    sub_timer <= 12'd0;
                end
            end

            M_SKIP: begin
                transitions <= 10'd0;
                wrong <= 10'd0;
                if (sub_timer >= SKIP_LIMIT - 12'd1) begin
                    phase <= M_MEASURE;
                    sub_timer <= 12'd0;
                end
            end

            M_MEASURE: begin
                transitions <= transitions + {5'd0, early} + {5'd0, late};
                wrong <= wrong + {5'd0, minus_side ? late : early};
                if (sub_timer >= SCAN_LIMIT - 12'd1) begin
                    clear_target();
                    phase <= M_BACK;
                end
            end

            M_BACK: begin
                if (walk_settled) begin
                    plus_clean <= plus_clean_next;
                    minus_clean <= minus_clean_next;
                    plus_next <= plus_next_next;
                    minus_next <= minus_next_next;
                    plus_hits <= plus_hits_next;
                    minus_hits <= minus_hits_next;
                    plus_misses <= plus_misses_next;
                    minus_misses <= minus_misses_next;
                    plus_done <= !plus_open_next;
                    minus_done <= !minus_open_next;
                    cdr_freeze <= 1'b0;
                    phase <= M_RELOCK;
                    sub_timer <= 12'd0;
                end
            end

            M_RELOCK: begin
                if (sub_timer >= RELOCK_LIMIT - 12'd1) begin
                    if ((plus_done && minus_done) || (second_mode && !second_beats(bound, first_score))) begin
                        record_score(plus_done && minus_done ? score : bound, 1'b1);
                    end else if (go_minus) begin
                        next_point(1'b1, minus_next);
                    end else if (plus_ready) begin
                        next_point(1'b0, plus_next);
                    end
                end
            end

            default: phase <= M_LOCK;
        endcase
    endtask

    assign cal_timeout = (state == DL_CAL) && (timer >= CAL_LIMIT);
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) walk_enable <= 1'b0;
        else if (word_enable) walk_enable <= (state == RESET) && !start;
    end
endmodule
