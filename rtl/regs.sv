// Control and status registers on a 16-bit port synchronous to clk125, read data registered.
`timescale 1ns / 1ps
module regs #(
    parameter int K_DEFAULT = 3,
    parameter int MODE_K = 2,           // K while the sequencer scans the modes, unless forced
    parameter int FREQ_WIDTH = 10
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         word_enable,
    input  logic [3:0]                   reg_addr,
    input  logic [15:0]                  reg_wdata,
    input  logic                         reg_write,
    output logic [15:0]                  reg_rdata,

    // Control
    output logic                         start,
    output logic                         mode_force,
    output logic                         mode_long,
    output logic [1:0]                   threshold,      // K in use
    input  logic                         scanning,       // sequencer in MODE
    output logic                         prbs31,
    output logic                         prbs_fail_enable,
    output logic                         trim_off,
    output logic                         loopback,
    output logic                         walk,
    output logic [6:0]                   walk_code,
    output logic                         prbs_clear,
    output logic                         prbs_inject,

    // Status
    input  logic [2:0]                   state,
    input  logic [2:0]                   fail_reason,
    input  logic                         ready,
    input  logic                         fail,
    input  logic                         cdr_locked,
    input  logic                         prbs_locked,
    input  logic [6:0]                   rotator_code,
    input  logic [7:0]                   dl_code,
    input  logic [4:0]                   score_short,
    input  logic [4:0]                   score_long,
    input  logic                         locked_short,
    input  logic                         locked_long,
    input  logic                         mode_done,
    input  logic                         ctle_long,
    input  logic [15:0]                  prbs_errors,
    input  logic [3:0]                   watchdog_count,
    input  logic                         watchdog_flag,
    input  logic [7:0]                   dead_code,
    input  logic [7:0]                   cal_result,
    input  logic                         cal_done,
    input  logic                         cal_fail,
    input  logic [2:0]                   cal_reason,
    input  logic                         line_alive,
    input  logic [8:0]                   lowest_code,
    input  logic signed [FREQ_WIDTH-1:0] frequency,
    input  logic [15:0]                  elapsed
);
    // Addresses
    localparam logic [3:0] CONTROL = 4'd0, WALK = 4'd1, COMMAND = 4'd2, STATUS = 4'd3, CODES = 4'd4,
                           MODE = 4'd5, PRBS_ERRORS = 4'd6, WATCHDOG = 4'd7, CAL = 4'd8, FLOOR = 4'd9,
                           FREQUENCY = 4'd10, ELAPSED = 4'd11, SCRATCH = 4'd12;
    localparam logic [1:0] K_RESET = 2'(K_DEFAULT);

    logic        k_force, write_control, write_walk, write_command, write_scratch;
    logic [1:0]  k_value;
    logic [15:0] read_value, scratch;               // scratch is a free word for the host

    // CONTROL
    // The port has one clk250 cycle from the host's strobe, so each register loads with the decode of
    // its own address as its enable, and the pulses of COMMAND last one word.
    assign write_control = reg_write && reg_addr == CONTROL;
    assign write_walk = reg_write && reg_addr == WALK;
    assign write_command = reg_write && reg_addr == COMMAND;
    assign write_scratch = reg_write && reg_addr == SCRATCH;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start <= 1'b1;
            mode_force <= 1'b0;
            mode_long <= 1'b0;
            k_force <= 1'b0;
            k_value <= K_RESET;
            prbs31 <= 1'b0;
            prbs_fail_enable <= 1'b0;
            trim_off <= 1'b0;
            loopback <= 1'b0;
            walk <= 1'b0;
        end else if (word_enable && write_control) begin
            start <= reg_wdata[0];
            mode_force <= reg_wdata[1];
            mode_long <= reg_wdata[2];
            k_force <= reg_wdata[3];
            k_value <= reg_wdata[5:4];
            prbs31 <= reg_wdata[6];
            prbs_fail_enable <= reg_wdata[7];
            trim_off <= reg_wdata[8];
            loopback <= reg_wdata[9];
            walk <= reg_wdata[10];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) walk_code <= 7'd0;
        else if (word_enable && write_walk) walk_code <= (reg_wdata[6:0] > 7'd103) ? 7'd103 : reg_wdata[6:0];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) scratch <= 16'd0;
        else if (word_enable && write_scratch) scratch <= reg_wdata;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prbs_clear <= 1'b0;
            prbs_inject <= 1'b0;
        end else if (word_enable) begin
            prbs_clear <= write_command & reg_wdata[0];
            prbs_inject <= write_command & reg_wdata[1];
        end
    end

    always_comb begin
        if (!k_force) threshold = scanning ? 2'(MODE_K) : K_RESET;
        else if (k_value == 2'd0) threshold = 2'd1;
        else threshold = k_value;
    end

    // STATUS
    always_comb begin
        case (reg_addr)
            CONTROL: read_value = {5'd0, walk, loopback, trim_off, prbs_fail_enable, prbs31, k_value, k_force,
                                   mode_long, mode_force, start};
            WALK: read_value = {9'd0, walk_code};
            STATUS: read_value = {2'd0, threshold, watchdog_flag, cal_fail, prbs_locked, cdr_locked, fail, ready,
                                  fail_reason, state};
            CODES: read_value = {dl_code, 1'b0, rotator_code};
            MODE: read_value = {2'd0, ctle_long, mode_done, locked_long, locked_short, score_long, score_short};
            PRBS_ERRORS: read_value = prbs_errors;
            WATCHDOG: read_value = {dead_code, 3'd0, watchdog_flag, watchdog_count};
            CAL: read_value = {2'd0, line_alive, cal_reason, cal_fail, cal_done, cal_result};
            FLOOR: read_value = {7'd0, lowest_code};
            FREQUENCY: read_value = 16'(frequency);
            ELAPSED: read_value = elapsed;
            SCRATCH: read_value = scratch;
            default: read_value = 16'd0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reg_rdata <= 16'd0;
        else if (word_enable) reg_rdata <= read_value;
    end
endmodule
