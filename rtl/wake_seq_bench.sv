`timescale 1ns / 1ps

module wake_seq_bench;

    localparam realtime PERIOD = 31.25;
    localparam realtime LIMIT = 2.0e6;

    // sequence as the architecture gives it, in clock edges after release
    localparam int SYNCHRONISER_EDGES = 2;
    localparam int SETTLE_CYCLES = 4;
    localparam int FAST_CHARGE_MINIMUM = 8;
    localparam int RESISTOR_WAIT_CYCLES = 256;

    logic clk = 1'b0;
    logic en;
    logic rst_n;
    logic [3:0] fc_cycles;
    wire bias_en;
    wire fc;
    wire ready;

    // The gated clock is probed at the kit cell's output, which the RTL and
    // both netlists name alike.
    wire gated_clock = dut.clock_gate.X;

    wake_seq dut (
        .clk(clk),
        .en(en),
        .rst_n(rst_n),
        .fc_cycles(fc_cycles),
        .bias_en(bias_en),
        .fc(fc),
        .ready(ready)
    );

    // clock
    // The clock only ever toggles on its 15.625 ns grid, so stopping it holds
    // its level and restarting it keeps the phase.
    bit clock_running = 1'b1;

    always begin
        #(PERIOD / 2);
        if (clock_running)
            clk = ~clk;
    end

    // bookkeeping
    string case_name = "power-up";
    int checks = 0;
    int failures = 0;
    int case_checks = 0;
    bit checking = 1'b0;
    int fast_charge_lengths[5] = '{0, 1, 7, 8, 15};

    task automatic fail(input string what);
        checks++;
        case_checks++;
        failures++;
        $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, what);
    endtask

    task automatic check(input string signal, input logic got, input logic expected);
        if (got !== expected)
            fail($sformatf("%s is %b, expected %b", signal, got, expected));
        else begin
            checks++;
            case_checks++;
        end
    endtask

    task automatic begin_case(input string name);
        if (checking && case_checks == 0)
            fail("the case made no check");
        case_name = name;
        case_checks = 0;
    endtask

    // reference model
    // The sequence is a function of the rising clk edges counted since en and
    // rst_n were both last found high. When en rises with clk high, the and2
    // passes a runt edge that the synchroniser may or may not take, so the
    // first full edge shows which, and every later check holds to that choice.
    bit awake = 1'b0;
    int edges = 0;
    int runt_taken = 0;
    bit runt_pending = 1'b0;
    int length = 0;

    function automatic int ready_edge(input int cycles);
        if (cycles >= FAST_CHARGE_MINIMUM)
            return SYNCHRONISER_EDGES + cycles + SETTLE_CYCLES;
        return SYNCHRONISER_EDGES + RESISTOR_WAIT_CYCLES;
    endfunction

    function automatic logic [2:0] expected_outputs();
        int position;
        logic expected_bias;
        logic expected_fast;
        logic expected_ready;
        position = edges + runt_taken;
        expected_bias = awake && position >= SYNCHRONISER_EDGES;
        expected_fast = expected_bias && position < SYNCHRONISER_EDGES + length;
        expected_ready = awake && position >= ready_edge(length);
        return {expected_bias, expected_fast, expected_ready};
    endfunction

    task automatic model_release(input bit runt);
        awake = 1'b1;
        edges = 0;
        runt_taken = 0;
        runt_pending = runt;
        length = fc_cycles;
    endtask

    always @(posedge en)
        if (rst_n === 1'b1)
            model_release(clk === 1'b1);

    always @(posedge rst_n)
        if (en === 1'b1)
            model_release(1'b0);

    always @(negedge en or negedge rst_n)
        awake = 1'b0;

    always @(posedge clk)
        if (awake)
            edges++;

    // checks on every clock cycle
    always @(negedge clk)
        if (checking) begin
            logic [2:0] expected;
            if (awake && runt_pending && edges == 1) begin
                check("bias_en after the runt edge", bias_en === 1'b0 || bias_en === 1'b1, 1'b1);
                runt_taken = bias_en === 1'b1;
                runt_pending = 1'b0;
            end
            expected = expected_outputs();
            check("bias_en", bias_en, expected[2]);
            check("fc", fc, expected[1]);
            check("ready", ready, expected[0]);
            if (en !== 1'b1)
                check("gated clock in power-down", gated_clock, 1'b0);
        end

    // asynchronous clear
    // Every fall of en or rst_n is followed by a look 0.1 ns later, well
    // before the next clock edge, so no edge can have done the clearing.
    always @(negedge en or negedge rst_n)
        if (checking) begin
            #0.1;
            if (en !== 1'b1 || rst_n !== 1'b1) begin
                check("bias_en at the clear", bias_en, 1'b0);
                check("fc at the clear", fc, 1'b0);
                check("ready at the clear", ready, 1'b0);
            end
        end

    // gated clock in power-down
    always @(posedge gated_clock)
        if (checking && en !== 1'b1)
            fail("the gated clock rose with en low");

    // nothing moves while frozen
    bit frozen = 1'b0;

    always @(bias_en or fc or ready or gated_clock)
        if (checking && frozen)
            fail($sformatf("an output or the gated clock changed with the clock stopped (bias_en %b fc %b ready %b gated clock %b)",
                           bias_en, fc, ready, gated_clock));

    // stimulus timing
    // Inputs change 5 ns after a clock edge, never on one.
    task automatic after_rise();
        @(posedge clk);
        #5;
    endtask

    task automatic after_fall();
        @(negedge clk);
        #5;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #5;
    endtask

    task automatic wake(input int cycles_of_fast_charge, input bit with_clock_high);
        fc_cycles = 4'(cycles_of_fast_charge);
        if (with_clock_high)
            after_rise();
        else
            after_fall();
        en = 1'b1;
    endtask

    task automatic sleep_with_clock_high();
        after_rise();
        en = 1'b0;
    endtask

    task automatic run_to_ready(input int cycles_of_fast_charge);
        cycles(ready_edge(cycles_of_fast_charge) + 8);
        check("ready at the end of the wake", ready, 1'b1);
    endtask

    task automatic finish_wake(input int cycles_of_fast_charge);
        run_to_ready(cycles_of_fast_charge);
        sleep_with_clock_high();
        cycles(2);
    endtask

    task automatic enable_pulse_in_power_down(input bit with_clock_high);
        fc_cycles = 4'd8;
        if (with_clock_high)
            after_rise();
        else
            after_fall();
        en = 1'b1;
        #5;
        en = 1'b0;
        cycles(6);
        wake(8, 1'b0);
        finish_wake(8);
    endtask

    // The hold starts 1 ns late, so that whatever the last input change set
    // off has settled.
    task automatic hold_frozen(input realtime duration, input logic clock_level);
        logic [2:0] expected;
        #1;
        frozen = 1'b1;
        repeat (10) begin
            #(duration / 10);
            expected = expected_outputs();
            check("clk while stopped", clk, clock_level);
            check("gated clock while stopped", gated_clock, clock_level & en);
            check("bias_en while stopped", bias_en, expected[2]);
            check("fc while stopped", fc, expected[1]);
            check("ready while stopped", ready, expected[0]);
        end
        frozen = 1'b0;
    endtask

    task automatic stop_clock(input logic level);
        if (level)
            after_rise();
        else
            after_fall();
        clock_running = 1'b0;
    endtask

    task automatic start_clock();
        clock_running = 1'b1;
        #20;
    endtask

    initial begin
        #(LIMIT);
        $display("FAIL %s at %0.3f ns: the bench ran past its time limit", case_name, $realtime);
        $fatal(1);
    end

    initial begin
        // power-up
        // The inputs start unknown and are driven after time zero, so that the
        // reset is an edge that the RTL's clear sees.
        #1;
        checking = 1'b1;
        rst_n = 1'b0;
        en = 1'b0;
        fc_cycles = 4'd0;
        cycles(2);
        rst_n = 1'b1;
        cycles(2);

        // every documented fast-charge length
        foreach (fast_charge_lengths[i]) begin
            int cycles_of_fast_charge;
            cycles_of_fast_charge = fast_charge_lengths[i];
            begin_case($sformatf("fc_cycles %0d", cycles_of_fast_charge));
            wake(cycles_of_fast_charge, 1'b0);
            run_to_ready(cycles_of_fast_charge);
            after_fall();
            en = 1'b0;
            cycles(4);
        end

        // en low during fc, then a full restart
        begin_case("en low during fc, clock high");
        wake(15, 1'b0);
        cycles(8);
        en = 1'b0;
        cycles(3);
        wake(15, 1'b0);
        finish_wake(15);

        begin_case("en low during fc, clock low");
        wake(8, 1'b0);
        cycles(5);
        after_fall();
        en = 1'b0;
        cycles(3);
        wake(8, 1'b0);
        finish_wake(8);

        // en low during the settle wait
        begin_case("en low in the four settle cycles");
        wake(8, 1'b0);
        cycles(SYNCHRONISER_EDGES + 8 + 2);
        en = 1'b0;
        cycles(3);
        wake(8, 1'b0);
        finish_wake(8);

        begin_case("en low in the resistor wait");
        wake(0, 1'b0);
        cycles(150);
        en = 1'b0;
        cycles(3);
        wake(0, 1'b0);
        finish_wake(0);

        // en pulses shorter than a clock period
        begin_case("en low for 5 ns during fc, clock high");
        wake(8, 1'b0);
        cycles(5);
        en = 1'b0;
        #5;
        en = 1'b1;
        finish_wake(8);

        begin_case("en low for 5 ns during fc, clock low");
        wake(8, 1'b0);
        cycles(5);
        after_fall();
        en = 1'b0;
        #5;
        en = 1'b1;
        finish_wake(8);

        begin_case("en high for 5 ns in power-down, clock high");
        enable_pulse_in_power_down(1'b1);

        begin_case("en high for 5 ns in power-down, clock low");
        enable_pulse_in_power_down(1'b0);

        begin_case("en rising with clock high");
        wake(15, 1'b1);
        finish_wake(15);

        // rst_n mid-sequence
        begin_case("rst_n low during fc");
        wake(15, 1'b0);
        cycles(8);
        rst_n = 1'b0;
        cycles(3);
        after_fall();
        rst_n = 1'b1;
        finish_wake(15);

        begin_case("rst_n low in the resistor wait");
        wake(7, 1'b0);
        cycles(100);
        after_fall();
        rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        finish_wake(7);

        // power-down
        begin_case("power-down, clock running");
        fc_cycles = 4'd8;
        cycles(40);

        begin_case("power-down, clock stopped low");
        stop_clock(1'b0);
        hold_frozen(2000, 1'b0);
        start_clock();
        cycles(4);

        begin_case("power-down, clock stopped high");
        stop_clock(1'b1);
        hold_frozen(2000, 1'b1);
        start_clock();
        cycles(4);

        begin_case("clock stopped during fc");
        wake(15, 1'b0);
        cycles(6);
        stop_clock(1'b1);
        hold_frozen(1000, 1'b1);
        start_clock();
        finish_wake(15);

        begin_case("en and rst_n low with the clock stopped");
        wake(15, 1'b0);
        cycles(6);
        stop_clock(1'b1);
        hold_frozen(500, 1'b1);
        en = 1'b0;
        hold_frozen(500, 1'b1);
        en = 1'b1;
        hold_frozen(500, 1'b1);
        rst_n = 1'b0;
        hold_frozen(500, 1'b1);
        rst_n = 1'b1;
        hold_frozen(500, 1'b1);
        start_clock();
        finish_wake(15);

        begin_case("wake after the clock stops");
        wake(8, 1'b0);
        run_to_ready(8);

        begin_case("end");
        checking = 1'b0;
        if (checks == 0)
            fail("the bench made no check");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
