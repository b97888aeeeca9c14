// Lane logic top with the 1:2 stage, CDR, delay-line calibration, PRBS, sequencer and registers.
`timescale 1ns / 1ps
module lane_logic #(
    // CDR
    parameter int K_DEFAULT = 3,
    parameter int MODE_K = 2,
    parameter int NCO_WIDTH = 10,
    parameter int FREQ_WIDTH = 10,
    parameter int FREQ_GAIN = 8,
    parameter int LOCK_WINDOW = 64,
    parameter int LOCK_CHANGES = 4,
    parameter int CENTRE_SHIFT = 3,
    // Delay line
    parameter int DL_RESET_CODE = 128,
    parameter int SETTLE_WORDS = 2,
    parameter int SAMPLES = 16,
    parameter int MAJORITY = 9,
    parameter int BRACKET_AGREE = 12,
    parameter int ALIVE_WORDS = 8,
    parameter int TRIM_WINDOW = 64,
    parameter int TRIM_AGREE = 48,
    parameter int TRIM_PROBE = 32,
    parameter int WATCHDOG_DIVIDE_BITS = 3,
    parameter int WATCHDOG_LIMIT = 16,
    parameter int HEARTBEAT_BIT = 2,
    // Sequencer
    parameter int BIAS_WORDS = 125,
    parameter int CAL_TIMEOUT = 1250,
    parameter int MODE_TIMEOUT = 2500,
    parameter int MODE_LOCK_TIMEOUT = 250,
    parameter int MODE_SETTLE = 64,
    parameter int SCAN_SKIP = 3,
    parameter int SCAN_WORDS = 8,
    parameter int SCAN_MAX = 10,
    parameter int SCAN_MIN_TRANSITIONS = 32,
    parameter int SCAN_WRONG_SHIFT = 4,
    parameter int SCAN_REPEATS = 2,
    parameter int SCAN_MISSES = 2,
    parameter int SCAN_SPACING = 42,
    parameter int RELOCK_WORDS = 8,
    parameter int FIRST_MODE = 1,
    parameter int SHORT_BONUS = 4,
    parameter int LOCK_TIMEOUT = 2500,
    parameter int PRBS_WORDS = 250,
    // PRBS checker
    parameter int PRBS_SYNC_WORDS = 4,
    parameter int PRBS_BAD_BITS = 4,
    parameter int PRBS_RESYNC_WORDS = 4
) (
    input  logic        clk250,
    input  logic        ph_ref,
    input  logic        rst_n,
    input  logic [15:0] d250,
    input  logic        pd_fine,
    input  logic        pd_coarse,
    input  logic        t9_div,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    output logic        clk125,
    output logic [15:0] word,
    output logic [3:0]  sa,
    output logic [3:0]  sb,
    output logic [12:0] w,
    output logic [7:0]  dl_code,
    output logic        ctle_long,
    output logic        ready,
    output logic        fail
);
    logic        rst250_n, rst_word_n, word_enable;
    logic [4:0]  early, late;
    logic        vote_up, vote_down, vote_none;
    logic [15:0] newer_sorted, older_sorted;

    // Control and status
    logic        start, mode_force, mode_long, prbs31, prbs_fail_enable, trim_off, loopback, walk;
    logic        prbs_clear_command, prbs_inject;
    logic [1:0]  threshold;
    logic [6:0]  walk_code, rotator_code;
    logic [2:0]  state, fail_reason, cal_reason;
    logic        cal_run, cal_timeout, cal_done, cal_fail, line_alive;
    logic        cdr_enable, cdr_freeze, lock_restart, walk_enable, cdr_locked, cdr_settled;
    logic signed [5:0] offset_target;
    logic signed [2:0] centre_offset;
    logic [2:0]  requests_up, requests_down, taken_for;
    logic        prefer_up;
    logic signed [FREQ_WIDTH-1:0] frequency;
    logic [4:0]  score_short, score_long;
    logic        locked_short, locked_long, mode_done, prbs_clear_sequence, prbs_locked;
    logic [15:0] prbs_errors, elapsed;
    logic [7:0]  code_register, cal_result, dead_code;
    logic [8:0]  lowest_code;
    logic [3:0]  watchdog_count;
    logic        watchdog_flag, force_code, force_seen, ack;
    logic [HEARTBEAT_BIT:0] heartbeat_count;

    // RESETS
    // The word logic leaves reset on the second word edge after clk250's reset, as a divided clock
    // would.
    reset_sync u_reset250 (.clk(clk250), .enable(1'b1), .rst_in_n(rst_n), .rst_out_n(rst250_n));
    reset_sync u_reset_word (.clk(clk250), .enable(word_enable), .rst_in_n(rst250_n), .rst_out_n(rst_word_n));

    // 1:2 STAGE AND VOTES
    deser2 u_deser2 (
        .clk250(clk250), .rst250_n(rst250_n), .rst_word_n(rst_word_n), .d250(d250), .word_enable(word_enable),
        .strobe(clk125), .word(word), .early(early), .late(late), .newer_sorted(newer_sorted),
        .older_sorted(older_sorted)
    );

    // The vote reaches about sixty registers late in its two cycles, so the rotator map compares
    // the counts again for its own.
    word_vote u_vote (.newer_sorted(newer_sorted), .older_sorted(older_sorted), .vote_up(vote_up),
                      .vote_down(vote_down), .vote_none(vote_none));

    // CDR
    cdr_filter #(
        .NCO_WIDTH(NCO_WIDTH), .FREQ_WIDTH(FREQ_WIDTH), .FREQ_GAIN(FREQ_GAIN), .LOCK_WINDOW(LOCK_WINDOW),
        .LOCK_CHANGES(LOCK_CHANGES), .CENTRE_SHIFT(CENTRE_SHIFT)
    ) u_cdr_filter (
        .clk(clk250), .rst_n(rst_word_n), .word_enable(word_enable), .vote_up(vote_up), .vote_down(vote_down),
        .vote_none(vote_none), .threshold(threshold), .enable(cdr_enable), .freeze(cdr_freeze),
        .restart_lock(lock_restart), .offset_target(offset_target), .walk(walk_enable & walk), .walk_code(walk_code),
        .code(rotator_code), .taken_for(taken_for), .requests_up(requests_up), .requests_down(requests_down),
        .prefer_up(prefer_up), .settled(cdr_settled), .locked(cdr_locked), .centre_offset(centre_offset),
        .frequency(frequency)
    );

    rotator_map u_rotator_map (
        .clk(clk250), .rst_n(rst_word_n), .word_enable(word_enable), .request_up(requests_up),
        .request_down(requests_down), .newer_sorted(newer_sorted), .older_sorted(older_sorted),
        .prefer_up(prefer_up),
        .taken_for(taken_for), .sa(sa), .sb(sb), .w(w), .code(rotator_code)
    );

    // DELAY LINE
    dl_cal #(
        .RESET_CODE(DL_RESET_CODE), .SETTLE_WORDS(SETTLE_WORDS), .SAMPLES(SAMPLES), .MAJORITY(MAJORITY),
        .BRACKET_AGREE(BRACKET_AGREE), .ALIVE_WORDS(ALIVE_WORDS), .TRIM_WINDOW(TRIM_WINDOW),
        .TRIM_AGREE(TRIM_AGREE), .TRIM_PROBE(TRIM_PROBE)
    ) u_dl_cal (
        .clk(clk250), .rst_n(rst_word_n), .word_enable(word_enable), .pd_fine(pd_fine), .pd_coarse(pd_coarse),
        .t9_div(t9_div), .run(cal_run), .timeout(cal_timeout), .background(~trim_off), .force_seen(force_seen),
        .ack(ack), .code(code_register), .done(cal_done), .fail(cal_fail), .fail_reason(cal_reason),
        .result(cal_result), .lowest(lowest_code), .alive(line_alive), .watchdog_flag(watchdog_flag),
        .watchdog_count(watchdog_count), .dead_code(dead_code)
    );

    // Watchdog heartbeat, a counter bit slow enough that the divided die phase cannot alias it
    always_ff @(posedge clk250 or negedge rst_word_n) begin
        if (!rst_word_n) heartbeat_count <= '0;
        else if (word_enable) heartbeat_count <= heartbeat_count + 1'b1;
    end

    sync2 u_force (.clk(clk250), .rst_n(rst_word_n), .enable(word_enable), .d(force_code), .q(force_seen));

    watchdog #(
        .RESET_CODE(DL_RESET_CODE), .DIVIDE_BITS(WATCHDOG_DIVIDE_BITS), .LIMIT(WATCHDOG_LIMIT)
    ) u_watchdog (
        .ph_ref(ph_ref), .rst_n(rst_n), .heartbeat(heartbeat_count[HEARTBEAT_BIT]), .ack(ack),
        .code_in(code_register), .code_out(dl_code), .force_code(force_code)
    );

    // PRBS
    prbs #(
        .SYNC_WORDS(PRBS_SYNC_WORDS), .BAD_BITS(PRBS_BAD_BITS), .RESYNC_WORDS(PRBS_RESYNC_WORDS)
    ) u_prbs (
        .clk(clk250), .rst_n(rst_word_n), .word_enable(word_enable), .rx_word(word), .order31(prbs31),
        .loopback(loopback), .inject(prbs_inject), .clear(prbs_clear_command | prbs_clear_sequence),
        .locked(prbs_locked), .errors(prbs_errors)
    );

    // SEQUENCER
    sequencer #(
        .BIAS_WORDS(BIAS_WORDS), .CAL_TIMEOUT(CAL_TIMEOUT), .MODE_TIMEOUT(MODE_TIMEOUT),
        .MODE_LOCK_TIMEOUT(MODE_LOCK_TIMEOUT),
        .MODE_SETTLE(MODE_SETTLE), .SCAN_SKIP(SCAN_SKIP), .SCAN_WORDS(SCAN_WORDS), .SCAN_MAX(SCAN_MAX),
        .SCAN_MIN_TRANSITIONS(SCAN_MIN_TRANSITIONS), .SCAN_WRONG_SHIFT(SCAN_WRONG_SHIFT), .SCAN_REPEATS(SCAN_REPEATS),
        .SCAN_MISSES(SCAN_MISSES), .SCAN_SPACING(SCAN_SPACING),
        .RELOCK_WORDS(RELOCK_WORDS), .FIRST_MODE(FIRST_MODE), .SHORT_BONUS(SHORT_BONUS), .LOCK_TIMEOUT(LOCK_TIMEOUT),
        .PRBS_WORDS(PRBS_WORDS)
    ) u_sequencer (
        .clk(clk250), .rst_n(rst_word_n), .word_enable(word_enable), .start(start), .mode_force(mode_force),
        .mode_long(mode_long), .prbs_fail_enable(prbs_fail_enable), .cal_done(cal_done), .cal_fail(cal_fail),
        .cdr_locked(cdr_locked), .cdr_settled(cdr_settled), .centre_offset(centre_offset), .early(early), .late(late),
        .prbs_locked(prbs_locked), .prbs_errors(prbs_errors), .state(state), .fail_reason(fail_reason), .ready(ready),
        .fail(fail), .cal_run(cal_run), .cal_timeout(cal_timeout), .cdr_enable(cdr_enable), .cdr_freeze(cdr_freeze),
        .lock_restart(lock_restart), .offset_target(offset_target), .walk_enable(walk_enable), .ctle_long(ctle_long),
        .prbs_clear(prbs_clear_sequence), .score_short(score_short), .score_long(score_long),
        .locked_short(locked_short), .locked_long(locked_long), .mode_done(mode_done), .elapsed(elapsed)
    );

    // REGISTERS
    regs #(.K_DEFAULT(K_DEFAULT), .MODE_K(MODE_K), .FREQ_WIDTH(FREQ_WIDTH)) u_regs (
        .clk(clk250), .rst_n(rst_word_n), .word_enable(word_enable), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_write(reg_write), .reg_rdata(reg_rdata), .start(start), .mode_force(mode_force), .mode_long(mode_long),
        .threshold(threshold), .scanning(state == 3'd2), .prbs31(prbs31), .prbs_fail_enable(prbs_fail_enable),
        .trim_off(trim_off), .loopback(loopback), .walk(walk), .walk_code(walk_code), .prbs_clear(prbs_clear_command),
        .prbs_inject(prbs_inject), .state(state), .fail_reason(fail_reason), .ready(ready), .fail(fail),
        .cdr_locked(cdr_locked), .prbs_locked(prbs_locked), .rotator_code(rotator_code), .dl_code(code_register),
        .score_short(score_short), .score_long(score_long), .locked_short(locked_short), .locked_long(locked_long),
        .mode_done(mode_done), .ctle_long(ctle_long), .prbs_errors(prbs_errors), .watchdog_count(watchdog_count),
        .watchdog_flag(watchdog_flag), .dead_code(dead_code), .cal_result(cal_result), .cal_done(cal_done),
        .cal_fail(cal_fail), .cal_reason(cal_reason), .line_alive(line_alive), .lowest_code(lowest_code),
        .frequency(frequency), .elapsed(elapsed)
    );
endmodule
