`timescale 1ns / 1ps

module wake_seq #(
    parameter int unsigned FAST_CHARGE_MINIMUM = 8,
    parameter int unsigned SETTLE_CYCLES = 4,
    parameter int unsigned RESISTOR_WAIT_CYCLES = 256
) (
    input  logic       clk,
    input  logic       en,
    input  logic       rst_n,
    input  logic [3:0] fc_cycles,
    output logic       bias_en,
    output logic       fc,
    output logic       ready
);

    localparam int SETTLE_WIDTH = $clog2(RESISTOR_WAIT_CYCLES);

    logic gated_clock;
    logic clear_n;
    logic enable_first_stage;
    logic start;
    logic fast_charge_step;
    logic long_wait;
    logic settling;
    logic [3:0] fast_charge_count;
    logic [SETTLE_WIDTH-1:0] settle_count;
    logic [SETTLE_WIDTH-1:0] settle_last;

    // clock gate
    // The kit cell is instantiated so that synthesis keeps it as the only
    // clock driver; no flip-flop sees a clock edge while en is low.
    (* keep *)
    sg13g2_and2_1 clock_gate (
        .X(gated_clock),
        .A(clk),
        .B(en)
    );

    assign clear_n = en & rst_n;

    // enable synchroniser
    // en doubles as the asynchronous clear, so the first stage takes a
    // constant one and the release is retimed by the second stage. The
    // first gated edge after en rises can be a runt. Every flip-flop gets
    // it, but only the first stage then has an input unlike its reset.
    always_ff @(posedge gated_clock or negedge clear_n) begin
        if (!clear_n) begin
            enable_first_stage <= 1'b0;
            bias_en <= 1'b0;
        end else begin
            enable_first_stage <= 1'b1;
            bias_en <= enable_first_stage;
        end
    end

    assign start = enable_first_stage & ~bias_en;

    // fast charge
    // Every other flip-flop is released asynchronously but holds its cleared
    // state until start, so its release needs no synchroniser of its own.
    // The count is still zero at start, so one comparison both starts fc
    // (fc_cycles != 0) and ends it after fc_cycles cycles. fc_cycles has no
    // synchroniser and must only change while en is low.
    assign fast_charge_step = start | fc;

    always_ff @(posedge gated_clock or negedge clear_n) begin
        if (!clear_n) begin
            fc <= 1'b0;
            fast_charge_count <= '0;
        end else begin
            fc <= fast_charge_step & (fast_charge_count != fc_cycles);
            fast_charge_count <= fast_charge_count + 4'(fast_charge_step);
        end
    end

    // settle wait
    // A fast charge shorter than FAST_CHARGE_MINIMUM leaves the gate to settle
    // through the bias resistor, so ready then waits as if fc were off.
    assign long_wait = (fc_cycles == '0) || (fc_cycles < FAST_CHARGE_MINIMUM);
    assign settling = bias_en & ~ready & (long_wait | ~fc);
    assign settle_last = long_wait ? SETTLE_WIDTH'(RESISTOR_WAIT_CYCLES - 1)
                                   : SETTLE_WIDTH'(SETTLE_CYCLES - 1);

    always_ff @(posedge gated_clock or negedge clear_n) begin
        if (!clear_n) begin
            settle_count <= '0;
            ready <= 1'b0;
        end else begin
            ready <= ready | (settling & (settle_count == settle_last));
            settle_count <= settle_count + SETTLE_WIDTH'(settling);
        end
    end

endmodule
