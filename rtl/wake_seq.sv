`timescale 1ns / 1ps

module wake_seq #(
    parameter int unsigned FAST_CHARGE_MINIMUM = 2,
    parameter int unsigned SETTLE_CYCLES = 1,
    parameter int unsigned RESISTOR_WAIT_CYCLES = 256,
    // a first-order rise at the sf_hot crossing (trips at 34 and 43%) needs 16
    // gaps after the second trip to reach 94%, where casc is within 20 mV
    parameter int unsigned RAMP_MULTIPLE = 16,
    parameter int unsigned RAMP_TIMEOUT_CYCLES = 16
) (
    input  logic       clk,
    input  logic       en,
    input  logic       rst_n,
    input  logic       ref_ok,
    input  logic       ref_high,
    input  logic [3:0] fc_cycles,
    output logic       bias_en,
    output logic       fc,
    output logic       ready,
    output logic       clock_request
);

    localparam int unsigned LONGEST_WAIT = RAMP_MULTIPLE * RAMP_TIMEOUT_CYCLES;
    localparam int unsigned LONGEST_COUNT = RESISTOR_WAIT_CYCLES > 15 + SETTLE_CYCLES ?
                                            RESISTOR_WAIT_CYCLES : 15 + SETTLE_CYCLES;
    localparam int GAP_WIDTH = $clog2(RAMP_TIMEOUT_CYCLES + 1);
    localparam int WAIT_WIDTH = $clog2(LONGEST_WAIT + 1);
    localparam int COUNT_WIDTH = $clog2(LONGEST_COUNT);

    logic enabled_clock;
    logic gated_clock;
    logic clear_n;
    logic reference_clear_n;
    logic enable_first_stage;
    logic enable_synchronised;
    logic reference_first_stage;
    logic reference_synchronised;
    logic high_first_stage;
    logic high_synchronised;
    logic reference_seen;
    logic timed_out;
    logic counting_down;
    logic step;
    logic qualified;
    logic [GAP_WIDTH-1:0] gap;
    logic [WAIT_WIDTH-1:0] wait_count;
    logic long_wait;
    logic released;
    logic at_last;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH:0] count_next;
    logic [COUNT_WIDTH-1:0] ready_last;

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

    // clears
    // always_comb runs once at time zero after every process has started, so a
    // clear that an input holds low from time zero still reaches the flip-flops
    // in simulation, where a continuous assignment may change it before they wait.
    always_comb clear_n = en & rst_n;
    always_comb reference_clear_n = clear_n & ref_ok;

    // outputs without the clock
    // each ands inputs that change one at a time, since a clear reaches released
    // and ready only after the input that caused it, so fc and clock_request are
    // glitch-free. the chip's clock may be stopped while clock_request is low,
    // so nothing here waits for an edge.
    assign bias_en = clear_n;
    assign fc = clear_n & (fc_cycles != '0) & ~released;
    assign clock_request = clear_n & ~ready;

    // enable synchroniser
    // en rising while clk is high passes a runt edge as the clears release.
    // only the first stages see an input unlike their cleared state, so the
    // second stages absorb it.
    always_ff @(posedge gated_clock or negedge clear_n) begin
        if (!clear_n) begin
            enable_first_stage <= 1'b0;
            enable_synchronised <= 1'b0;
        end else begin
            enable_first_stage <= 1'b1;
            enable_synchronised <= enable_first_stage;
        end
    end

    // reference synchronisers
    // the second comparator's first stage keeps what it has seen, so a
    // chattering ref_high cannot restart the gap count.
    always_ff @(posedge gated_clock or negedge reference_clear_n) begin
        if (!reference_clear_n) begin
            reference_first_stage <= 1'b0;
            reference_synchronised <= 1'b0;
            high_first_stage <= 1'b0;
            high_synchronised <= 1'b0;
        end else begin
            reference_first_stage <= 1'b1;
            reference_synchronised <= reference_first_stage;
            high_first_stage <= high_first_stage | ref_high;
            high_synchronised <= high_first_stage;
        end
    end

    // reference qualification
    // a gap of at most one cycle is a step and qualifies at once, and a longer
    // gap is a ramp that waits RAMP_MULTIPLE cycles for each of its own. the
    // flip-flops below hold their cleared state until both synchronisers are
    // set, so their asynchronous release needs no synchroniser.
    assign reference_seen = enable_synchronised & reference_synchronised;
    assign timed_out = gap == GAP_WIDTH'(RAMP_TIMEOUT_CYCLES);
    assign counting_down = high_synchronised | timed_out;
    assign step = gap < GAP_WIDTH'(2);
    assign qualified = reference_seen & counting_down & (step | wait_count == '0);

    always_ff @(posedge gated_clock or negedge reference_clear_n) begin
        if (!reference_clear_n) begin
            gap <= '0;
            wait_count <= '0;
        end else if (reference_seen && !counting_down) begin
            gap <= gap + 1'b1;
            wait_count <= wait_count + WAIT_WIDTH'(RAMP_MULTIPLE);
        end else if (reference_seen && !qualified) begin
            wait_count <= wait_count - 1'b1;
        end
    end

    // fast charge and settle count
    // with fc_cycles = 2 and a step qualified on E2, released is set on E4 and
    // ready on E5. a count below FAST_CHARGE_MINIMUM leaves the gate to settle
    // through the bias resistor, so ready waits as if fc were off. fc_cycles
    // has no synchroniser and must only change while en is low.
    assign long_wait = fc_cycles == '0 || fc_cycles < FAST_CHARGE_MINIMUM;
    assign ready_last = long_wait ? COUNT_WIDTH'(RESISTOR_WAIT_CYCLES - 1)
                                  : COUNT_WIDTH'(fc_cycles) + COUNT_WIDTH'(SETTLE_CYCLES - 1);
    assign at_last = count == ready_last;
    assign count_next = {1'b0, count} + 1'b1;

    always_ff @(posedge gated_clock or negedge reference_clear_n) begin
        if (!reference_clear_n) begin
            count <= '0;
            released <= 1'b0;
            ready <= 1'b0;
        end else if (qualified) begin
            count <= count + COUNT_WIDTH'(!at_last);
            released <= released | (count_next == (COUNT_WIDTH + 1)'(fc_cycles));
            ready <= ready | at_last;
        end
    end

endmodule
