// PRBS7 and PRBS31 generator and checker, 16 bits a word, word[0] the oldest bit.
`timescale 1ns / 1ps
module prbs #(
    parameter int SYNC_WORDS = 4,       // clean words in a row before lock, at least 2
    parameter int BAD_BITS = 4,         // wrong bits that make a word bad, 1 to 16
    parameter int RESYNC_WORDS = 4      // bad words in a row that drop the lock
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        word_enable,
    input  logic [15:0] rx_word,
    input  logic        order31,        // 0 = x^7 + x^6 + 1, 1 = x^31 + x^28 + 1
    input  logic        loopback,       // check the generator instead of rx_word
    input  logic        inject,         // flip bit 0 of the looped-back word
    input  logic        clear,
    output logic        locked,
    output logic [15:0] errors
);
    localparam int SYNC_BITS = $clog2(SYNC_WORDS + 1);
    localparam int BAD_COUNT_BITS = $clog2(RESYNC_WORDS + 1);

    logic [30:0] generator, received, expected_history;
    logic [15:0] generated, checked, predicted, expected, wrong;
    logic [4:0]  wrong_count, counted;
    logic [15:0] wrong_sorted;
    logic [16:0] wrong_at_least;            // bit k set when at least k bits are wrong
    logic [16:0] error_sum;
    logic [1:0]  filled;
    logic [SYNC_BITS-1:0] clean_words;
    logic [BAD_COUNT_BITS-1:0] bad_words;
    logic        order_before, clean, clean_word, locking, live_history;

    // SEQUENCES
    // History bit j is the bit j + 1 places before the word, so bit 0 is the newest. PRBS31's taps
    // reach back past the word, and PRBS7's taps reach bits of the word itself after the sixth.
    // Each bit is its own net, so that a simulator evaluates only what changed.
    logic [30:12] history_long;         // the register that expected continues, bits that its taps reach
    logic [6:0]  history_short;
    logic [15:0] generated_long, generated_short, expected_long, expected_short, predicted_long, predicted_short;
    logic [15:0] generated_reversed, checked_reversed, expected_reversed;

    assign history_long = locked ? expected_history[30:12] : received[30:12];
    assign history_short = locked ? expected_history[6:0] : received[6:0];

    for (genvar i = 0; i < 16; i++) begin : positions
        logic short_generated, short_expected;  // PRBS7 bit i

        assign generated_long[i] = generator[30 - i] ^ generator[27 - i];
        assign expected_long[i] = history_long[30 - i] ^ history_long[27 - i];
        assign predicted_long[i] = received[30 - i] ^ received[27 - i];

        if (i >= 7) begin : in_word
            assign short_generated = positions[i - 7].short_generated ^ positions[i - 6].short_generated;
            assign short_expected = positions[i - 7].short_expected ^ positions[i - 6].short_expected;
            assign predicted_short[i] = checked[i - 7] ^ checked[i - 6];
        end else if (i == 6) begin : seventh
            assign short_generated = generator[0] ^ positions[0].short_generated;
            assign short_expected = history_short[0] ^ positions[0].short_expected;
            assign predicted_short[i] = received[0] ^ checked[0];
        end else begin : in_history
            assign short_generated = generator[6 - i] ^ generator[5 - i];
            assign short_expected = history_short[6 - i] ^ history_short[5 - i];
            assign predicted_short[i] = received[6 - i] ^ received[5 - i];
        end

        assign generated_short[i] = short_generated;
        assign expected_short[i] = short_expected;
        assign generated_reversed[15 - i] = generated[i];
        assign checked_reversed[15 - i] = checked[i];
        assign expected_reversed[15 - i] = expected[i];
    end

    // Bits counted by a tree of adders, pairs first
    function automatic logic [4:0] count16(input logic [15:0] bits);
        logic [1:0] pairs [8];
        logic [2:0] fours [4];
        logic [3:0] eights [2];
        for (int i = 0; i < 8; i++) pairs[i] = {1'b0, bits[2*i]} + {1'b0, bits[2*i+1]};
        for (int i = 0; i < 4; i++) fours[i] = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i+1]};
        for (int i = 0; i < 2; i++) eights[i] = {1'b0, fours[2*i]} + {1'b0, fours[2*i+1]};
        return {1'b0, eights[0]} + {1'b0, eights[1]};
    endfunction

    // GENERATOR
    // Starts from an all-ones register, as the model's sequences do, and again on a change of order.
    assign generated = order31 ? generated_long : generated_short;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            generator <= '1;
            order_before <= 1'b0;
        end else if (word_enable) begin
            order_before <= order31;
            if (order31 != order_before) generator <= '1;
            else generator <= {generator[14:0], generated_reversed};
        end
    end

    // CHECKER
    // Unlocked, the checker tests the received bits against their own recurrence. Locked, it
    // runs its own register, so each wrong bit is counted once. The verdict on a word, its count
    // of wrong bits and the sum each take a register stage, so lock comes one word after the
    // last clean word and the error count trails the word by two. A sorting network tells whether
    // a word is bad in fewer levels than the count of its wrong bits.
    assign checked = loopback ? {generated[15:1], generated[0] ^ inject} : rx_word;
    assign predicted = order31 ? predicted_long : predicted_short;
    assign live_history = order31 ? |received : |received[6:0];
    assign clean = (predicted == checked) && (filled == 2'd2) && live_history;
    assign locking = !locked && clean_word && (clean_words == SYNC_BITS'(SYNC_WORDS - 1));
    assign expected = order31 ? expected_long : expected_short;
    assign wrong_count = count16(wrong);
    assign wrong_at_least = {wrong_sorted, 1'b1};

    sort16 u_wrong_sort (.bits(wrong), .sorted(wrong_sorted));
    assign error_sum = {1'b0, errors} + {11'd0, counted};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            received <= '0;
            expected_history <= '0;
            filled <= 2'd0;
            clean_word <= 1'b0;
            clean_words <= '0;
            bad_words <= '0;
            locked <= 1'b0;
            wrong <= 16'd0;
            counted <= 5'd0;
            errors <= 16'd0;
        end else if (word_enable) begin
            received <= {received[14:0], checked_reversed};
            if (filled != 2'd2) filled <= filled + 2'd1;
            clean_word <= clean;

            if (order31 != order_before) begin
                locked <= 1'b0;
                filled <= 2'd0;
                clean_word <= 1'b0;
                clean_words <= '0;
                bad_words <= '0;
            end else if (!locked) begin
                bad_words <= '0;
                if (locking) begin
                    clean_words <= '0;
                    locked <= 1'b1;
                    expected_history <= {received[14:0], expected_reversed};
                end else if (!clean_word) begin
                    clean_words <= '0;
                end else begin
                    clean_words <= clean_words + 1'b1;
                end
            end else begin
                expected_history <= {expected_history[14:0], expected_reversed};
                if (!wrong_at_least[BAD_BITS]) begin
                    bad_words <= '0;
                end else if (bad_words == BAD_COUNT_BITS'(RESYNC_WORDS - 1)) begin
                    bad_words <= '0;
                    locked <= 1'b0;
                    filled <= 2'd0;
                end else begin
                    bad_words <= bad_words + 1'b1;
                end
            end

            if (clear) begin
                wrong <= 16'd0;
                counted <= 5'd0;
                errors <= 16'd0;
            end else begin
                wrong <= (locked || locking) ? expected ^ checked : 16'd0;
                counted <= wrong_count;
                errors <= error_sum[16] ? 16'hffff : error_sum[15:0];
            end
        end
    end
endmodule
