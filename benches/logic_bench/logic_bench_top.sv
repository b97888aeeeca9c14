// Logic bench top: one lane_logic a case, its demux words and detectors given a clk125 word at a time.
`timescale 1ps / 1ps
module logic_bench_top #(
    parameter int CASES = 1,
    parameter int CAL_SHORT = -1,           // case whose calibration time-out is shortened
    parameter int CAL_SHORT_TIMEOUT = 150,
    parameter int MODE_SHORT = -1,          // case whose MODE time-out is shortened
    parameter int MODE_SHORT_TIMEOUT = 400,
    parameter int MODE_SECOND = -1,         // case whose MODE time-out falls in the second mode's scan
    parameter int MODE_SECOND_TIMEOUT = 1000,
    parameter int OTHER_PAIRING = -1        // case whose lane pairs the two demux words of one model word
) (
    input  logic [64*CASES-1:0] stimulus,   // a case's 64 bits: see the field list below
    output logic [64*CASES-1:0] observed,
    output logic                clk125      // the bench's own, in phase with every running lane's
);
    // Stimulus fields of a case, written by the test after each falling clk125 edge:
    // 15:0 d250 for the next rising clk125 edge, 31:16 d250 for the falling edge after it,
    // 32 pd_fine, 33 pd_coarse, 34 t9_div, 35 clk250 runs for those two edges,
    // 39:36 reg_addr, 55:40 reg_wdata, 56 reg_write. The lane of OTHER_PAIRING is written 1 ns after
    // each rising clk125 edge instead, and takes 15:0 on the next falling clk125 edge and 31:16 on
    // the rising edge after it.
    // Observed fields: 3:0 sa, 7:4 sb, 20:8 w, 28:21 dl_code, 29 ctle_long, 30 ready, 31 fail,
    // 47:32 reg_rdata, and from inside the lane 48 cdr_enable, 49 cdr_freeze, 50 freq_up,
    // 51 freq_down, 52 external_up, 53 external_down, 55:54 threshold, 56 force_code, and for traces
    // 57 vote_up, 58 vote_down, 59 phase_up, 60 phase_down, 61 taken, 62 request_up, 63 request_down.

    logic clk250 = 1'b0, ph_ref = 1'b0, rst_n = 1'b1;
    logic divider, rst250_n;

    // CLOCKS AND RESET
    // ph_ref runs off the clk250 grid, as the die phase does. Reset is released on a falling
    // clk250 edge, away from the rising edges.
    always #2000 clk250 = ~clk250;

    initial begin
        #370;
        forever #1000 ph_ref = ~ph_ref;
    end

    initial begin
        #1000 rst_n = 1'b0;
        #33000 rst_n = 1'b1;
    end

    reset_sync u_reset250 (.clk(clk250), .enable(1'b1), .rst_in_n(rst_n), .rst_out_n(rst250_n));

    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) divider <= 1'b0;
        else divider <= ~divider;
    end

    assign clk125 = divider;

    // LANES
`define LOGIC_BENCH_PORTS \
    .clk250(lane_clk250), .ph_ref(ph_ref), .rst_n(rst_n), .d250(d250), .pd_fine(bits[32]), \
    .pd_coarse(bits[33]), .t9_div(bits[34]), .reg_addr(bits[39:36]), .reg_wdata(bits[55:40]), \
    .reg_write(bits[56]), .reg_rdata(reg_rdata), .clk125(lane_clk125), .word(word), .sa(sa), .sb(sb), \
    .w(w), .dl_code(dl_code), .ctle_long(ctle_long), .ready(ready), .fail(fail)

    for (genvar i = 0; i < CASES; i++) begin : lanes
        logic [63:0] bits;
        logic [15:0] d250 = '0, second_held = '0;  // no word before the bench's first
        logic [15:0] reg_rdata;
        logic        run, lane_clk250;
        logic [3:0]  sa, sb;
        logic [12:0] w;
        logic [7:0]  dl_code;
        logic        ctle_long, ready, fail, lane_clk125;
        logic [15:0] word;

        assign bits = stimulus[64*i +: 64];

        // The demux launches each word after a falling clk250 edge: the first of the pair while
        // clk125 is low, the second while it is high (the other pairing the reverse). The bench
        // writes both half a word earlier.
        always_ff @(negedge clk250) begin
            if (clk125 ^ (i == OTHER_PAIRING)) begin
                d250 <= second_held;
            end else begin
                d250 <= bits[15:0];
                second_held <= bits[31:16];
            end
        end

        // A line that stops at t8 stops this lane's clk250 for two edges at a time, so its clk125
        // keeps the bench's phase. The enable changes only while clk250 is low.
        always_ff @(negedge clk250) run <= bits[35];
        assign lane_clk250 = clk250 & run;

        if (i == CAL_SHORT) begin : body
            lane_logic #(.CAL_TIMEOUT(CAL_SHORT_TIMEOUT)) lane (`LOGIC_BENCH_PORTS);
        end else if (i == MODE_SHORT) begin : body
            lane_logic #(.MODE_TIMEOUT(MODE_SHORT_TIMEOUT)) lane (`LOGIC_BENCH_PORTS);
        end else if (i == MODE_SECOND) begin : body
            lane_logic #(.MODE_TIMEOUT(MODE_SECOND_TIMEOUT)) lane (`LOGIC_BENCH_PORTS);
        end else begin : body
            lane_logic lane (`LOGIC_BENCH_PORTS);
        end

        // The lane prepares the rotator's request and step for each word vote and lets the vote choose
        // at its registers, so the trace fields pick them by the lane's vote here.
        logic       vote_up, vote_down, taken, request_up, request_down, phase_up, phase_down;
        logic [1:0] vote;

        assign vote_up = body.lane.vote_up;
        assign vote_down = body.lane.vote_down;
        assign vote = vote_up ? 2'd2 : (vote_down ? 2'd0 : 2'd1);
        assign taken = body.lane.taken_for[vote];
        assign request_up = body.lane.requests_up[vote];
        assign request_down = body.lane.requests_down[vote];
        assign phase_up = body.lane.u_cdr_filter.phase_active & vote_up & body.lane.u_cdr_filter.reach_up;
        assign phase_down = body.lane.u_cdr_filter.phase_active & vote_down & body.lane.u_cdr_filter.reach_down;

        assign observed[64*i +: 64] = {
            request_down,
            request_up,
            taken,
            phase_down,
            phase_up,
            vote_down,
            vote_up,
            body.lane.force_code,
            body.lane.threshold,
            body.lane.u_cdr_filter.external_down,
            body.lane.u_cdr_filter.external_up,
            body.lane.u_cdr_filter.freq_down,
            body.lane.u_cdr_filter.freq_up,
            body.lane.cdr_freeze,
            body.lane.cdr_enable,
            reg_rdata, fail, ready, ctle_long, dl_code, w, sb, sa
        };
    end
endmodule
