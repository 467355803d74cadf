`timescale 1ns / 1ps

module wake_seq #(
    parameter int unsigned REFERENCE_HOLD_CYCLES = 1,
    parameter int unsigned FAST_CHARGE_MINIMUM = 3,
    parameter int unsigned SETTLE_CYCLES = 1,
    parameter int unsigned RESISTOR_WAIT_CYCLES = 256
) (
    input  logic       clk,
    input  logic       en,
    input  logic       rst_n,
    input  logic       ref_ok,
    input  logic [3:0] fc_cycles,
    output logic       bias_en,
    output logic       fc,
    output logic       ready
);

    localparam int HOLD_WIDTH = REFERENCE_HOLD_CYCLES > 0 ? $clog2(REFERENCE_HOLD_CYCLES + 1) : 1;
    localparam int SETTLE_WIDTH = $clog2(RESISTOR_WAIT_CYCLES > SETTLE_CYCLES ? RESISTOR_WAIT_CYCLES : SETTLE_CYCLES);

    logic enabled_clock;
    logic gated_clock;
    logic clear_n;
    logic reference_clear_n;
    logic enable_first_stage;
    logic reference_first_stage;
    logic reference_held;
    logic [HOLD_WIDTH-1:0] reference_count;
    logic started;
    logic start;
    logic fast_charge_step;
    logic long_wait;
    logic settling;
    logic [3:0] fast_charge_count;
    logic [SETTLE_WIDTH-1:0] settle_count;
    logic [SETTLE_WIDTH-1:0] settle_last;

    // clock gates
    // the latch holds ~ready while the clock is high, so ready rising or being
    // cleared neither clips nor adds a gated edge.
    (* keep *)
    sg13g2_and2_1 enable_gate (
        .X(enabled_clock),
        .A(clk),
        .B(en)
    );

    (* keep *)
    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clock),
        .CLK(enabled_clock),
        .GATE(~ready)
    );

    assign clear_n = en & rst_n;
    assign reference_clear_n = clear_n & ref_ok;

    // enable synchroniser
    // en rising while clk is high passes a runt edge to every flip-flop at the
    // instant its clear releases. only the first stages have an input unlike
    // their cleared state, and the second stages absorb it.
    always_ff @(posedge gated_clock or negedge clear_n) begin
        if (!clear_n) begin
            enable_first_stage <= 1'b0;
            bias_en <= 1'b0;
        end else begin
            enable_first_stage <= 1'b1;
            bias_en <= enable_first_stage;
        end
    end

    // reference synchroniser
    // ref_ok falling clears the reference stages, fast charge and ready at
    // once, without the clock, and bias_en stays up. the release is retimed
    // by the first stage, and the hold count is the second stage.
    always_ff @(posedge gated_clock or negedge reference_clear_n) begin
        if (!reference_clear_n)
            reference_first_stage <= 1'b0;
        else
            reference_first_stage <= 1'b1;
    end

    always_ff @(posedge gated_clock or negedge reference_clear_n) begin
        if (!reference_clear_n)
            reference_count <= '0;
        else if (reference_first_stage && !reference_held)
            reference_count <= reference_count + 1'b1;
    end

    assign reference_held = reference_first_stage && reference_count == HOLD_WIDTH'(REFERENCE_HOLD_CYCLES);

    // fast charge
    // the flip-flops below hold their cleared state until start, so their
    // asynchronous release needs no synchroniser. fc_cycles has none either
    // and must only change while en is low.
    assign start = bias_en & reference_held & ~started;
    assign fast_charge_step = start | fc;

    always_ff @(posedge gated_clock or negedge reference_clear_n) begin
        if (!reference_clear_n) begin
            started <= 1'b0;
            fc <= 1'b0;
            fast_charge_count <= '0;
        end else begin
            started <= started | start;
            fc <= fast_charge_step & (fast_charge_count != fc_cycles);
            fast_charge_count <= fast_charge_count + 4'(fast_charge_step);
        end
    end

    // settle wait
    // a fast charge shorter than FAST_CHARGE_MINIMUM leaves the gate to settle
    // through the bias resistor, so ready then waits as if fc were off.
    assign long_wait = (fc_cycles == '0) || (fc_cycles < FAST_CHARGE_MINIMUM);
    assign settling = started & ~ready & (long_wait | ~fc);
    assign settle_last = long_wait ? SETTLE_WIDTH'(RESISTOR_WAIT_CYCLES - 1)
                                   : SETTLE_WIDTH'(SETTLE_CYCLES - 1);

    always_ff @(posedge gated_clock or negedge reference_clear_n) begin
        if (!reference_clear_n) begin
            settle_count <= '0;
            ready <= 1'b0;
        end else begin
            ready <= ready | (settling & (settle_count == settle_last));
            settle_count <= settle_count + SETTLE_WIDTH'(settling);
        end
    end

endmodule
