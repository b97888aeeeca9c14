// Batcher's odd-even merge sort of 16 bits, ones first, so that bit m is set when more than m bits are.
`timescale 1ns / 1ps
module sort16 #(
    parameter int FIRST = 0,            // first and last of the ten layers; 1 when bits 2i and 2i + 1 come in order
    parameter int LAST = 9              // layers up to 5 sort each half of 8, and layers 6 to 9 merge them
) (
    input  logic [15:0] bits,
    output logic [15:0] sorted
);

    // Low ends of a layer's comparators, for block size p and comparator span k. Position x is one
    // when it lies in the first half of its group of 2k, the groups counted from k mod p, and its
    // partner x + k lies in the same block of 2p.
    function automatic logic [15:0] low_ends(input int p, input int k);
        for (int x = 0; x < 16; x++)
            low_ends[x] = x >= k % p && (x - k % p) % (2 * k) < k && x + k < 16 && x / (2 * p) == (x + k) / (2 * p);
    endfunction

    for (genvar layer = FIRST; layer <= LAST; layer++) begin : layers
        // p = 1, 2, 4, 8 with k = p down to 1
        localparam int P = (layer < 1) ? 1 : (layer < 3) ? 2 : (layer < 6) ? 4 : 8;
        localparam int K = (layer < 1) ? 1 : (layer < 3) ? 4 >> layer : (layer < 6) ? 32 >> layer : 512 >> layer;
        localparam logic [15:0] LOW = low_ends(P, K);
        localparam logic [15:0] HIGH = LOW << K;
        logic [15:0] in, out;

        if (layer == FIRST) begin : first
            assign in = bits;
        end else begin : later
            assign in = layers[layer - 1].out;
        end

        // The low end takes the OR of the pair and the high end the AND. An index wraps only in a
        // branch that the masks never select.
        for (genvar x = 0; x < 16; x++) begin : positions
            assign out[x] = LOW[x] ? in[x] | in[(x + K) % 16] : HIGH[x] ? in[x] & in[(x + 16 - K) % 16] : in[x];
        end
    end

    assign sorted = layers[LAST].out;
endmodule
