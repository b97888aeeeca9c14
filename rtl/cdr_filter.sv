// Bang-bang loop filter with a threshold accumulator, a frequency integrator and NCO, one step a word.
`timescale 1ns / 1ps
module cdr_filter #(
    parameter int NCO_WIDTH = 10,       // rate = frequency / 2**NCO_WIDTH steps a word
    parameter int FREQ_WIDTH = 10,      // signed, at most NCO_WIDTH + 1
    parameter int FREQ_GAIN = 8,        // frequency change a vote
    parameter int LOCK_WINDOW = 64,     // words
    parameter int LOCK_CHANGES = 4,     // vote sign changes a window for lock
    parameter int SLEW_LEAK = 4,        // words a step of the slew sum leaks back
    parameter int SLEW_LIMIT = 8,       // slew sum that keeps a window from lock, at most 15
    parameter int CENTRE_SHIFT = 3      // centre average over about 2**CENTRE_SHIFT words
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         word_enable,
    input  logic                         vote_up,        // clock early, word vote late in the two cycles
    input  logic                         vote_down,      // clock late
    input  logic                         vote_none,      // neither, so exactly one of the three
    input  logic [1:0]                   threshold,      // K, 0 reads as 1
    input  logic                         enable,         // loop running
    input  logic                         freeze,         // phase path and frequency learning held
    input  logic                         restart_lock,
    input  logic signed [5:0]            offset_target,  // scan offset in steps
    input  logic                         walk,           // walk to walk_code instead
    input  logic [6:0]                   walk_code,
    input  logic [6:0]                   code,
    input  logic [2:0]                   taken_for,      // rotator would take each vote's request
    output logic [2:0]                   requests_up,    // for a word vote down, none and up
    output logic [2:0]                   requests_down,
    output logic                         prefer_up,
    output logic                         settled,        // nothing pending, the last word's offset reached
    output logic                         locked,
    output logic signed [2:0]            centre_offset,  // code less its recent average, in steps
    output logic signed [FREQ_WIDTH-1:0] frequency
);
    localparam int SUM_WIDTH = NCO_WIDTH + 2;
    localparam int WINDOW_BITS = $clog2(LOCK_WINDOW);
    localparam int CHANGE_BITS = $clog2(LOCK_CHANGES + 1);
    localparam int LEAK_BITS = $clog2(SLEW_LEAK);
    localparam logic signed [4:0] SLEW_MAX = 5'(SLEW_LIMIT);
    localparam logic signed [FREQ_WIDTH:0] FREQ_MAX = (FREQ_WIDTH + 1)'((1 << (FREQ_WIDTH - 1)) - 1);
    localparam logic signed [FREQ_WIDTH:0] STEP = (FREQ_WIDTH + 1)'(FREQ_GAIN);

    logic signed [2:0]        accumulator, limit, pending;
    logic signed [5:0]        applied, applied_next;
    logic signed [7:0]        walk_difference;
    logic                     walk_up, walk_down;
    logic [NCO_WIDTH-1:0]     nco;
    logic signed [SUM_WIDTH-1:0] nco_sum;
    logic signed [FREQ_WIDTH:0] widened, raised, lowered;
    logic signed [FREQ_WIDTH-1:0] frequency_up, frequency_down;
    logic                     phase_active, reach_up, reach_down, freq_up, freq_down;
    logic                     external_up, external_down, walk_step_up, walk_step_down, offset_up, offset_down;
    logic                     pending_zero;
    logic [1:0]               walk_tick;
    logic                     last_up, last_sign, have_sign;
    logic                     moved_up, moved_down, added_up, added_down, added_both_up, added_both_down;
    logic [WINDOW_BITS-1:0]   window;
    logic [CHANGE_BITS-1:0]   changes;
    logic signed [4:0]        slew, slew_sum;   // the rotator's steps, leaking back to zero
    logic [LEAK_BITS-1:0]     leak;
    logic                     slewing, slewed;
    logic signed [5:0]        position, distance;
    logic signed [9:0]        average, average_error;

    // PHASE PATH
    // The word vote is formed late in its two cycles, so everything it meets is prepared from
    // registers beforehand for each of its three values, and the vote only selects.
    assign phase_active = enable & ~freeze;
    assign limit = (threshold == 2'd0) ? 3'sd1 : $signed({1'b0, threshold});
    assign reach_up = accumulator + 3'sd1 >= limit;
    assign reach_down = accumulator - 3'sd1 <= -limit;

    // EXTERNAL STEPS
    // One at a time and only with nothing pending, so the offset count stays exact. The scan's
    // direction is registered from the offset that this word's step leaves. The sequencer moves
    // its target only once the offset is reached, so a direction a word old never overshoots.
    // The walk steps every fourth word on registered flags, which by then have seen the last
    // step land even after a select-only word. Every flag, and whether anything is pending, is a
    // register of its own, so that the external step is ready early in the word.
    // The walk goes the shorter way round the 104 codes, up for 1 to 52 codes ahead. The direction
    // comes from the plain difference of the codes by compares with constants, without the wrap.
    assign walk_difference = $signed({1'b0, walk_code}) - $signed({1'b0, code});
    assign walk_up = (walk_difference < 8'sd0) ? (walk_difference <= -8'sd52)
                                               : (walk_difference != 8'sd0 && walk_difference <= 8'sd52);
    assign walk_down = walk_difference != 8'sd0 && !walk_up;

    assign applied_next = applied + (external_up ? 6'sd1 : 6'sd0) - (external_down ? 6'sd1 : 6'sd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            walk_tick <= 2'd0;
            walk_step_up <= 1'b0;
            walk_step_down <= 1'b0;
            offset_up <= 1'b0;
            offset_down <= 1'b0;
        end else if (word_enable) begin
            walk_tick <= walk_tick + 2'd1;
            walk_step_up <= (walk_tick == 2'd3) && walk_up;
            walk_step_down <= (walk_tick == 2'd3) && walk_down;
            offset_up <= applied_next < offset_target;
            offset_down <= applied_next > offset_target;
        end
    end

    assign external_up = pending_zero & (walk ? walk_step_up : offset_up);
    assign external_down = pending_zero & (walk ? walk_step_down : offset_down);

    // ONE STEP A WORD
    // Requests that the rotator cannot take this word stay pending and go first next word. The
    // base is the pending count plus the frequency step, or, when an external step goes (only
    // with nothing pending), the frequency step plus that one. For each base and each phase step
    // the request and what stays pending are prepared from registers, and the late signals (the
    // vote, then the rotator's answer) only choose.
    function automatic logic signed [2:0] held(input logic signed [3:0] value);
        if (value > 4'sd3) return 3'sd3;
        if (value < -4'sd3) return -3'sd3;
        return 3'(value);
    endfunction

    logic signed [3:0] frequency_step, total;
    logic signed [3:0] base [3];                // external step down, none, up
    logic [2:0]        up_for [3], down_for [3];  // phase step down, none, up
    logic signed [2:0] stay_for [3][3], after_for [3][3], pending_for [3];
    logic              stay_zero [3][3], after_zero [3][3], pending_zero_for [3];
    logic [1:0]        base_index, phase_for [3];     // phase step for a vote down, none, up

    assign frequency_step = freq_up ? 4'sd1 : (freq_down ? -4'sd1 : 4'sd0);
    assign base[0] = frequency_step - 4'sd1;
    assign base[1] = 4'(pending) + frequency_step;
    assign base[2] = frequency_step + 4'sd1;

    always_comb begin
        for (int b = 0; b < 3; b++) begin
            for (int q = 0; q < 3; q++) begin
                total = base[b] + 4'(q - 1);
                up_for[b][q] = total > 4'sd0;
                down_for[b][q] = total < 4'sd0;
                stay_for[b][q] = held(total);
                after_for[b][q] = held(total - ((total > 4'sd0) ? 4'sd1 : -4'sd1));
                stay_zero[b][q] = total == 4'sd0;
                after_zero[b][q] = total == 4'sd1 || total == -4'sd1;
            end
        end
    end

    assign base_index = external_up ? 2'd2 : (external_down ? 2'd0 : 2'd1);
    assign phase_for[0] = (phase_active && reach_down) ? 2'd0 : 2'd1;
    assign phase_for[1] = 2'd1;
    assign phase_for[2] = (phase_active && reach_up) ? 2'd2 : 2'd1;

    always_comb begin
        for (int c = 0; c < 3; c++) begin
            requests_up[c] = up_for[base_index][phase_for[c]];
            requests_down[c] = down_for[base_index][phase_for[c]];
            pending_for[c] = taken_for[c] ? after_for[base_index][phase_for[c]] : stay_for[base_index][phase_for[c]];
            pending_zero_for[c] = taken_for[c] ? after_zero[base_index][phase_for[c]]
                                               : stay_zero[base_index][phase_for[c]];
        end
    end


    assign settled = pending_zero && !offset_up && !offset_down;

    always_comb begin
        if (frequency > 0) prefer_up = 1'b1;
        else if (frequency < 0) prefer_up = 1'b0;
        else prefer_up = last_up;
    end

    // FREQUENCY PATH
    assign widened = {frequency[FREQ_WIDTH-1], frequency};
    assign raised = widened + STEP;
    assign lowered = widened - STEP;
    assign frequency_up = (raised > FREQ_MAX) ? FREQ_MAX[FREQ_WIDTH-1:0] : raised[FREQ_WIDTH-1:0];
    assign frequency_down = (lowered < -FREQ_MAX) ? FREQ_WIDTH'(-FREQ_MAX) : lowered[FREQ_WIDTH-1:0];
    assign nco_sum = $signed({2'b00, nco}) + SUM_WIDTH'(frequency);

    // REGISTERS THAT THE VOTE REACHES
    // Their next values for each vote are kept apart in synthesis, so the vote stays the last
    // choice ahead of them: the pending count and whether it is zero, the accumulator, the
    // frequency, the last direction, the rotator's step for the slew sum, and the lock detector's
    // sign count.
    localparam int VOTED_BITS = 13 + FREQ_WIDTH + CHANGE_BITS;

    (* keep *) logic [3*VOTED_BITS-1:0] voted_for;    // for a vote down, none and up
    logic [VOTED_BITS-1:0] voted;
    logic                  window_end;

    assign window_end = window == WINDOW_BITS'(LOCK_WINDOW - 1);

    for (genvar vote = 0; vote < 3; vote++) begin : votes
        localparam logic UP = vote == 2, DOWN = vote == 0;
        logic signed [2:0]            accumulator_next;
        logic signed [FREQ_WIDTH-1:0] frequency_next;
        logic [CHANGE_BITS-1:0]       counted, changes_next;
        logic                         have_sign_next, last_sign_next, locked_next;

        assign accumulator_next = !phase_active ? 3'sd0 :
                                  UP ? (reach_up ? 3'sd0 : accumulator + 3'sd1) :
                                  DOWN ? (reach_down ? 3'sd0 : accumulator - 3'sd1) : accumulator;
        // The frequency learnt in one bring-up does not carry into the next.
        assign frequency_next = !enable ? '0 :
                                (phase_active && UP) ? frequency_up :
                                (phase_active && DOWN) ? frequency_down : frequency;

        // Lock detector: a sign change counts once the window has seen a sign.
        assign counted = ((UP || DOWN) && have_sign && (UP != last_sign) && (changes != CHANGE_BITS'(LOCK_CHANGES)))
                         ? changes + 1'b1 : changes;
        assign have_sign_next = (!enable || restart_lock) ? 1'b0 : (!freeze && (UP || DOWN)) ? 1'b1 : have_sign;
        assign last_sign_next = (enable && !restart_lock && !freeze && (UP || DOWN)) ? UP : last_sign;
        assign changes_next = (!enable || restart_lock) ? '0 : freeze ? changes : window_end ? '0 : counted;
        assign locked_next = (!enable || restart_lock) ? 1'b0 : freeze ? locked :
                             window_end ? counted == CHANGE_BITS'(LOCK_CHANGES) && !slewed && !slewing : locked;

        assign voted_for[vote*VOTED_BITS +: VOTED_BITS] = {
            pending_for[vote], pending_zero_for[vote], accumulator_next, frequency_next,
            taken_for[vote] ? requests_up[vote] : last_up, taken_for[vote] & requests_up[vote],
            taken_for[vote] & requests_down[vote], have_sign_next, last_sign_next, changes_next, locked_next
        };
    end

    assign voted = {VOTED_BITS{vote_up}} & voted_for[2*VOTED_BITS +: VOTED_BITS]
                   | {VOTED_BITS{vote_down}} & voted_for[0 +: VOTED_BITS]
                   | {VOTED_BITS{vote_none}} & voted_for[VOTED_BITS +: VOTED_BITS];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= 3'sd0;
            pending <= 3'sd0;
            pending_zero <= 1'b1;
            applied <= 6'sd0;
            frequency <= '0;
            nco <= '0;
            freq_up <= 1'b0;
            freq_down <= 1'b0;
            last_up <= 1'b1;
            moved_up <= 1'b0;
            moved_down <= 1'b0;
            have_sign <= 1'b0;
            last_sign <= 1'b0;
            changes <= '0;
            locked <= 1'b0;
        end else if (word_enable) begin
            {pending, pending_zero, accumulator, frequency, last_up, moved_up, moved_down, have_sign, last_sign,
             changes, locked} <= voted;
            if (!walk) applied <= applied_next;

            if (enable) begin
                nco <= nco_sum[NCO_WIDTH-1:0];
                freq_up <= ~nco_sum[SUM_WIDTH-1] & nco_sum[NCO_WIDTH];
                freq_down <= nco_sum[SUM_WIDTH-1];
            end else begin
                freq_up <= 1'b0;
                freq_down <= 1'b0;
            end
        end
    end

    // CENTRE OF THE DITHER
    // The phase path dithers a few steps about the crossings, so a scan measures its offsets from
    // an average of the code instead of the code at the moment of freezing. Steps of the frequency
    // path and external steps are left out of the position, so that only the dither remains. The
    // position follows a word late, the arithmetic wraps, and only the small difference between
    // code and average is used.
    assign average_error = {position, 4'd0} - average;
    assign distance = position - average[9:4];

    always_comb begin
        if (distance > 6'sd3) centre_offset = 3'sd3;
        else if (distance < -6'sd3) centre_offset = -3'sd3;
        else centre_offset = 3'(distance);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            added_up <= 1'b0;
            added_down <= 1'b0;
            added_both_up <= 1'b0;
            added_both_down <= 1'b0;
            position <= 6'sd0;
            average <= 10'sd0;
        end else if (word_enable) begin
            added_up <= freq_up | external_up;
            added_down <= freq_down | external_down;
            added_both_up <= freq_up & external_up;
            added_both_down <= freq_down & external_down;
            position <= position + 6'(moved_up) - 6'(moved_down) - 6'(added_up) + 6'(added_down)
                        - 6'(added_both_up) + 6'(added_both_down);
            if (phase_active) average <= average + (average_error >>> CENTRE_SHIFT);
        end
    end

    // LOCK
    // Locked when the word votes changed sign at least LOCK_CHANGES times in the last window and the
    // rotator did not slew in it. Far from its crossing the loop steps nearly every word, and noisy
    // edges still change the vote's sign now and then. Every step of the rotator adds to a sum that
    // leaks one step back every SLEW_LEAK words, so tracking the transmitter's offset and jitter (at
    // most about a third of a step a word) keeps it small, while a slew fills it to SLEW_LIMIT. The
    // sum takes the registered steps, a word late, off the vote's path.
    always_comb begin
        slew_sum = slew + 5'(moved_up) - 5'(moved_down);
        if (leak == '0 && slew_sum > 5'sd0) slew_sum = slew_sum - 5'sd1;
        if (leak == '0 && slew_sum < 5'sd0) slew_sum = slew_sum + 5'sd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slew <= 5'sd0;
            leak <= '0;
        end else if (word_enable) begin
            if (!enable) begin
                slew <= 5'sd0;
            end else begin
                leak <= leak + 1'b1;
                if (slew_sum > SLEW_MAX) slew <= SLEW_MAX;
                else if (slew_sum < -SLEW_MAX) slew <= -SLEW_MAX;
                else slew <= slew_sum;
            end
        end
    end

    assign slewing = (slew == SLEW_MAX) || (slew == -SLEW_MAX);

    // The window and the slew flag; the sign count and the flag itself are among the vote's
    // registers above.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window <= '0;
            slewed <= 1'b0;
        end else if (word_enable) begin
            if (!enable || restart_lock) begin
                window <= '0;
                slewed <= 1'b0;
            end else if (!freeze) begin
                if (window_end) begin
                    window <= '0;
                    slewed <= 1'b0;
                end else begin
                    window <= window + 1'b1;
                    if (slewing) slewed <= 1'b1;
                end
            end
        end
    end
endmodule
