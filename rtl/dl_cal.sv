// Delay-line calibration by successive approximation on pd_fine, with bracket checks and a background trim.
`timescale 1ns / 1ps
module dl_cal #(
    parameter int RESET_CODE = 128,
    parameter int SETTLE_WORDS = 2,     // words after a code change before the first sample
    parameter int SAMPLES = 16,         // samples a step, one a word
    parameter int MAJORITY = 9,         // long samples for a step to read long
    parameter int BRACKET_AGREE = 12,   // samples that must agree in the bracket and guard checks
    parameter int ALIVE_WORDS = 8,      // t9_div must change within this many samples, at most 31
    parameter int TRIM_WINDOW = 64,     // background samples a decision
    parameter int TRIM_AGREE = 48,      // background samples that must agree for a step
    parameter int TRIM_PROBE = 32       // background windows between tries of the code above
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       word_enable,
    input  logic       pd_fine,         // asynchronous, 1 = short
    input  logic       pd_coarse,       // asynchronous, 1 = long (harmonic)
    input  logic       t9_div,          // asynchronous, toggles while t9 has edges
    input  logic       run,
    input  logic       timeout,
    input  logic       background,
    input  logic       force_seen,      // watchdog force, synchronised
    output logic       ack,
    output logic [7:0] code,
    output logic       done,
    output logic       fail,
    output logic [2:0] fail_reason,
    output logic [7:0] result,
    output logic [8:0] lowest,          // lowest code not known dead
    output logic       alive,
    output logic       watchdog_flag,
    output logic [3:0] watchdog_count,
    output logic [7:0] dead_code
);
    // States, kinds of measurement and fail reasons
    localparam logic [2:0] IDLE = 3'd0, NEXT = 3'd1, MEASURE = 3'd2, TRIM = 3'd3, FAILED = 3'd4,
                           HANDSHAKE = 3'd5;
    localparam logic [1:0] SEARCH = 2'd0, LOW = 2'd1, HIGH = 2'd2;
    localparam logic [2:0] NONE = 3'd0, TIMED_OUT = 3'd1, RANGE_HIGH = 3'd2, RANGE_LOW = 3'd3,
                           FLOOR = 3'd4, COARSE = 3'd5, BRACKET = 3'd6;

    localparam logic [7:0] START_CODE = 8'(RESET_CODE);
    localparam logic [6:0] STEP_LAST = 7'(SETTLE_WORDS + SAMPLES - 1);
    localparam logic [6:0] TRIM_LAST = 7'(SETTLE_WORDS + TRIM_WINDOW - 1);
    localparam logic [6:0] SETTLE = 7'(SETTLE_WORDS);
    localparam logic [6:0] STEP_MAJORITY = 7'(MAJORITY);
    localparam logic [6:0] AGREE = 7'(BRACKET_AGREE);
    localparam logic [6:0] COARSE_MAX = 7'(SAMPLES - BRACKET_AGREE);
    localparam logic [6:0] TRIM_MAJORITY = 7'(TRIM_AGREE);
    localparam logic [4:0] ALIVE_LIMIT = 5'(ALIVE_WORDS);
    localparam int PROBE_BITS = $clog2(TRIM_PROBE);
    localparam logic [PROBE_BITS-1:0] PROBE_LAST = PROBE_BITS'(TRIM_PROBE - 1);

    logic       fine, coarse, t9_now, t9_before;
    logic [4:0] since_change;
    logic [2:0] state, resume_state;
    logic [1:0] kind, resume_kind;
    logic [2:0] bit_index;              // bit of the trial in a search step, next bit in NEXT
    logic       bits_left;
    logic [6:0] counter, long_count, short_count, coarse_count, long_now, short_now, coarse_now;
    logic       sampling, step_last, trim_last, last_word, event_now, reads_long;
    logic       slid_down, slid_up;         // a side of the bracket moved once
    logic       probing;                    // the background tries the code above for one window
    logic [PROBE_BITS-1:0] windows;         // background windows since the last try or step

    // SYNCHRONISERS AND LINE ACTIVITY
    sync2 u_fine (.clk(clk), .rst_n(rst_n), .enable(word_enable), .d(pd_fine), .q(fine));
    sync2 u_coarse (.clk(clk), .rst_n(rst_n), .enable(word_enable), .d(pd_coarse), .q(coarse));
    sync2 u_t9 (.clk(clk), .rst_n(rst_n), .enable(word_enable), .d(t9_div), .q(t9_now));

    // The flag of a live line is registered with the count it reads, so that it is ready at the
    // start of the word.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t9_before <= 1'b0;
            since_change <= ALIVE_LIMIT;
            alive <= 1'b0;
        end else if (word_enable) begin
            t9_before <= t9_now;
            if (t9_now != t9_before) since_change <= 5'd0;
            else if (since_change != ALIVE_LIMIT) since_change <= since_change + 5'd1;
            alive <= (t9_now != t9_before) || (since_change < ALIVE_LIMIT - 5'd1);
        end
    end

    // SAMPLE COUNTS, THIS WORD INCLUDED
    // The step counter's compares are registered beside it, and each count's threshold is read
    // from the count before this word's sample, so the decision at a step's last word starts from
    // registers.
    function automatic logic reaches(input logic [6:0] count, input logic add, input logic [6:0] threshold);
        return add ? {1'b0, count} + 8'd1 >= {1'b0, threshold} : count >= threshold;
    endfunction

    assign last_word = (state == TRIM) ? trim_last : step_last;
    assign long_now = long_count + {6'd0, sampling & ~fine};
    assign short_now = short_count + {6'd0, sampling & fine};
    assign coarse_now = coarse_count + {6'd0, sampling & coarse};
    assign reads_long = ~alive | reaches(long_count, sampling & ~fine, STEP_MAJORITY);
    assign event_now = force_seen & ~ack;

    // NEXT CODES
    // Code, result, bit and floor hold still through a step, so the codes that can follow it are
    // registered while it runs and the decision at its last word only chooses among them.
    logic [7:0] after_long, after_short, code_up, code_down, trial;
    logic [8:0] lowest_if_dead;
    logic       long_skips, short_skips, code_top, result_below, can_step_down;
    logic [7:0] next_bit;

    assign next_bit = 8'd1 << (bit_index - 3'd1);
    assign trial = result | (8'd1 << bit_index);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            after_long <= 8'd0;
            after_short <= 8'd0;
            long_skips <= 1'b0;
            short_skips <= 1'b0;
            lowest_if_dead <= 9'd0;
            code_top <= 1'b0;
            result_below <= 1'b0;
            code_up <= 8'd0;
            code_down <= 8'd0;
            can_step_down <= 1'b0;
        end else if (word_enable) begin
            after_long <= code | next_bit;
            after_short <= result | next_bit;
            long_skips <= {1'b0, code | next_bit} < lowest;
            short_skips <= {1'b0, result | next_bit} < lowest;
            lowest_if_dead <= ({1'b0, code} + 9'd1 > lowest) ? {1'b0, code} + 9'd1 : lowest;
            code_top <= code == 8'd255;
            result_below <= {1'b0, result} < lowest;
            code_up <= code + 8'd1;
            code_down <= code - 8'd1;
            can_step_down <= ({1'b0, code} > lowest) && (code != 8'd0);
        end
    end

    // CALIBRATION STATE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            kind <= SEARCH;
            resume_state <= IDLE;
            resume_kind <= SEARCH;
            bit_index <= 3'd7;
            bits_left <= 1'b1;
            slid_down <= 1'b0;
            slid_up <= 1'b0;
            probing <= 1'b0;
            windows <= '0;
            counter <= 7'd0;
            sampling <= 7'd0 >= SETTLE;
            step_last <= 7'd0 == STEP_LAST;
            trim_last <= 7'd0 == TRIM_LAST;
            long_count <= 7'd0;
            short_count <= 7'd0;
            coarse_count <= 7'd0;
            code <= START_CODE;
            result <= 8'd0;
            lowest <= 9'd0;
            done <= 1'b0;
            fail <= 1'b0;
            fail_reason <= NONE;
            ack <= 1'b0;
            watchdog_flag <= 1'b0;
            watchdog_count <= 4'd0;
            dead_code <= 8'd0;
        end else if (word_enable) begin
            if (event_now && state != HANDSHAKE) begin
                // The line died at this code. It stays forced to the reset code, and the register
                // goes there as well so that the release of the force moves nothing.
                dead_code <= code;
                watchdog_flag <= 1'b1;
                if (watchdog_count != 4'd15) watchdog_count <= watchdog_count + 4'd1;
                code <= START_CODE;
                ack <= 1'b1;
                resume_state <= state;
                resume_kind <= kind;
                state <= HANDSHAKE;
            end else begin
                counter <= counter + 7'd1;
                sampling <= counter + 7'd1 >= SETTLE;
                step_last <= counter + 7'd1 == STEP_LAST;
                trim_last <= counter + 7'd1 == TRIM_LAST;
                long_count <= sampling ? long_now : 7'd0;
                short_count <= sampling ? short_now : 7'd0;
                coarse_count <= sampling ? coarse_now : 7'd0;

                case (state)
                    IDLE: begin
                        code <= START_CODE;
                        done <= 1'b0;
                        if (run) begin
                            fail <= 1'b0;
                            fail_reason <= NONE;
                            result <= 8'd0;
                            bit_index <= 3'd7;
                            bits_left <= 1'b1;
                            slid_down <= 1'b0;
                            slid_up <= 1'b0;
                            state <= NEXT;
                        end
                    end

                    // One bit a word: a trial below the floor reads long unmeasured, and with no
                    // bit left the search result goes to the bracket check.
                    NEXT: begin
                        if (!run) begin
                            state <= IDLE;
                        end else if (!bits_left) begin
                            if ({1'b0, result} < lowest) stop(FLOOR);
                            else if (result == 8'd255) stop(RANGE_HIGH);
                            else begin
                                code <= result;
                                start_step(LOW);
                            end
                        end else if ({1'b0, trial} < lowest) begin
                            result <= trial;
                            advance_bit();
                        end else begin
                            code <= trial;
                            start_step(SEARCH);
                        end
                    end

                    MEASURE: begin
                        if (!run) begin
                            state <= IDLE;
                        end else if (timeout) begin
                            stop(TIMED_OUT);
                        end else if (last_word) begin
                            case (kind)
                                SEARCH: begin
                                    if (!alive) lowest <= lowest_if_dead;
                                    if (reads_long) result <= code;
                                    if (bit_index == 3'd0) begin
                                        // The result is the trial if it read long, and then a dead
                                        // trial leaves it on the floor.
                                        if (reads_long ? !alive : result_below) stop(FLOOR);
                                        else if (reads_long && code_top) stop(RANGE_HIGH);
                                        else begin
                                            if (!reads_long) code <= result;
                                            start_step(LOW);
                                        end
                                    end else if (reads_long ? long_skips : short_skips) begin
                                        bit_index <= bit_index - 3'd1;
                                        state <= NEXT;
                                    end else begin
                                        code <= reads_long ? after_long : after_short;
                                        bit_index <= bit_index - 3'd1;
                                        start_step(SEARCH);
                                    end
                                end
                                LOW: begin
                                    if (!alive) begin
                                        lowest <= lowest_if_dead;
                                        stop(FLOOR);
                                    end else if (coarse_now > COARSE_MAX) begin
                                        stop(COARSE);
                                    end else if (long_now >= AGREE) begin
                                        code <= code_up;
                                        start_step(HIGH);
                                    end else if (!slid_down && can_step_down) begin
                                        // Detector noise at the crossing can make the search's last read
                                        // and this one disagree, so the code below is tried once.
                                        slid_down <= 1'b1;
                                        result <= code_down;
                                        code <= code_down;
                                        start_step(LOW);
                                    end else begin
                                        stop((result == 8'd0) ? RANGE_LOW : BRACKET);
                                    end
                                end
                                default: begin
                                    if (alive && short_now >= AGREE) begin
                                        code <= result;
                                        done <= 1'b1;
                                        state <= TRIM;
                                        probing <= 1'b0;
                                        windows <= '0;
                                        restart_count();
                                        long_count <= 7'd0;
                                        short_count <= 7'd0;
                                    end else if (alive && !slid_up && !code_top) begin
                                        // The same once above: R + 2 must read short, and R + 1 becomes the
                                        // result if it read long.
                                        slid_up <= 1'b1;
                                        if (long_now >= AGREE) result <= code;
                                        code <= code_up;
                                        start_step(HIGH);
                                    end else begin
                                        stop(BRACKET);
                                    end
                                end
                            endcase
                        end
                    end

                    // The calibrated pair (the code long, the code above short) is the dead band. The
                    // code steps down when it reads short, and the code above is tried for one window
                    // every TRIM_PROBE windows and kept only if it reads long. A kept try is followed
                    // at once by a try of the next code, so a slowing line is followed a code a window.
                    TRIM: begin
                        if (!run) begin
                            state <= IDLE;
                        end else if (!background) begin
                            restart_count();
                            long_count <= 7'd0;
                            short_count <= 7'd0;
                            windows <= '0;
                            if (probing) begin
                                probing <= 1'b0;
                                code <= code_down;
                            end
                        end else if (last_word) begin
                            restart_count();
                            long_count <= 7'd0;
                            short_count <= 7'd0;
                            windows <= '0;
                            if (!alive) begin
                                lowest <= lowest_if_dead;
                                probing <= 1'b0;
                                if (code_top) stop(FLOOR);
                                else code <= code_up;
                            end else if (probing) begin
                                if (long_now < TRIM_MAJORITY) begin
                                    probing <= 1'b0;
                                    code <= code_down;
                                end else if (code_top) begin
                                    probing <= 1'b0;
                                end else begin
                                    code <= code_up;
                                end
                            end else if (short_now >= TRIM_MAJORITY && can_step_down) begin
                                code <= code_down;
                            end else if (windows == PROBE_LAST && !code_top) begin
                                code <= code_up;
                                probing <= 1'b1;
                            end else begin
                                windows <= (windows == PROBE_LAST) ? windows : windows + 1'b1;
                            end
                        end
                    end

                    FAILED: begin
                        code <= START_CODE;
                        if (!run) state <= IDLE;
                    end

                    HANDSHAKE: begin
                        restart_count();
                        long_count <= 7'd0;
                        short_count <= 7'd0;
                        coarse_count <= 7'd0;
                        if (!force_seen) begin
                            ack <= 1'b0;
                            if ({1'b0, dead_code} + 9'd1 > lowest) lowest <= {1'b0, dead_code} + 9'd1;
                            if (!run) begin
                                state <= IDLE;
                            end else begin
                                state <= resume_state;
                                case (resume_state)
                                    MEASURE: begin
                                        if (resume_kind == SEARCH) begin
                                            result <= dead_code;
                                            advance_bit();
                                        end else begin
                                            stop((resume_kind == LOW) ? FLOOR : BRACKET);
                                        end
                                    end
                                    TRIM: begin
                                        probing <= 1'b0;
                                        windows <= '0;
                                        if (dead_code == 8'd255) stop(FLOOR);
                                        else code <= dead_code + 8'd1;
                                    end
                                    default: ;
                                endcase
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase

                // A stopped calibration leaves no done or fail behind for the next start to read.
                if (!run) begin
                    done <= 1'b0;
                    fail <= 1'b0;
                end
            end
        end
    end

    // STEP HELPERS
    task automatic restart_count();
        counter <= 7'd0;
        sampling <= 7'd0 >= SETTLE;
        step_last <= 7'd0 == STEP_LAST;
        trim_last <= 7'd0 == TRIM_LAST;
    endtask

    task automatic start_step(input logic [1:0] next_kind);
        kind <= next_kind;
        state <= MEASURE;
        restart_count();
        long_count <= 7'd0;
        short_count <= 7'd0;
        coarse_count <= 7'd0;
    endtask

    task automatic advance_bit();
        state <= NEXT;
        if (bit_index == 3'd0) bits_left <= 1'b0;
        else bit_index <= bit_index - 3'd1;
    endtask

    task automatic stop(input logic [2:0] reason);
        done <= 1'b0;
        fail <= 1'b1;
        fail_reason <= reason;
        state <= FAILED;
        code <= START_CODE;
    endtask
endmodule
