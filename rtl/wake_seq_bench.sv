`timescale 1ns / 1ps

module wake_seq_bench;

    localparam realtime PERIOD = 31.25;
    localparam realtime LIMIT = 4.0e6;

    // sequence in clock edges
    localparam int SYNCHRONISER_EDGES = 2;
    localparam int FAST_CHARGE_MINIMUM = 2;
    localparam int SETTLE_CYCLES = 1;
    localparam int RESISTOR_WAIT_CYCLES = 256;
    localparam int RAMP_MULTIPLE = 16;
    localparam int RAMP_TIMEOUT_CYCLES = 16;
    localparam int NEVER = 1 << 24;
    localparam int LONGEST_WAKE = SYNCHRONISER_EDGES + RAMP_TIMEOUT_CYCLES * (RAMP_MULTIPLE + 1) +
                                  RESISTOR_WAIT_CYCLES + 8;

    logic source = 1'b0;
    wire clk;
    logic en;
    logic rst_n;
    logic ref_ok;
    logic ref_high;
    logic [3:0] fc_cycles;
    wire bias_en;
    wire fc;
    wire ready;
    wire clock_request;

    // the RTL and both netlists name the kit's clock gate alike
    wire gated_clock = dut.clock_gate.GCLK;

    wake_seq dut (
        .clk(clk),
        .en(en),
        .rst_n(rst_n),
        .ref_ok(ref_ok),
        .ref_high(ref_high),
        .fc_cycles(fc_cycles),
        .bias_en(bias_en),
        .fc(fc),
        .ready(ready),
        .clock_request(clock_request)
    );

    // clock source
    // the source toggles only on its 15.625 ns grid, so stopping it holds its
    // level and restarting it keeps the phase. with chip_gate set, clk passes
    // a model of the chip's latch gate.
    bit clock_running = 1'b1;
    bit chip_gate = 1'b0;
    logic chip_open = 1'b0;

    always begin
        #(PERIOD / 2);
        if (clock_running)
            source = ~source;
    end

    always @(source or clock_request)
        if (source === 1'b0)
            chip_open = clock_request === 1'b1;

    assign clk = source & (chip_open | ~chip_gate);

    // check bookkeeping
    string case_name = "power-up";
    int checks = 0;
    int failures = 0;
    int case_checks = 0;
    int case_edges_after_ready = 0;
    int edges_after_ready = 0;
    bit checking = 1'b0;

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
    // en rising with clk high passes a runt edge that each first stage with a
    // high input may or may not take, so every such choice stays open until
    // the outputs tell them apart. a choice's bit 0 is the enable stage's
    // runt, bit 1 the reference stage's and bit 2 the second comparator's.
    bit awake = 1'b0;
    bit reference_present = 1'b0;
    int edges = 0;
    int reference_start = 0;
    int high_capture = -1;
    int length = 0;
    logic [7:0] choices = 8'b1;

    function automatic int ready_wait(input int cycles);
        if (cycles >= FAST_CHARGE_MINIMUM)
            return cycles + SETTLE_CYCLES;
        return RESISTOR_WAIT_CYCLES;
    endfunction

    function automatic int larger(input int a, input int b);
        return a > b ? a : b;
    endfunction

    function automatic int qualification_edge(input int choice);
        int enable_synchronised;
        int reference_synchronised;
        int high_synchronised;
        int both;
        int gap;
        int start;
        enable_synchronised = SYNCHRONISER_EDGES - (choice & 1);
        reference_synchronised = reference_start + SYNCHRONISER_EDGES - ((choice >> 1) & 1);
        both = larger(enable_synchronised, reference_synchronised);
        if ((choice >> 2) & 1)
            high_synchronised = SYNCHRONISER_EDGES - 1;
        else if (high_capture >= 0)
            high_synchronised = high_capture + SYNCHRONISER_EDGES - 1;
        else
            high_synchronised = NEVER;
        if (high_synchronised - both < RAMP_TIMEOUT_CYCLES) begin
            gap = larger(high_synchronised - both, 0);
            start = larger(high_synchronised, both);
        end else begin
            gap = RAMP_TIMEOUT_CYCLES;
            start = both + RAMP_TIMEOUT_CYCLES;
        end
        return gap <= 1 ? start : start + RAMP_MULTIPLE * gap;
    endfunction

    // {bias_en, fc, ready, clock_request}
    function automatic logic [3:0] predict(input int choice);
        int qualified;
        bit released;
        bit expected_ready;
        if (!awake)
            return 4'b0000;
        if (!reference_present)
            return {1'b1, length != 0, 1'b0, 1'b1};
        qualified = qualification_edge(choice);
        released = length != 0 && edges >= qualified + length;
        expected_ready = edges >= qualified + ready_wait(length);
        return {1'b1, length != 0 && !released, expected_ready, !expected_ready};
    endfunction

    function automatic logic [3:0] expected_outputs();
        for (int choice = 0; choice < 8; choice++)
            if (choices[choice])
                return predict(choice);
        return 4'bxxxx;
    endfunction

    task automatic model_release(input bit runt);
        awake = 1'b1;
        edges = 0;
        length = fc_cycles;
        reference_present = ref_ok === 1'b1;
        reference_start = 0;
        high_capture = -1;
        choices = '0;
        for (int choice = 0; choice < 8; choice++)
            if ((runt || choice == 0) &&
                    (!(choice & 2) || reference_present) &&
                    (!(choice & 4) || (reference_present && ref_high === 1'b1)))
                choices[choice] = 1'b1;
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
            logic [7:0] merged;
            reference_present = 1'b1;
            reference_start = edges;
            high_capture = -1;
            merged = '0;
            for (int choice = 0; choice < 8; choice++)
                if (choices[choice])
                    merged[choice & 1] = 1'b1;
            choices = merged;
        end

    always @(negedge ref_ok) begin
        reference_present = 1'b0;
        high_capture = -1;
    end

    always @(posedge clk)
        if (awake) begin
            edges++;
            if (reference_present && high_capture < 0 && ref_high === 1'b1)
                high_capture = edges;
        end

    // checks on every clock cycle
    always @(negedge source)
        if (checking) begin
            logic [3:0] expected;
            logic [7:0] matching;
            matching = '0;
            for (int choice = 0; choice < 8; choice++)
                if (choices[choice] && predict(choice) === {bias_en, fc, ready, clock_request})
                    matching[choice] = 1'b1;
            if (matching != '0)
                choices = matching;
            expected = expected_outputs();
            check("bias_en", bias_en, expected[3]);
            check("fc", fc, expected[2]);
            check("ready", ready, expected[1]);
            check("clock_request", clock_request, expected[0]);
            if (en !== 1'b1)
                check("gated clock in power-down", gated_clock, 1'b0);
        end

    // changes without the clock
    // each change of en, rst_n or ref_ok is looked at 0.1 ns later, well before
    // the next clock edge, so no edge can have made the change.
    task automatic check_now(input string when);
        logic [3:0] expected;
        expected = expected_outputs();
        check({"bias_en ", when}, bias_en, expected[3]);
        check({"fc ", when}, fc, expected[2]);
        check({"ready ", when}, ready, expected[1]);
        check({"clock_request ", when}, clock_request, expected[0]);
    endtask

    always @(negedge en or negedge rst_n)
        if (checking) begin
            #0.1;
            if (en !== 1'b1 || rst_n !== 1'b1) begin
                check("bias_en at the clear", bias_en, 1'b0);
                check("fc at the clear", fc, 1'b0);
                check("ready at the clear", ready, 1'b0);
                check("clock_request at the clear", clock_request, 1'b0);
            end
        end

    always @(posedge en or posedge rst_n)
        if (checking) begin
            #0.1;
            if (en === 1'b1 && rst_n === 1'b1) begin
                check("bias_en at the release", bias_en, 1'b1);
                check("fc at the release", fc, fc_cycles != 0);
                check("ready at the release", ready, 1'b0);
                check("clock_request at the release", clock_request, 1'b1);
            end
        end

    always @(negedge ref_ok)
        if (checking) begin
            #0.1;
            if (ref_ok !== 1'b1)
                check_now("at the reference's loss");
        end

    // gated clock in power-down
    always @(posedge gated_clock)
        if (checking && en !== 1'b1)
            fail("the gated clock rose with en low");

    // quiet clock after ready
    // ready is sampled mid-cycle, and its asynchronous clear reopens the gate.
    bit ready_before_edge = 1'b0;

    always @(negedge source)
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

    always @(bias_en or fc or ready or clock_request or gated_clock)
        if (checking && frozen)
            fail($sformatf("an output or the gated clock changed with the clock stopped (bias_en %b fc %b ready %b clock_request %b gated clock %b)",
                           bias_en, fc, ready, clock_request, gated_clock));

    // stimulus off the clock edges
    task automatic after_rise();
        @(posedge source);
        #5;
    endtask

    task automatic after_fall();
        @(negedge source);
        #5;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge source);
        #5;
    endtask

    task automatic align(input bit with_clock_high);
        if (with_clock_high)
            after_rise();
        else
            after_fall();
    endtask

    task automatic wake_with(input int cycles_of_fast_charge, input bit with_clock_high, input bit reference,
                             input bit high);
        fc_cycles = 4'(cycles_of_fast_charge);
        align(with_clock_high);
        ref_ok = reference;
        ref_high = high;
        en = 1'b1;
    endtask

    task automatic wake(input int cycles_of_fast_charge, input bit with_clock_high);
        wake_with(cycles_of_fast_charge, with_clock_high, 1'b1, 1'b1);
    endtask

    task automatic sleep_with_clock_high();
        after_rise();
        en = 1'b0;
    endtask

    task automatic sleep();
        after_fall();
        en = 1'b0;
        ref_ok = 1'b0;
        ref_high = 1'b0;
        cycles(3);
    endtask

    // the loop only bounds the run, and the model checks every cycle of it
    task automatic run_to_ready();
        for (int cycle = 0; cycle < LONGEST_WAKE && ready !== 1'b1; cycle++)
            cycles(1);
        cycles(3);
        check("ready at the end of the wake", ready, 1'b1);
        check("clock_request at the end of the wake", clock_request, 1'b0);
    endtask

    task automatic finish_wake();
        run_to_ready();
        sleep_with_clock_high();
        ref_ok = 1'b0;
        ref_high = 1'b0;
        cycles(2);
    endtask

    task automatic enable_pulse_in_power_down(input bit with_clock_high);
        fc_cycles = 4'd8;
        align(with_clock_high);
        en = 1'b1;
        #5;
        en = 1'b0;
        cycles(6);
        wake(8, 1'b0);
        finish_wake();
    endtask

    // reference ramps
    task automatic ramp(input int cycles_of_fast_charge, input int gap_cycles, input bit with_clock_high);
        wake_with(cycles_of_fast_charge, 1'b0, 1'b1, gap_cycles == 0);
        if (gap_cycles > 0) begin
            repeat (gap_cycles - 1) @(posedge source);
            align(with_clock_high);
            ref_high = 1'b1;
        end
    endtask

    // comparator chatter
    // its high spans hold none, one and two clock edges before it stays high
    task automatic chatter(input bit second);
        realtime spans[8] = '{7, 11, 23, 4, 41, 13, 66, 6};
        after_rise();
        foreach (spans[i]) begin
            if (second)
                ref_high = ~ref_high;
            else
                ref_ok = ~ref_ok;
            #(spans[i]);
        end
        if (second)
            ref_high = 1'b1;
        else
            ref_ok = 1'b1;
    endtask

    // reference loss and return
    task automatic drop_reference(input int cycles_in, input bit with_clock_high, input int cycles_out);
        cycles(cycles_in);
        align(with_clock_high);
        ref_ok = 1'b0;
        ref_high = 1'b0;
        cycles(cycles_out);
        ref_ok = 1'b1;
        ref_high = 1'b1;
    endtask

    // stopped clock
    // the hold starts 1 ns late, so that whatever the last input change set
    // off has settled. the gate passes the clock only while ready has been
    // low since the clock was last low.
    task automatic hold_frozen(input realtime duration, input logic clock_level);
        logic [3:0] expected;
        #1;
        frozen = 1'b1;
        repeat (10) begin
            #(duration / 10);
            expected = expected_outputs();
            check("clk while stopped", clk, clock_level);
            check("gated clock while stopped", gated_clock, clock_level & en & ~expected[1]);
            check("bias_en while stopped", bias_en, expected[3]);
            check("fc while stopped", fc, expected[2]);
            check("ready while stopped", ready, expected[1]);
            check("clock_request while stopped", clock_request, expected[0]);
        end
        frozen = 1'b0;
    endtask

    task automatic stop_clock(input logic level);
        align(level);
        clock_running = 1'b0;
    endtask

    task automatic start_clock();
        clock_running = 1'b1;
        #20;
    endtask

    // pin edges after the request
    int pin_edges_after_request = 0;
    bit request_low_seen = 1'b0;

    always @(negedge source)
        request_low_seen = clock_request === 1'b0 && en === 1'b1;

    always @(posedge clk)
        if (checking && chip_gate && request_low_seen)
            pin_edges_after_request++;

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
        ref_high = 1'b0;
        fc_cycles = 4'd0;
        cycles(2);
        rst_n = 1'b1;
        cycles(2);

        // each fast-charge count
        for (int count = 0; count < 16; count++) begin
            begin_case($sformatf("fc_cycles %0d", count));
            wake(count, 1'b0);
            run_to_ready();
            sleep();
        end

        begin_case("fc_cycles 3, second trip 4 ns after the first");
        wake_with(3, 1'b0, 1'b1, 1'b0);
        #4;
        ref_high = 1'b1;
        finish_wake();

        // gaps between the trips
        for (int gap = 0; gap < 6; gap++) begin
            begin_case($sformatf("second trip %0d cycles after the first, clock low", gap));
            ramp(3, gap, 1'b0);
            finish_wake();
        end

        begin_case("second trip 2 cycles after the first, clock high");
        ramp(2, 2, 1'b1);
        finish_wake();

        begin_case("second trip 9 cycles after the first, fc_cycles 15");
        ramp(15, 9, 1'b1);
        finish_wake();

        begin_case("second trip 5 cycles after the first, fc_cycles 0");
        ramp(0, 5, 1'b0);
        finish_wake();

        begin_case("second trip 5 cycles after the first, fc_cycles 1");
        ramp(1, 5, 1'b0);
        finish_wake();

        begin_case("second trip at the timeout");
        ramp(4, RAMP_TIMEOUT_CYCLES, 1'b0);
        finish_wake();

        begin_case("second trip one cycle before the timeout");
        ramp(4, RAMP_TIMEOUT_CYCLES - 1, 1'b1);
        finish_wake();

        begin_case("second trip in the longest wait");
        ramp(3, RAMP_TIMEOUT_CYCLES + 20, 1'b0);
        finish_wake();

        begin_case("second trip never, fc_cycles 3");
        wake_with(3, 1'b1, 1'b1, 1'b0);
        finish_wake();

        begin_case("second trip never, fc_cycles 0");
        wake_with(0, 1'b0, 1'b1, 1'b0);
        finish_wake();

        begin_case("second trip ahead of the first");
        wake_with(3, 1'b0, 1'b0, 1'b1);
        cycles(3);
        ref_ok = 1'b1;
        finish_wake();

        begin_case("second comparator chattering");
        wake_with(8, 1'b0, 1'b1, 1'b0);
        cycles(3);
        chatter(1'b1);
        finish_wake();

        begin_case("second comparator chattering, fc_cycles 2");
        wake_with(2, 1'b1, 1'b1, 1'b0);
        chatter(1'b1);
        finish_wake();

        // reference late
        begin_case("reference one cycle late, clock low");
        wake_with(3, 1'b0, 1'b0, 1'b0);
        cycles(1);
        after_fall();
        ref_ok = 1'b1;
        ref_high = 1'b1;
        finish_wake();

        begin_case("reference five cycles late, clock high");
        wake_with(8, 1'b0, 1'b0, 1'b0);
        cycles(4);
        after_rise();
        ref_ok = 1'b1;
        ref_high = 1'b1;
        finish_wake();

        begin_case("reference 40 cycles late, resistor wait");
        wake_with(0, 1'b1, 1'b0, 1'b0);
        cycles(40);
        ref_ok = 1'b1;
        ref_high = 1'b1;
        finish_wake();

        begin_case("reference late, ramping");
        wake_with(5, 1'b1, 1'b0, 1'b0);
        cycles(7);
        ref_ok = 1'b1;
        cycles(4);
        ref_high = 1'b1;
        finish_wake();

        // reference absent
        begin_case("reference absent, fc_cycles 3");
        wake_with(3, 1'b0, 1'b0, 1'b0);
        cycles(40);
        check("fc with no reference", fc, 1'b1);
        check("clock_request with no reference", clock_request, 1'b1);
        sleep();

        begin_case("reference absent, fc_cycles 0");
        wake_with(0, 1'b1, 1'b0, 1'b0);
        cycles(RESISTOR_WAIT_CYCLES + 20);
        check("ready with no reference", ready, 1'b0);
        sleep();

        // first comparator chattering
        begin_case("reference chattering at en");
        wake_with(3, 1'b0, 1'b0, 1'b0);
        chatter(1'b0);
        ref_high = 1'b1;
        finish_wake();

        begin_case("reference chattering after en");
        wake_with(8, 1'b1, 1'b0, 1'b0);
        cycles(4);
        chatter(1'b0);
        cycles(3);
        ref_high = 1'b1;
        finish_wake();

        begin_case("reference chattering, fc_cycles 0");
        wake_with(0, 1'b0, 1'b0, 1'b0);
        cycles(2);
        chatter(1'b0);
        ref_high = 1'b1;
        finish_wake();

        // reference lost while enabled
        begin_case("reference lost in its synchroniser, clock low");
        wake(3, 1'b0);
        drop_reference(0, 1'b0, 2);
        finish_wake();

        begin_case("reference lost in its synchroniser, clock high");
        wake_with(8, 1'b0, 1'b0, 1'b0);
        cycles(5);
        ref_ok = 1'b1;
        ref_high = 1'b1;
        drop_reference(1, 1'b1, 1);
        finish_wake();

        begin_case("reference lost in the gap");
        ramp(3, 10, 1'b0);
        drop_reference(0, 1'b1, 2);
        finish_wake();

        begin_case("reference lost before the second trip");
        wake_with(4, 1'b0, 1'b1, 1'b0);
        cycles(5);
        ref_ok = 1'b0;
        cycles(2);
        ref_ok = 1'b1;
        cycles(3);
        ref_high = 1'b1;
        finish_wake();

        begin_case("reference lost in the ramp wait, clock low");
        ramp(3, 4, 1'b0);
        drop_reference(10, 1'b0, 3);
        finish_wake();

        begin_case("reference lost in the ramp wait, clock high, ramping again");
        ramp(6, 3, 1'b1);
        cycles(8);
        after_rise();
        ref_ok = 1'b0;
        ref_high = 1'b0;
        cycles(2);
        ref_ok = 1'b1;
        cycles(6);
        ref_high = 1'b1;
        finish_wake();

        begin_case("reference lost in the longest wait");
        wake_with(3, 1'b0, 1'b1, 1'b0);
        drop_reference(RAMP_TIMEOUT_CYCLES + 40, 1'b1, 2);
        finish_wake();

        begin_case("reference lost during fc, clock high");
        wake(8, 1'b0);
        drop_reference(5, 1'b1, 3);
        finish_wake();

        begin_case("reference lost during fc, clock low");
        wake(15, 1'b0);
        drop_reference(10, 1'b0, 1);
        finish_wake();

        begin_case("reference lost in the settle cycle");
        wake(4, 1'b0);
        cycles(SYNCHRONISER_EDGES + 4);
        ref_ok = 1'b0;
        ref_high = 1'b0;
        cycles(2);
        ref_ok = 1'b1;
        ref_high = 1'b1;
        finish_wake();

        begin_case("reference lost in the resistor wait");
        wake(1, 1'b0);
        drop_reference(120, 1'b0, 4);
        finish_wake();

        begin_case("reference lost after ready, clock high");
        wake(3, 1'b0);
        run_to_ready();
        cycles(20);
        after_rise();
        ref_ok = 1'b0;
        ref_high = 1'b0;
        cycles(3);
        check("fc again after the reference's loss", fc, 1'b1);
        check("clock_request again after the reference's loss", clock_request, 1'b1);
        ref_ok = 1'b1;
        ref_high = 1'b1;
        finish_wake();

        begin_case("reference lost after ready, clock low, returning ramped");
        wake(8, 1'b0);
        run_to_ready();
        after_fall();
        ref_ok = 1'b0;
        ref_high = 1'b0;
        cycles(2);
        ref_ok = 1'b1;
        cycles(3);
        ref_high = 1'b1;
        finish_wake();

        begin_case("reference lost for 5 ns after ready, clock low");
        wake(8, 1'b0);
        run_to_ready();
        after_fall();
        ref_ok = 1'b0;
        ref_high = 1'b0;
        #5;
        ref_ok = 1'b1;
        ref_high = 1'b1;
        finish_wake();

        begin_case("reference lost for 5 ns after ready, clock high");
        wake(2, 1'b1);
        run_to_ready();
        after_rise();
        ref_ok = 1'b0;
        ref_high = 1'b0;
        #5;
        ref_ok = 1'b1;
        ref_high = 1'b1;
        finish_wake();

        begin_case("reference lost for 5 ns during fc, clock high");
        wake(8, 1'b1);
        cycles(6);
        ref_ok = 1'b0;
        #5;
        ref_ok = 1'b1;
        finish_wake();

        // en low, then a restart
        begin_case("en low during fc, clock high");
        wake(15, 1'b0);
        cycles(8);
        en = 1'b0;
        cycles(3);
        wake(15, 1'b0);
        finish_wake();

        begin_case("en low during fc, clock low");
        wake(8, 1'b0);
        cycles(5);
        after_fall();
        en = 1'b0;
        cycles(3);
        wake(8, 1'b0);
        finish_wake();

        begin_case("en low before the reference is qualified");
        wake(3, 1'b1);
        cycles(1);
        en = 1'b0;
        cycles(2);
        wake(3, 1'b0);
        finish_wake();

        begin_case("en low in the ramp wait");
        ramp(3, 6, 1'b0);
        cycles(10);
        en = 1'b0;
        cycles(3);
        wake(3, 1'b1);
        finish_wake();

        begin_case("en low in the settle cycle");
        wake(8, 1'b0);
        cycles(SYNCHRONISER_EDGES + 8);
        en = 1'b0;
        cycles(3);
        wake(8, 1'b0);
        finish_wake();

        begin_case("en low in the resistor wait");
        wake(0, 1'b0);
        cycles(150);
        en = 1'b0;
        cycles(3);
        wake(0, 1'b0);
        finish_wake();

        // short en pulses
        begin_case("en low for 5 ns during fc, clock high");
        wake(8, 1'b0);
        cycles(5);
        en = 1'b0;
        #5;
        en = 1'b1;
        finish_wake();

        begin_case("en low for 5 ns during fc, clock low");
        wake(8, 1'b0);
        cycles(5);
        after_fall();
        en = 1'b0;
        #5;
        en = 1'b1;
        finish_wake();

        begin_case("en high for 5 ns in power-down, clock high");
        enable_pulse_in_power_down(1'b1);

        begin_case("en high for 5 ns in power-down, clock low");
        enable_pulse_in_power_down(1'b0);

        begin_case("en rising with clock high");
        wake(15, 1'b1);
        finish_wake();

        begin_case("en rising with clock high, fc_cycles 2");
        wake(2, 1'b1);
        finish_wake();

        begin_case("en rising with clock high, first trip only");
        wake_with(2, 1'b1, 1'b1, 1'b0);
        cycles(1);
        ref_high = 1'b1;
        finish_wake();

        begin_case("en low for 5 ns after ready, clock high");
        wake(3, 1'b0);
        run_to_ready();
        after_rise();
        en = 1'b0;
        #5;
        en = 1'b1;
        finish_wake();

        // rst_n mid-sequence
        begin_case("rst_n low during fc");
        wake(15, 1'b0);
        cycles(8);
        rst_n = 1'b0;
        cycles(3);
        after_fall();
        rst_n = 1'b1;
        finish_wake();

        begin_case("rst_n low in the resistor wait");
        wake(1, 1'b0);
        cycles(100);
        after_fall();
        rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        finish_wake();

        // power-down cases
        begin_case("power-down, clock running");
        fc_cycles = 4'd8;
        ref_ok = 1'b1;
        ref_high = 1'b1;
        cycles(40);
        ref_ok = 1'b0;
        ref_high = 1'b0;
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

        // en with the clock stopped
        begin_case("en with the clock stopped low");
        fc_cycles = 4'd3;
        stop_clock(1'b0);
        ref_ok = 1'b1;
        ref_high = 1'b1;
        en = 1'b1;
        hold_frozen(1000, 1'b0);
        en = 1'b0;
        hold_frozen(500, 1'b0);
        en = 1'b1;
        hold_frozen(500, 1'b0);
        start_clock();
        finish_wake();

        begin_case("en with the clock stopped high, fc_cycles 0");
        fc_cycles = 4'd0;
        stop_clock(1'b1);
        en = 1'b1;
        hold_frozen(500, 1'b1);
        en = 1'b0;
        hold_frozen(500, 1'b1);
        start_clock();
        cycles(3);

        begin_case("clock stopped during fc");
        wake(15, 1'b0);
        cycles(6);
        stop_clock(1'b1);
        hold_frozen(1000, 1'b1);
        start_clock();
        finish_wake();

        begin_case("clock stopped in the ramp wait, reference lost");
        ramp(3, 3, 1'b0);
        cycles(4);
        stop_clock(1'b0);
        hold_frozen(500, 1'b0);
        ref_ok = 1'b0;
        ref_high = 1'b0;
        hold_frozen(500, 1'b0);
        ref_ok = 1'b1;
        ref_high = 1'b1;
        hold_frozen(500, 1'b0);
        start_clock();
        finish_wake();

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
        finish_wake();

        begin_case("clock stopped high after ready");
        wake(3, 1'b0);
        run_to_ready();
        stop_clock(1'b1);
        hold_frozen(500, 1'b1);
        start_clock();
        cycles(4);
        stop_clock(1'b0);
        hold_frozen(500, 1'b0);
        start_clock();
        sleep_with_clock_high();
        ref_ok = 1'b0;
        ref_high = 1'b0;
        cycles(2);

        // chip clock gate
        begin_case("chip clock, fc_cycles 2");
        chip_gate = 1'b1;
        pin_edges_after_request = 0;
        cycles(3);
        check("clk in power-down behind the chip's gate", clk, 1'b0);
        wake(2, 1'b0);
        run_to_ready();
        cycles(10);
        check("clk after clock_request fell", clk, 1'b0);
        after_rise();
        ref_ok = 1'b0;
        ref_high = 1'b0;
        cycles(2);
        ref_ok = 1'b1;
        ref_high = 1'b1;
        run_to_ready();
        cycles(10);
        if (pin_edges_after_request != 0)
            fail($sformatf("%0d clk edges after clock_request fell", pin_edges_after_request));
        sleep();

        begin_case("chip clock, ramp");
        ramp(3, 4, 1'b1);
        run_to_ready();
        cycles(10);
        if (pin_edges_after_request != 0)
            fail($sformatf("%0d clk edges after clock_request fell", pin_edges_after_request));
        sleep();
        chip_gate = 1'b0;

        begin_case("wake after the clock stops");
        wake(8, 1'b0);
        run_to_ready();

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
