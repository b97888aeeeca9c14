// Forces the delay-line code to its reset value when clk250 stops, timed on a divided die phase.
`timescale 1ns / 1ps
module watchdog #(
    parameter int RESET_CODE = 128,
    parameter int DIVIDE_BITS = 3,      // tick = 2**DIVIDE_BITS ph_ref periods
    parameter int LIMIT = 16            // ticks without a heartbeat change before the force
) (
    input  logic       ph_ref,
    input  logic       rst_n,
    input  logic       heartbeat,       // clk250 word logic, a slow counter bit
    input  logic       ack,             // clk250 word logic, event taken
    input  logic [7:0] code_in,         // clk250 word register
    output logic [7:0] code_out,
    output logic       force_code
);
    localparam int COUNT_BITS = $clog2(LIMIT + 1);
    localparam logic [7:0] FORCED = 8'(RESET_CODE);
    localparam logic [DIVIDE_BITS-1:0] BEFORE_TICK = DIVIDE_BITS'((1 << (DIVIDE_BITS - 1)) - 2);

    logic [DIVIDE_BITS-1:0] divider;
    logic [COUNT_BITS-1:0]  quiet;
    logic                   ref_rst_n, tick, force_tick, tick_rst_n, beat, beat_before, ack_seen, ack_before, armed;

    // DIVIDED DIE PHASE
    // Every flop runs on ph_ref. The tick is an enable, true in the ph_ref cycle that ends where the
    // divider's top bit rises, and is registered so that it leaves a flop. The force logic takes it
    // from a copy, so that neither flop drives more enables than the cycle allows. The copy is reset
    // with the force logic, which keeps it apart from the tick in synthesis and changes nothing that
    // the force logic sees, and it is low like the tick on the edge that releases that reset.
    reset_sync u_ref_reset (.clk(ph_ref), .enable(1'b1), .rst_in_n(rst_n), .rst_out_n(ref_rst_n));

    always_ff @(posedge ph_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            divider <= '0;
            tick <= 1'b0;
        end else begin
            divider <= divider + 1'b1;
            tick <= divider == BEFORE_TICK;
        end
    end

    reset_sync u_tick_reset (.clk(ph_ref), .enable(tick), .rst_in_n(rst_n), .rst_out_n(tick_rst_n));

    // HEARTBEAT
    // The heartbeat and the acknowledge are registers of clk250's word logic and pass two flops here.
    sync2 u_beat (.clk(ph_ref), .rst_n(tick_rst_n), .enable(tick), .d(heartbeat), .q(beat));
    sync2 u_ack (.clk(ph_ref), .rst_n(tick_rst_n), .enable(tick), .d(ack), .q(ack_seen));

    // FORCE
    // Armed by the first heartbeat change, so a clock that has not started yet fires nothing.
    // The force holds until clk250 runs again and acknowledges. The fall of the acknowledge
    // re-arms with the quiet count cleared, because the clock ran to make it, and the next
    // search trial can stop the line again before another heartbeat change gets through.
    always_ff @(posedge ph_ref or negedge tick_rst_n) begin
        if (!tick_rst_n) force_tick <= 1'b0;
        else force_tick <= divider == BEFORE_TICK;
    end

    always_ff @(posedge ph_ref or negedge tick_rst_n) begin
        if (!tick_rst_n) begin
            beat_before <= 1'b0;
            ack_before <= 1'b0;
            armed <= 1'b0;
            quiet <= '0;
            force_code <= 1'b0;
        end else if (force_tick) begin
            beat_before <= beat;
            ack_before <= ack_seen;
            if (force_code) begin
                if (ack_seen) force_code <= 1'b0;
                armed <= 1'b0;
                quiet <= '0;
            end else if (ack_before && !ack_seen) begin
                armed <= 1'b1;
                quiet <= '0;
            end else if (beat != beat_before) begin
                armed <= ~ack_seen;
                quiet <= '0;
            end else if (armed && quiet == COUNT_BITS'(LIMIT - 1)) begin
                force_code <= 1'b1;
            end else if (armed) begin
                quiet <= quiet + 1'b1;
            end
        end
    end

    // CODE TO THE LINE
    // Each bit is one gate of force_code and a register bit, and force_code changes only while
    // the register is static. clk250 has been quiet for LIMIT ticks when the force rises, and the
    // register holds the forced value before the acknowledge that lets it fall, so the line never
    // sees a pulse.
    assign code_out = force_code ? FORCED : code_in;
endmodule
