// Reset testbench: counts unknown output bits of lane_logic through reset and the first calibration steps.
`timescale 1ps / 1ps
module logic_reset_tb #(
    parameter int CHECK_CYCLES = 100,   // clk125 cycles checked after the release
    parameter int RESET_CYCLES = 8      // clk250 cycles of reset
);
    localparam int WIDTH = 69;
    localparam int LISTED = 20;         // unknown outputs printed at most

    logic        clk250 = 1'b0, ph_ref = 1'b0, rst_n = 1'b1;
    logic [15:0] d250 = 16'h3333;
    logic        pd_fine = 1'b1, pd_coarse = 1'b0, t9_div = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_write = 1'b0;
    wire  [15:0] reg_rdata, word;
    wire         clk125, ctle_long, ready, fail;
    wire  [3:0]  sa, sb;
    wire  [12:0] w;
    wire  [7:0]  dl_code;
    wire  [WIDTH-1:0] outputs = {reg_rdata, clk125, word, sa, sb, w, dl_code, ctle_long, ready, fail};

    lane_logic dut (.*);

    // CLOCKS
    // ph_ref runs off the clk250 grid, as the die phase does
    always #2000 clk250 = ~clk250;
    initial begin
        #370;
        forever #1000 ph_ref = ~ph_ref;
    end

    // RESET
    // Asserted by a falling edge, released on a falling clk250 edge, away from the rising edges.
    initial begin
        #1000 rst_n = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk250);
        @(negedge clk250) rst_n = 1'b1;
    end

    // CHECK
    // Every output bit after each rising clk250 edge, so both clk125 edges are seen.
    integer checks = 0, edges = 0, unknown_bits = 0, listed = 0, count, limit;
    logic   clk125_before = 1'b0;

    initial begin
        limit = 2 * CHECK_CYCLES + 4 * RESET_CYCLES + 100;
        @(negedge rst_n);
        for (int cycle = 0; cycle < limit && edges < CHECK_CYCLES; cycle++) begin
            @(posedge clk250);
            #1000;
            count = 0;
            for (int i = 0; i < WIDTH; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
            if (count != 0 && listed < LISTED) begin
                $display("unknown t=%0d ps outputs=%b", $time, outputs);
                listed++;
            end
            unknown_bits += count;
            checks++;
            if (rst_n && clk125 === 1'b1 && clk125_before === 1'b0) edges++;
            clk125_before = clk125;
        end
        $display("reset_test checks=%0d clk125_edges=%0d unknown_bits=%0d", checks, edges, unknown_bits);
        $display("reset_test done");
        $finish;
    end
endmodule
