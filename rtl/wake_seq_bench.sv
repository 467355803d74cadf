`timescale 1ns / 1ps

module wake_seq_bench;

    localparam realtime PERIOD = 31.25;
    localparam realtime LIMIT = 4.0e6;

    // sequence in clock edges, as the architecture gives it
    localparam int SYNCHRONISER_EDGES = 2;
    localparam int REFERENCE_HOLD_CYCLES = 1;
    localparam int FAST_CHARGE_MINIMUM = 3;
    localparam int SETTLE_CYCLES = 1;
    localparam int RESISTOR_WAIT_CYCLES = 256;
    localparam int START_EDGE = SYNCHRONISER_EDGES + 1 > REFERENCE_HOLD_CYCLES + 2 ?
                                SYNCHRONISER_EDGES + 1 : REFERENCE_HOLD_CYCLES + 2;

    logic clk = 1'b0;
    logic en;
    logic rst_n;
    logic ref_ok;
    logic [3:0] fc_cycles;
    wire bias_en;
    wire fc;
    wire ready;

    // the RTL and both netlists name the kit's clock gate alike
    wire gated_clock = dut.clock_gate.GCLK;

    wake_seq dut (
        .clk(clk),
        .en(en),
        .rst_n(rst_n),
        .ref_ok(ref_ok),
        .fc_cycles(fc_cycles),
        .bias_en(bias_en),
        .fc(fc),
        .ready(ready)
    );

    // clock
    // the clock only ever toggles on its 15.625 ns grid, so stopping it holds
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
    int case_edges_after_ready = 0;
    int edges_after_ready = 0;
    bit checking = 1'b0;
    int fast_charge_lengths[8] = '{0, 1, 2, 3, 4, 7, 8, 15};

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

    task automatic check_quiet_clock();
        if (case_edges_after_ready != 0)
            fail($sformatf("%0d gated clock edges after ready", case_edges_after_ready));
        else begin
            checks++;
            case_checks++;
        end
        case_edges_after_ready = 0;
    endtask

    task automatic begin_case(input string name);
        if (checking) begin
            check_quiet_clock();
            if (case_checks == 1)
                fail("the case made no check of its own");
        end
        case_name = name;
        case_checks = 0;
    endtask

    // reference model
    // the sequence is a function of the rising clk edges counted since en and
    // rst_n were last both found high, and of those since ref_ok was also
    // found high. en rising with clk high passes a runt edge that either first
    // stage may or may not take, so all four choices stay open until the
    // outputs tell them apart, and every later check holds to the survivor.
    bit awake = 1'b0;
    bit reference_present = 1'b0;
    int enable_edges = 0;
    int reference_edges = 0;
    int reference_offset = 0;
    int length = 0;
    logic [3:0] choices = 4'b0001;

    function automatic int ready_wait(input int cycles);
        if (cycles >= FAST_CHARGE_MINIMUM)
            return cycles + SETTLE_CYCLES;
        return RESISTOR_WAIT_CYCLES;
    endfunction

    function automatic int larger(input int a, input int b);
        return a > b ? a : b;
    endfunction

    function automatic logic [2:0] predict(input int enable_runt, input int reference_runt);
        int start_edge;
        int since_start;
        logic expected_bias;
        logic expected_fast;
        logic expected_ready;
        expected_bias = awake && enable_edges + enable_runt >= SYNCHRONISER_EDGES;
        expected_fast = 1'b0;
        expected_ready = 1'b0;
        if (awake && reference_present) begin
            start_edge = larger(SYNCHRONISER_EDGES + 1 - reference_offset - enable_runt,
                                REFERENCE_HOLD_CYCLES + 2 - reference_runt);
            if (reference_edges >= start_edge) begin
                since_start = reference_edges - start_edge;
                expected_fast = since_start < length;
                expected_ready = since_start >= ready_wait(length);
            end
        end
        return {expected_bias, expected_fast, expected_ready};
    endfunction

    function automatic logic [2:0] expected_outputs();
        for (int choice = 0; choice < 4; choice++)
            if (choices[choice])
                return predict(choice >> 1, choice & 1);
        return 3'bxxx;
    endfunction

    task automatic model_release(input bit runt);
        awake = 1'b1;
        enable_edges = 0;
        length = fc_cycles;
        reference_present = ref_ok === 1'b1;
        reference_edges = 0;
        reference_offset = 0;
        if (!runt)
            choices = 4'b0001;
        else if (reference_present)
            choices = 4'b1111;
        else
            choices = 4'b0101;
    endtask

    always @(posedge en)
        if (rst_n === 1'b1)
            model_release(clk === 1'b1);

    always @(posedge rst_n)
        if (en === 1'b1)
            model_release(1'b0);

    always @(negedge en or negedge rst_n) begin
        awake = 1'b0;
        reference_present = 1'b0;
    end

    // ref_ok rising with en already high passes no gated edge
    always @(posedge ref_ok)
        if (awake) begin
            reference_present = 1'b1;
            reference_edges = 0;
            reference_offset = enable_edges;
            choices = {1'b0, choices[3] | choices[2], 1'b0, choices[1] | choices[0]};
        end

    always @(negedge ref_ok)
        reference_present = 1'b0;

    always @(posedge clk)
        if (awake) begin
            enable_edges++;
            if (reference_present)
                reference_edges++;
        end

    // checks on every clock cycle
    always @(negedge clk)
        if (checking) begin
            logic [2:0] expected;
            logic [3:0] matching;
            matching = '0;
            for (int choice = 0; choice < 4; choice++)
                if (choices[choice] && predict(choice >> 1, choice & 1) === {bias_en, fc, ready})
                    matching[choice] = 1'b1;
            if (matching != '0)
                choices = matching;
            expected = expected_outputs();
            check("bias_en", bias_en, expected[2]);
            check("fc", fc, expected[1]);
            check("ready", ready, expected[0]);
            if (en !== 1'b1)
                check("gated clock in power-down", gated_clock, 1'b0);
        end

    // asynchronous clears
    // every fall of en, rst_n or ref_ok is followed by a look 0.1 ns later,
    // well before the next clock edge, so no edge can have done the clearing.
    always @(negedge en or negedge rst_n)
        if (checking) begin
            #0.1;
            if (en !== 1'b1 || rst_n !== 1'b1) begin
                check("bias_en at the clear", bias_en, 1'b0);
                check("fc at the clear", fc, 1'b0);
                check("ready at the clear", ready, 1'b0);
            end
        end

    always @(negedge ref_ok)
        if (checking) begin
            logic [2:0] expected;
            #0.1;
            if (ref_ok !== 1'b1) begin
                expected = expected_outputs();
                check("bias_en at the reference's loss", bias_en, expected[2]);
                check("fc at the reference's loss", fc, 1'b0);
                check("ready at the reference's loss", ready, 1'b0);
            end
        end

    // gated clock in power-down
    always @(posedge gated_clock)
        if (checking && en !== 1'b1)
            fail("the gated clock rose with en low");

    // quiet clock after ready
    // ready is sampled mid-cycle, and its asynchronous clear reopens the gate.
    bit ready_before_edge = 1'b0;

    always @(negedge clk)
        ready_before_edge = ready === 1'b1;

    always @(negedge ready)
        ready_before_edge = 1'b0;

    always @(posedge gated_clock)
        if (checking && ready_before_edge) begin
            case_edges_after_ready++;
            edges_after_ready++;
            $display("edge of the gated clock after ready in %s at %0.3f ns", case_name, $realtime);
        end

    // nothing moves while frozen
    bit frozen = 1'b0;

    always @(bias_en or fc or ready or gated_clock)
        if (checking && frozen)
            fail($sformatf("an output or the gated clock changed with the clock stopped (bias_en %b fc %b ready %b gated clock %b)",
                           bias_en, fc, ready, gated_clock));

    // stimulus timing
    // inputs change 5 ns after a clock edge, never on one.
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

    task automatic wake_with(input int cycles_of_fast_charge, input bit with_clock_high, input bit reference);
        fc_cycles = 4'(cycles_of_fast_charge);
        if (with_clock_high)
            after_rise();
        else
            after_fall();
        ref_ok = reference;
        en = 1'b1;
    endtask

    task automatic wake(input int cycles_of_fast_charge, input bit with_clock_high);
        wake_with(cycles_of_fast_charge, with_clock_high, 1'b1);
    endtask

    task automatic sleep_with_clock_high();
        after_rise();
        en = 1'b0;
    endtask

    task automatic run_to_ready(input int cycles_of_fast_charge);
        cycles(START_EDGE + ready_wait(cycles_of_fast_charge) + 8);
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

    // slow reference ramp
    // ref_ok toggles off the clock's edges, with high spans that hold none, one
    // and two edges, before it stays high.
    task automatic chatter();
        realtime spans[8] = '{7, 11, 23, 4, 41, 13, 66, 6};
        after_rise();
        foreach (spans[i]) begin
            ref_ok = ~ref_ok;
            #(spans[i]);
        end
        ref_ok = 1'b1;
    endtask

    // reference loss and return
    task automatic drop_reference(input int cycles_in, input bit with_clock_high, input int cycles_out);
        cycles(cycles_in);
        if (with_clock_high)
            after_rise();
        else
            after_fall();
        ref_ok = 1'b0;
        cycles(cycles_out);
        ref_ok = 1'b1;
    endtask

    // the hold starts 1 ns late, so that whatever the last input change set
    // off has settled. the gate passes the clock only while ready has been
    // low since the clock was last low.
    task automatic hold_frozen(input realtime duration, input logic clock_level);
        logic [2:0] expected;
        #1;
        frozen = 1'b1;
        repeat (10) begin
            #(duration / 10);
            expected = expected_outputs();
            check("clk while stopped", clk, clock_level);
            check("gated clock while stopped", gated_clock, clock_level & en & ~expected[0]);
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
        // the inputs start unknown and are driven after time zero, so that the
        // reset is an edge that the RTL's clear sees.
        #1;
        checking = 1'b1;
        rst_n = 1'b0;
        en = 1'b0;
        ref_ok = 1'b0;
        fc_cycles = 4'd0;
        cycles(2);
        rst_n = 1'b1;
        cycles(2);

        // every fast-charge length, reference at en
        foreach (fast_charge_lengths[i]) begin
            int cycles_of_fast_charge;
            cycles_of_fast_charge = fast_charge_lengths[i];
            begin_case($sformatf("fc_cycles %0d", cycles_of_fast_charge));
            wake(cycles_of_fast_charge, 1'b0);
            run_to_ready(cycles_of_fast_charge);
            after_fall();
            en = 1'b0;
            ref_ok = 1'b0;
            cycles(4);
        end

        // reference late
        begin_case("reference one cycle late, clock low");
        wake_with(3, 1'b0, 1'b0);
        cycles(1);
        after_fall();
        ref_ok = 1'b1;
        finish_wake(3);

        begin_case("reference five cycles late, clock high");
        wake_with(8, 1'b0, 1'b0);
        cycles(4);
        after_rise();
        ref_ok = 1'b1;
        finish_wake(8);

        begin_case("reference 40 cycles late, resistor wait");
        wake_with(0, 1'b1, 1'b0);
        cycles(40);
        ref_ok = 1'b1;
        finish_wake(0);

        // reference absent
        begin_case("reference absent, fc_cycles 3");
        wake_with(3, 1'b0, 1'b0);
        cycles(40);
        check("bias_en with no reference", bias_en, 1'b1);
        after_fall();
        en = 1'b0;
        cycles(3);

        begin_case("reference absent, fc_cycles 0");
        wake_with(0, 1'b1, 1'b0);
        cycles(RESISTOR_WAIT_CYCLES + 20);
        check("ready with no reference", ready, 1'b0);
        sleep_with_clock_high();
        cycles(3);

        // reference ramping across the threshold
        begin_case("reference chattering at en");
        wake_with(3, 1'b0, 1'b0);
        chatter();
        finish_wake(3);

        begin_case("reference chattering after bias_en");
        wake_with(8, 1'b1, 1'b0);
        cycles(4);
        chatter();
        finish_wake(8);

        begin_case("reference chattering, fc_cycles 0");
        wake_with(0, 1'b0, 1'b0);
        cycles(2);
        chatter();
        finish_wake(0);

        // reference lost while enabled
        begin_case("reference lost in its hold, clock low");
        wake(3, 1'b0);
        drop_reference(1, 1'b0, 2);
        finish_wake(3);

        begin_case("reference lost in its hold, clock high");
        wake_with(8, 1'b0, 1'b0);
        cycles(5);
        ref_ok = 1'b1;
        drop_reference(1, 1'b1, 1);
        finish_wake(8);

        begin_case("reference lost during fc, clock high");
        wake(8, 1'b0);
        drop_reference(5, 1'b1, 3);
        finish_wake(8);

        begin_case("reference lost during fc, clock low");
        wake(15, 1'b0);
        drop_reference(10, 1'b0, 1);
        finish_wake(15);

        begin_case("reference lost in the settle wait");
        wake(4, 1'b0);
        cycles(START_EDGE + 4);
        ref_ok = 1'b0;
        cycles(2);
        ref_ok = 1'b1;
        finish_wake(4);

        begin_case("reference lost in the resistor wait");
        wake(2, 1'b0);
        drop_reference(120, 1'b0, 4);
        finish_wake(2);

        begin_case("reference lost after ready, clock high");
        wake(3, 1'b0);
        run_to_ready(3);
        cycles(20);
        after_rise();
        ref_ok = 1'b0;
        cycles(3);
        ref_ok = 1'b1;
        finish_wake(3);

        begin_case("reference lost after ready, clock low");
        wake(8, 1'b0);
        run_to_ready(8);
        after_fall();
        ref_ok = 1'b0;
        #5;
        ref_ok = 1'b1;
        finish_wake(8);

        begin_case("reference lost for 5 ns during fc, clock high");
        wake(8, 1'b1);
        cycles(6);
        ref_ok = 1'b0;
        #5;
        ref_ok = 1'b1;
        finish_wake(8);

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
        begin_case("en low in the settle wait");
        wake(8, 1'b0);
        cycles(START_EDGE + 8);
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

        begin_case("en rising with clock high, fc_cycles 3");
        wake(3, 1'b1);
        finish_wake(3);

        begin_case("en low for 5 ns after ready, clock high");
        wake(3, 1'b0);
        run_to_ready(3);
        after_rise();
        en = 1'b0;
        #5;
        en = 1'b1;
        finish_wake(3);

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
        wake(2, 1'b0);
        cycles(100);
        after_fall();
        rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        finish_wake(2);

        // power-down
        begin_case("power-down, clock running");
        fc_cycles = 4'd8;
        ref_ok = 1'b1;
        cycles(40);
        ref_ok = 1'b0;
        cycles(4);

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

        begin_case("clock stopped high after ready");
        wake(3, 1'b0);
        run_to_ready(3);
        stop_clock(1'b1);
        hold_frozen(500, 1'b1);
        start_clock();
        cycles(4);
        stop_clock(1'b0);
        hold_frozen(500, 1'b0);
        start_clock();
        sleep_with_clock_high();
        cycles(2);

        begin_case("wake after the clock stops");
        wake(8, 1'b0);
        run_to_ready(8);

        begin_case("end");
        checking = 1'b0;
        if (checks == 0)
            fail("the bench made no check");
        $display("gated clock edges after ready = %0d", edges_after_ready);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
