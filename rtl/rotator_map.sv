// Rotator controls for codes 0 to 103, one unit a word, with each mux select moved only on its empty side.
`timescale 1ns / 1ps
module rotator_map (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        word_enable,
    input  logic [2:0]  request_up,     // for a word vote down, none and up (bits 0, 1 and 2)
    input  logic [2:0]  request_down,
    input  logic [15:0] newer_sorted,   // the pair's counts, whose word vote, late in the two cycles,
    input  logic [15:0] older_sorted,   // chooses among them
    input  logic        prefer_up,      // likely next direction, for an empty side's select
    output logic [2:0]  taken_for,      // the rotator takes each vote's request
    output logic [3:0]  sa,
    output logic [3:0]  sb,
    output logic [12:0] w,
    output logic [6:0]  code
);
    logic [2:0]  octant;
    logic [3:0]  units;                 // code % 13
    logic [1:0]  index_above, index_below;
    logic [3:0]  select_above, select_below, empty_select;
    logic        boundary, empty_is_b, wrong_above, wrong_below;

    function automatic logic [3:0] one_hot(input logic [1:0] index);
        one_hot = 4'b0001 << index;
    endfunction

    // SELECTS AT AN OCTANT END
    // At code 13n one side carries no unit. A step up needs that side on phase n + 1 and a step
    // down on phase n - 1, whose select index is the phase over two; a select that does not match
    // costs a word of its own.
    assign boundary = units == 4'd0;
    assign empty_is_b = ~octant[0];
    assign index_above = octant[2:1] + {1'b0, octant[0]};
    assign index_below = octant[2:1] - {1'b0, ~octant[0]};
    assign select_above = one_hot(index_above);
    assign select_below = one_hot(index_below);
    assign empty_select = empty_is_b ? sb : sa;
    assign wrong_above = boundary & (empty_select != select_above);
    assign wrong_below = boundary & (empty_select != select_below);

    // CODES EITHER SIDE
    // Both neighbours come from the state alone. Side B gains a unit going up in an even octant,
    // and going down in an odd octant except at its first code, or at the first code of an even one.
    logic [2:0]  octant_up, octant_down;
    logic [3:0]  units_up, units_down;
    logic [6:0]  code_up, code_down;
    logic [12:0] w_gain, w_lose, w_up, w_down;

    assign octant_up = (units == 4'd12) ? octant + 3'd1 : octant;
    assign units_up = (units == 4'd12) ? 4'd0 : units + 4'd1;
    assign code_up = (code == 7'd103) ? 7'd0 : code + 7'd1;
    assign octant_down = boundary ? octant - 3'd1 : octant;
    assign units_down = boundary ? 4'd12 : units - 4'd1;
    assign code_down = (code == 7'd0) ? 7'd103 : code - 7'd1;
    assign w_gain = {w[11:0], 1'b1};
    assign w_lose = {1'b0, w[12:1]};
    assign w_up = octant[0] ? w_lose : w_gain;
    assign w_down = (octant[0] ^ boundary) ? w_gain : w_lose;

    // ACTION FOR EACH VOTE
    // The requests come from registers, so the action and the next state for each of the three
    // votes are ready before the vote, which only chooses. A request up steps, or moves the empty
    // side's select toward the phase above where it points the other way; a request down does the
    // same below; an idle word moves that select the likely way. The three outcomes come from the
    // state alone, each request chooses among them, and the next states are kept apart in
    // synthesis so that the vote stays the last choice ahead of the registers.
    localparam int STATE_BITS = 35;

    logic [2:0] steps_up, steps_down;
    logic       wrong_likely;
    logic [STATE_BITS-1:0] moved_above, moved_below, moved_likely, stepped_up, stepped_down, held;
    logic [STATE_BITS-1:0] after_up, after_down, after_idle;
    (* keep *) logic [3*STATE_BITS-1:0] next_for;     // for a vote down, none and up
    logic [STATE_BITS-1:0] next_state;

    assign steps_up = request_up & {3{~wrong_above}};
    assign steps_down = request_down & ~request_up & {3{~wrong_below}};
    assign taken_for = steps_up | steps_down;

    assign wrong_likely = prefer_up ? wrong_above : wrong_below;
    assign held = {octant, units, code, w, sa, sb};
    assign stepped_up = {octant_up, units_up, code_up, w_up, sa, sb};
    assign stepped_down = {octant_down, units_down, code_down, w_down, sa, sb};
    assign moved_above = empty_is_b ? {octant, units, code, w, sa, select_above}
                                    : {octant, units, code, w, select_above, sb};
    assign moved_below = empty_is_b ? {octant, units, code, w, sa, select_below}
                                    : {octant, units, code, w, select_below, sb};
    assign moved_likely = prefer_up ? moved_above : moved_below;
    assign after_up = wrong_above ? moved_above : stepped_up;
    assign after_down = wrong_below ? moved_below : stepped_down;
    assign after_idle = wrong_likely ? moved_likely : held;

    for (genvar vote = 0; vote < 3; vote++) begin : votes
        assign next_for[vote*STATE_BITS +: STATE_BITS] = request_up[vote] ? after_up :
                                                        (request_down[vote] ? after_down : after_idle);
    end

    // The vote reaches all 35 state registers, so the weights take a compare of their own.
    localparam int W_LOW = 8, W_HIGH = 20;  // w within the state

    logic vote_up, vote_down, vote_none, w_vote_up, w_vote_down, w_vote_none;

    word_vote u_vote (.newer_sorted(newer_sorted), .older_sorted(older_sorted), .vote_up(vote_up),
                      .vote_down(vote_down), .vote_none(vote_none));
    word_vote u_w_vote (.newer_sorted(newer_sorted), .older_sorted(older_sorted), .vote_up(w_vote_up),
                        .vote_down(w_vote_down), .vote_none(w_vote_none));

    // Exactly one of the three votes is true, so each bit takes its next value in one AND-OR.
    for (genvar bit_index = 0; bit_index < STATE_BITS; bit_index++) begin : state_bits
        localparam bit WEIGHT = bit_index >= W_LOW && bit_index <= W_HIGH;
        logic up, down, none;

        assign up = WEIGHT ? w_vote_up : vote_up;
        assign down = WEIGHT ? w_vote_down : vote_down;
        assign none = WEIGHT ? w_vote_none : vote_none;
        assign next_state[bit_index] = up & next_for[2*STATE_BITS + bit_index] | down & next_for[bit_index]
                                       | none & next_for[STATE_BITS + bit_index];
    end

    // STATE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            octant <= 3'd0;
            units <= 4'd0;
            code <= 7'd0;
            sa <= 4'b0001;
            sb <= 4'b0001;
            w <= 13'd0;
        end else if (word_enable) begin
            {octant, units, code, w, sa, sb} <= next_state;
        end
    end
endmodule
