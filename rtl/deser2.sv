// Pairs demux words into 16-bit words every second clk250 cycle and forms their edge votes.
`timescale 1ns / 1ps
module deser2 (
    input  logic        clk250,
    input  logic        rst250_n,
    input  logic        rst_word_n,
    input  logic [15:0] d250,
    output logic        word_enable,    // true in the cycle that ends where the pair is taken
    output logic        strobe,         // 125 MHz, rising midway between the edges where word changes
    output logic [15:0] word,           // word[0] the oldest bit
    output logic [4:0]  early,          // edges that voted early, of 16, one word after the vote
    output logic [4:0]  late,
    output logic [15:0] newer_sorted,   // thermometer counts of the pair's words for the word vote,
    output logic [15:0] older_sorted    // in the two cycles after the pair
);
    logic        phase;
    logic [15:0] older;
    logic [7:0]  incoming_early, incoming_late, older_early, older_late, newer_early, newer_late;
    logic [1:0]  newer_tail;            // d14 and d15 of the newer word
    logic [15:0] older_pairs, older_half_sorted, older_halves, newer_pairs;

    // Early and late bits of the eight edges that end a demux word. Edge 0 is the t8 sample of
    // the word before, so no edge waits for the next word.
    function automatic logic [15:0] edge_votes(input logic [14:0] bits, input logic [1:0] word_before);
        logic [7:0] leading, sampled, trailing, transition;
        leading = {bits[12], bits[10], bits[8], bits[6], bits[4], bits[2], bits[0], word_before[0]};
        sampled = {bits[13], bits[11], bits[9], bits[7], bits[5], bits[3], bits[1], word_before[1]};
        trailing = {bits[14], bits[12], bits[10], bits[8], bits[6], bits[4], bits[2], bits[0]};
        transition = leading ^ trailing;
        return {transition & (sampled ^ leading), transition & ~(sampled ^ leading)};
    endfunction

    function automatic logic [4:0] count16(input logic [15:0] bits);
        count16 = 5'd0;
        for (int i = 0; i < 16; i++) count16 = count16 + {4'd0, bits[i]};
    endfunction

    function automatic logic [7:0] data_bits(input logic [15:0] bits);
        for (int i = 0; i < 8; i++) data_bits[i] = bits[2 * i];
    endfunction

    // WORD PHASE AND OLDER WORD
    // The phase flop pairs the words. The older word of a pair is taken on the clk250 edge where
    // word_enable is false and holds until the edge after the next one, where the pair is taken.
    // The strobe leaves a flop of its own, half a word from the edges where word changes.
    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            phase <= 1'b0;
            strobe <= 1'b1;
            older <= 16'd0;
        end else begin
            phase <= ~phase;
            strobe <= phase;
            if (phase) older <= d250;
        end
    end

    assign word_enable = ~phase;

    // EDGE VOTES
    // Each word's votes are formed on its way in, the older word's on the edge that takes it and
    // the newer word's on the pair's edge. The vote registers have no reset, so that their load
    // enable is the flop's own and the votes fit the half cycle after the demux launches a word.
    // The older word's are read only in the cycle after they are taken, so they load on every
    // edge, and what they take on the pair's edge is never read.
    always_ff @(posedge clk250) begin
        {incoming_late, incoming_early} <= edge_votes(d250[14:0], newer_tail);
    end

    always_ff @(posedge clk250) begin
        if (word_enable) begin
            {newer_late, newer_early} <= edge_votes(d250[14:0], older[15:14]);
            {older_late, older_early} <= {incoming_late, incoming_early};
            older_halves <= older_half_sorted;
        end
    end

    always_ff @(posedge clk250 or negedge rst_word_n) begin
        if (!rst_word_n) begin
            newer_tail <= 2'd0;
            word <= 16'd0;
        end else if (word_enable) begin
            newer_tail <= d250[15:14];
            word <= {data_bits(d250), data_bits(older)};
        end
    end

    // WORD VOTE
    // An edge votes early, late or not at all, so a word's early bits and inverted late bits hold
    // 8 plus its early less its late votes in ones. The pair votes up when the newer word's count
    // exceeds 8 plus the older word's late less early votes, which is the count of the older
    // word's late bits and inverted early bits. Both counts come from sorting networks as
    // thermometer codes, where an adder tree and a compare take about twice as many levels. Each
    // edge's two bits sit side by side, the one that can be set alone first, so they are already
    // in order and the networks skip their first layer.
    //
    // The older word's halves are sorted in the cycle after it is taken, so only the merge of the
    // halves is left for the pair's two cycles, and its count is ready long before the newer
    // word's. The counts are compared beside each group of the vote's readers.
    for (genvar i = 0; i < 8; i++) begin : pairs
        assign newer_pairs[2*i +: 2] = {newer_early[i], ~newer_late[i]};
        assign older_pairs[2*i +: 2] = {incoming_late[i], ~incoming_early[i]};
    end

    sort16 #(.FIRST(1), .LAST(5)) u_older_halves (.bits(older_pairs), .sorted(older_half_sorted));
    sort16 #(.FIRST(6), .LAST(9)) u_older_merge (.bits(older_halves), .sorted(older_sorted));
    sort16 #(.FIRST(1), .LAST(9)) u_newer_sort (.bits(newer_pairs), .sorted(newer_sorted));

    // EDGE COUNTS FOR THE SCAN
    always_ff @(posedge clk250 or negedge rst_word_n) begin
        if (!rst_word_n) begin
            early <= 5'd0;
            late <= 5'd0;
        end else if (word_enable) begin
            early <= count16({newer_early, older_early});
            late <= count16({newer_late, older_late});
        end
    end
endmodule
