// Directed watchdog testbench: a line that stops its own clock below a dead code, over lags and tick phases.
`timescale 1ps / 1ps
module watchdog_tb #(
    parameter int LIMIT_NS = 6000       // a run that has neither finished nor failed its calibration by then hung
);
    logic        clk_source = 1'b0, ph_ref = 1'b0, rst_n = 1'b1, run = 1'b1;
    logic [15:0] d250 = 16'h3333;
    logic        pd_fine, pd_coarse = 1'b0, t9_div = 1'b0;
    wire  [15:0] reg_rdata, word;
    wire         clk125, ctle_long, ready, fail;
    wire  [3:0]  sa, sb;
    wire  [12:0] w;
    wire  [7:0]  dl_code;
    wire         clk250 = clk_source & run;

    lane_logic dut (
        .clk250(clk250), .ph_ref(ph_ref), .rst_n(rst_n), .d250(d250), .pd_fine(pd_fine), .pd_coarse(pd_coarse),
        .t9_div(t9_div), .reg_addr(4'd3), .reg_wdata(16'd0), .reg_write(1'b0), .reg_rdata(reg_rdata),
        .clk125(clk125), .word(word), .sa(sa), .sb(sb), .w(w), .dl_code(dl_code), .ctle_long(ctle_long),
        .ready(ready), .fail(fail)
    );

    // CLOCKS
    // ph_ref runs off the clk250 grid, as the die phase does
    always #2000 clk_source = ~clk_source;
    initial begin
        #370;
        forever #1000 ph_ref = ~ph_ref;
    end

    // LINE
    // The line follows its code after a lag. Below the dead code t8 stops, and with it clk250,
    // which stops while low as the demux's divider does. The detector reads short above the
    // crossing, and t9_div changes every eighth rise of t9 (16 ns) while the line runs.
    int          dead = 100, crossing = 120, lag_ps = 1000;
    logic [7:0]  line_code = 8'd128;
    logic        alive;

    always @(dl_code) line_code <= #(lag_ps) dl_code;
    assign alive = line_code >= dead;
    assign pd_fine = line_code > crossing;
    always @(negedge clk_source) run <= alive;
    initial forever #16000 if (alive) t9_div = ~t9_div;

    // SWEEP
    // Each run resets the lane, releases reset at one of eight phases of the 16 ns watchdog tick
    // and waits for the calibration to end in done or fail.
    localparam int PAIRS = 4;
    int dead_codes[PAIRS] = '{100, 112, 120, 100};
    int crossings[PAIRS] = '{120, 120, 124, 90};
    int lags[4] = '{1000, 4000, 8000, 12000};
    int runs = 0, hung = 0, finished = 0, failed = 0, misplaced = 0, events = 0, began;

    initial begin
        for (int pair = 0; pair < PAIRS; pair++) begin
            for (int lag = 0; lag < 4; lag++) begin
                for (int phase = 0; phase < 8; phase++) begin
                    // The line's delayed changes of the last run land before the next one begins.
                    #1000 rst_n = 1'b0;
                    #20000;
                    line_code = dl_code;
                    dead = dead_codes[pair];
                    crossing = crossings[pair];
                    lag_ps = lags[lag];
                    #20000;
                    @(posedge clk_source);
                    #(1000 + 2000 * phase);
                    rst_n = 1'b1;
                    began = $time / 1000;
                    while (!dut.cal_done && !dut.cal_fail && $time / 1000 - began < LIMIT_NS) #1000;
                    runs++;
                    events += dut.watchdog_count;
                    if (dut.cal_done) begin
                        finished++;
                        if (dut.cal_result < dead || dut.cal_result > crossing || dut.cal_result + 1 < crossing) misplaced++;
                    end
                    else if (dut.cal_fail) failed++;
                    else begin
                        hung++;
                        $display("hung dead %0d crossing %0d lag %0d ps phase %0d: dl_code %0d, events %0d", dead, crossing,
                                 lag_ps, phase, dl_code, dut.watchdog_count);
                    end
                end
            end
        end
        $display("watchdog_sweep runs=%0d done=%0d failed=%0d hung=%0d misplaced=%0d events=%0d", runs, finished, failed,
                 hung, misplaced, events);
        $display("watchdog_sweep done");
        $finish;
    end
endmodule
