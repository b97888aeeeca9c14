// Pairs demux words into 16-bit words at clk125 and forms their edge votes.
`timescale 1ns / 1ps
module deser2 (
    input  logic        clk250,
    input  logic        rst250_n,
    input  logic        rst125_n,
    input  logic [15:0] d250,
    output logic        clk125,
    output logic [15:0] word,           // word[0] the oldest bit
    output logic [4:0]  early,          // edges that voted early, of 16, one word after the vote
    output logic [4:0]  late,
    output logic        vote_up,        // more early than late votes, in the clk125 period after the pair
    output logic        vote_down
);
    logic        divider;
    logic [15:0] older;
    logic [7:0]  older_early, older_late, newer_early, newer_late;
    logic [1:0]  newer_tail;            // d14 and d15 of the newer word
    logic [15:0] older_sorted, newer_sorted;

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

    // DIVIDER AND OLDER WORD
    // The older word of a pair is taken on the clk250 edge where clk125 falls and holds until the
    // clk250 edge after the next rising clk125 edge.
    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            divider <= 1'b0;
            older <= 16'd0;
        end else begin
            divider <= ~divider;
            if (divider) older <= d250;
        end
    end

    assign clk125 = divider;

    // PAIR
    // The rising clk125 edge takes the edge votes of both words, the newer word's formed on its
    // way in.
    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            newer_tail <= 2'd0;
            newer_early <= 8'd0;
            newer_late <= 8'd0;
            older_early <= 8'd0;
            older_late <= 8'd0;
            word <= 16'd0;
        end else begin
            newer_tail <= d250[15:14];
            {newer_late, newer_early} <= edge_votes(d250[14:0], older[15:14]);
            {older_late, older_early} <= edge_votes(older[14:0], newer_tail);
            word <= {data_bits(d250), data_bits(older)};
        end
    end

    // WORD VOTE
    // Formed in the clk125 period after the pair and used by the loop filter in the same period.
    // An edge votes early, late or not at all, so a word's early bits and inverted late bits hold
    // 8 plus its early less its late votes in ones. The pair votes up when the newer word's count
    // exceeds 8 plus the older word's late less early votes, which is the count of the older
    // word's late bits and inverted early bits. Both counts come from sorting networks as
    // thermometer codes, in ten levels of two-input gates, where an adder tree and a compare take
    // about twice as many, and one code exceeds the other where it holds a one over a zero.
    sort16 u_newer_sort (.bits({newer_early, ~newer_late}), .sorted(newer_sorted));
    sort16 u_older_sort (.bits({older_late, ~older_early}), .sorted(older_sorted));

    assign vote_up = |(newer_sorted & ~older_sorted);
    assign vote_down = |(older_sorted & ~newer_sorted);

    // EDGE COUNTS FOR THE SCAN
    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            early <= 5'd0;
            late <= 5'd0;
        end else begin
            early <= count16({newer_early, older_early});
            late <= count16({newer_late, older_late});
        end
    end
endmodule
