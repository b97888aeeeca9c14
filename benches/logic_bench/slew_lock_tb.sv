// Directed lock testbench: the loop filter slewing at a step a word on noisy votes, then dithering.
`timescale 1ns / 1ps
module slew_lock_tb #(
    parameter int WORDS = 256           // words of each part
);
    logic              clk = 1'b0, rst_n = 1'b0, vote_up = 1'b0, vote_down = 1'b0, enable = 1'b1;
    wire  [2:0]        requests_up, requests_down;
    wire               prefer_up, settled, locked;
    wire signed [2:0]  centre_offset;
    wire signed [9:0]  frequency;
    logic              request_up, request_down;

    // The rotator takes every request, so each request is a step.
    cdr_filter dut (
        .clk(clk), .rst_n(rst_n), .word_enable(1'b1), .vote_up(vote_up), .vote_down(vote_down),
        .vote_none(~vote_up & ~vote_down), .threshold(2'd1),
        .enable(enable), .freeze(1'b0), .restart_lock(1'b0), .offset_target(6'sd0), .walk(1'b0), .walk_code(7'd0),
        .code(7'd0), .taken_for(requests_up | requests_down), .requests_up(requests_up),
        .requests_down(requests_down), .prefer_up(prefer_up), .settled(settled), .locked(locked),
        .centre_offset(centre_offset), .frequency(frequency)
    );

    assign request_up = vote_up ? requests_up[2] : (vote_down ? requests_up[0] : requests_up[1]);
    assign request_down = vote_up ? requests_down[2] : (vote_down ? requests_down[0] : requests_down[1]);

    always #4 clk = ~clk;

    // VOTES
    // Slewing: three votes early and one late, over and over, as a loop far from its crossing sees
    // through noisy edges; the sign changes every few words. Dithering, after a word with the loop
    // off, which clears the frequency learnt: the vote alternates.
    int slew_steps = 0, slew_words = 0, slew_locked = 0, dither_locked = 0;
    logic slewing = 1'b1;

    always @(negedge clk) begin
        if (rst_n) begin
            if (slewing) begin
                vote_up <= (slew_words % 4) != 3;
                vote_down <= (slew_words % 4) == 3;
            end else begin
                vote_up <= ~vote_up;
                vote_down <= vote_up;
            end
        end
    end

    always @(posedge clk) begin
        if (rst_n && slewing) begin
            slew_words <= slew_words + 1;
            if (request_up) slew_steps <= slew_steps + 1;
            if (request_down) slew_steps <= slew_steps - 1;
            if (locked) slew_locked <= slew_locked + 1;
        end else if (rst_n && locked) begin
            dither_locked <= dither_locked + 1;
        end
    end

    initial begin
        #20 rst_n = 1'b1;
        repeat (WORDS) @(posedge clk);
        #1 slewing = 1'b0;
        enable = 1'b0;
        @(posedge clk);
        #1 enable = 1'b1;
        repeat (WORDS) @(posedge clk);
        $display("slew_lock words=%0d steps=%0d slew_locked=%0d dither_locked=%0d", slew_words, slew_steps,
                 slew_locked, dither_locked);
        $display("slew_lock done");
        $finish;
    end
endmodule
