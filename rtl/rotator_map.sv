// Rotator controls for codes 0 to 103, one unit a word, with each mux select moved only on its empty side.
`timescale 1ns / 1ps
module rotator_map (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  request_up,     // for a word vote down, none and up (bits 0, 1 and 2)
    input  logic [2:0]  request_down,
    input  logic        vote_up,        // the word vote, late in the word, chooses among them
    input  logic        vote_down,
    input  logic        prefer_up,      // likely next direction, for an empty side's select
    output logic [2:0]  taken_for,      // the rotator takes each vote's request
    output logic        taken,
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
    // The requests come from registers, so the action for each of the three votes is ready before
    // the vote, which only chooses. A request that waits moves the select its own way, and an idle
    // word the likely way.
    logic [2:0] steps_up, steps_down, moves_select, toward_above;
    logic [1:0] vote;                   // 0 down, 1 none, 2 up
    logic       step_up, step_down, move_select, toward;

    assign steps_up = request_up & {3{~wrong_above}};
    assign steps_down = request_down & ~request_up & {3{~wrong_below}};
    assign toward_above = request_up | (~request_down & {3{prefer_up}});
    assign moves_select = (toward_above & {3{wrong_above}}) | (~toward_above & {3{wrong_below}});
    assign taken_for = steps_up | steps_down;

    assign vote = vote_up ? 2'd2 : (vote_down ? 2'd0 : 2'd1);
    assign step_up = steps_up[vote];
    assign step_down = steps_down[vote];
    assign move_select = moves_select[vote];
    assign toward = toward_above[vote];
    assign taken = step_up | step_down;

    // STATE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            octant <= 3'd0;
            units <= 4'd0;
            code <= 7'd0;
            sa <= 4'b0001;
            sb <= 4'b0001;
            w <= 13'd0;
        end else if (step_up) begin
            octant <= octant_up;
            units <= units_up;
            code <= code_up;
            w <= w_up;
        end else if (step_down) begin
            octant <= octant_down;
            units <= units_down;
            code <= code_down;
            w <= w_down;
        end else if (move_select) begin
            if (empty_is_b) sb <= toward ? select_above : select_below;
            else sa <= toward ? select_above : select_below;
        end
    end
endmodule
