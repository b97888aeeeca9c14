// Pairs demux words into 16-bit words at clk125 and forms their edge votes.
`timescale 1ns / 1ps
module deser2 (
    input  logic        clk250,
    input  logic        rst250_n,
    input  logic        rst125_n,
    input  logic [15:0] d250,
    output logic        clk125,
    output logic [15:0] word,           // word[0] the oldest bit
    output logic [4:0]  early,          // edges that voted early, of 16, one word after the word
    output logic [4:0]  late,
    output logic        vote_up,        // more early than late votes
    output logic        vote_down
);
    logic        divider;
    logic [15:0] older;
    logic [7:0]  older_early, older_late, newer_early, newer_late;
    logic [1:0]  newer_tail;            // d14 and d15 of the newer word
    logic [4:0]  early_count, late_count;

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
    // The older word of a pair is taken on the clk250 edge where clk125 falls. Its votes are
    // formed at 250 MHz and join the newer word on the next rising clk125 edge.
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
    // The newer word's votes are formed on its way in and taken on the rising clk125 edge with the
    // older word's, so the next clk125 period only counts them. The loop filter and the rotator
    // map take the period after that.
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
    assign early_count = count16({newer_early, older_early});
    assign late_count = count16({newer_late, older_late});

    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            early <= 5'd0;
            late <= 5'd0;
            vote_up <= 1'b0;
            vote_down <= 1'b0;
        end else begin
            early <= early_count;
            late <= late_count;
            vote_up <= early_count > late_count;
            vote_down <= late_count > early_count;
        end
    end
endmodule
