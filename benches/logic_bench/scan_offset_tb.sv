// Directed scan testbench: the sequencer's walk targets over every offset up to SCAN_MAX, dither centre at both ends.
`timescale 1ps / 1ps
module scan_offset_tb #(
    parameter int SCAN_MAX = 13,
    parameter int LIMIT_WORDS = 6000
);
    logic clk = 1'b0, rst_n = 1'b1;

    always #4000 clk = ~clk;

    initial begin
        #1000 rst_n = 1'b0;
        #10000 rst_n = 1'b1;
    end

    // Both modes lock and see no transition, so every visit is unclean and each side walks out to
    // SCAN_MAX. A visit's target must be the offset less the dither centre, without wrapping.
    for (genvar i = 0; i < 2; i++) begin : lanes
        localparam logic signed [2:0] CENTRE = (i == 0) ? -3'sd3 : 3'sd3;
        logic [2:0]       state, fail_reason;
        logic signed [5:0] offset_target;
        logic             ready, fail, cal_run, cal_timeout, cdr_enable, cdr_freeze, lock_restart, walk_enable;
        logic             ctle_long, prbs_clear, locked_short, locked_long, mode_done;
        logic [4:0]       score_short, score_long;
        logic [15:0]      elapsed;
        int               checks = 0, wrong = 0, widest = 0, expected;

        sequencer #(.SCAN_MAX(SCAN_MAX)) u (
            .clk(clk), .rst_n(rst_n), .word_enable(1'b1), .start(1'b1), .mode_force(1'b0), .mode_long(1'b0),
            .prbs_fail_enable(1'b0), .cal_done(1'b1), .cal_fail(1'b0), .cdr_locked(1'b1), .cdr_settled(1'b1),
            .centre_offset(CENTRE), .early(5'd0), .late(5'd0), .prbs_locked(1'b0), .prbs_errors(16'd0), .state(state),
            .fail_reason(fail_reason), .ready(ready), .fail(fail), .cal_run(cal_run), .cal_timeout(cal_timeout),
            .cdr_enable(cdr_enable), .cdr_freeze(cdr_freeze), .lock_restart(lock_restart),
            .offset_target(offset_target), .walk_enable(walk_enable), .ctle_long(ctle_long), .prbs_clear(prbs_clear),
            .score_short(score_short), .score_long(score_long), .locked_short(locked_short),
            .locked_long(locked_long), .mode_done(mode_done), .elapsed(elapsed)
        );

        // The walk out (M_OUT) holds the target of the visit.
        always @(negedge clk) begin
            if (rst_n && state == 3'd2 && u.phase == 3'd2) begin
                expected = (u.minus_side ? -int'(u.offset) : int'(u.offset)) - int'(CENTRE);
                checks++;
                if (int'(offset_target) != expected) begin
                    if (wrong < 4) $display("lane %0d: offset %0d on the %0s side walks to %0d, not %0d", i, u.offset,
                                            u.minus_side ? "minus" : "plus", offset_target, expected);
                    wrong++;
                end
                if (int'(u.offset) > widest) widest = u.offset;
            end
        end
    end

    int words = 0;

    initial begin
        while (words < LIMIT_WORDS && !(lanes[0].fail === 1'b1 && lanes[1].fail === 1'b1)) begin
            @(posedge clk);
            words++;
        end
        for (int i = 0; i < 2; i++) begin
            // Icarus cannot index a generate scope with a loop variable, so each lane is named.
            if (i == 0) $display("scan_offset lane=0 centre=-3 checks=%0d wrong=%0d widest=%0d state=%0d reason=%0d",
                                 lanes[0].checks, lanes[0].wrong, lanes[0].widest, lanes[0].state, lanes[0].fail_reason);
            else $display("scan_offset lane=1 centre=3 checks=%0d wrong=%0d widest=%0d state=%0d reason=%0d",
                          lanes[1].checks, lanes[1].wrong, lanes[1].widest, lanes[1].state, lanes[1].fail_reason);
        end
        $display("scan_offset done");
        $finish;
    end
endmodule
