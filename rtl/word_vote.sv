// Word vote of a pair from the thermometer counts of its newer and older words.
`timescale 1ns / 1ps
module word_vote (
    input  logic [15:0] newer_sorted,   // bit m set when more than m of the newer word's bits are
    input  logic [15:0] older_sorted,
    output logic        vote_up,        // more early than late votes
    output logic        vote_down,
    output logic        vote_none
);
    logic [16:0] older_count;           // one-hot, bit c for a count of c

    // The older count is ready long before the newer one, so the vote reads the newer code at the
    // older count, one bit picked by early signals: up where that bit is one, down where the bit
    // below it is zero, and none where the bit is zero and the bit below it one.
    assign older_count = {older_sorted, 1'b1} & ~{1'b0, older_sorted};
    assign vote_up = |(older_count[15:0] & newer_sorted);
    assign vote_down = |(older_count[16:1] & ~newer_sorted);
    assign vote_none = |(older_count & ~{1'b0, newer_sorted} & {newer_sorted, 1'b1});
endmodule
