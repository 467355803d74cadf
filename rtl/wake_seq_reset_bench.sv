`timescale 1ns / 1ps

module wake_seq_reset_bench;

    localparam realtime PERIOD = 31.25;
    localparam realtime LIMIT = 1.0e6;
    localparam int RUN_CYCLES = 64;

    // every start that matters
    // en, ref_ok and clk each start at 0, 1 or x, and ref_high steps through
    // the three with the count setting, so that every start of the four meets
    // each other. rst_n is x or 1 before it is asserted, and once the inputs
    // are known en and ref_ok are each 0 or 1 and ref_high follows the count
    // setting's parity.
    localparam int LEVELS = 3;
    localparam int COUNT_SETTINGS = 14;
    localparam int STARTS = LEVELS * LEVELS * LEVELS * COUNT_SETTINGS * 2 * 4;

    // inputs held from time zero
    // the detector holds ref_ok and ref_high low in power-down, so the clears
    // are low before any process starts and an edge of rst_n moves none of them.
    // en is 0 from time zero, or x until 1 ns and then 0.
    localparam int HELD_STARTS = 2;

    localparam int PHASES = 5;

    function automatic logic level(input int index);
        case (index)
            0: return 1'b0;
            1: return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    function automatic logic [3:0] count_setting(input int index);
        logic [3:0] setting;
        case (index)
            0: return 4'b0000;
            1: return 4'b1111;
            2: return 4'bxxxx;
            3: return 4'b1000;
            4: return 4'b0111;
            5: return 4'b1x0x;
            default: begin
                setting = index < 10 ? 4'b0000 : 4'b1111;
                setting[(index - 6) % 4] = 1'bx;
                return setting;
            end
        endcase
    endfunction

    function automatic string phase_name(input int phase);
        case (phase)
            0: return "rst_n asserted";
            1: return "rst_n asserted, clock running";
            2: return "rst_n held, inputs known";
            3: return "rst_n released";
            default: return "en raised after the release";
        endcase
    endfunction

    int checks = 0;
    int unknown_outputs = 0;
    int finished = 0;
    bit seen [STARTS + HELD_STARTS][PHASES][4];

    // unknown outputs, once a phase
    task automatic look(input int index, input string start, input int phase, input logic [3:0] outputs);
        string names [4];
        names = '{"clock_request", "ready", "fc", "bias_en"};
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            checks++;
            if ((outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) && !seen[index][phase][bit_index]) begin
                seen[index][phase][bit_index] = 1'b1;
                unknown_outputs++;
                $display("UNKNOWN %s, %s at %0.3f ns: %s is %b", start, phase_name(phase), $realtime,
                         names[bit_index], outputs[bit_index]);
            end
        end
    endtask

    for (genvar index = 0; index < STARTS; index++) begin : start
        localparam int EN_INDEX = index % LEVELS;
        localparam int CLOCK_INDEX = (index / LEVELS) % LEVELS;
        localparam int REFERENCE_INDEX = (index / (LEVELS * LEVELS)) % LEVELS;
        localparam int COUNT_INDEX = (index / (LEVELS * LEVELS * LEVELS)) % COUNT_SETTINGS;
        localparam int RESET_INDEX = (index / (LEVELS * LEVELS * LEVELS * COUNT_SETTINGS)) % 2;
        localparam int AFTER_INDEX = index / (LEVELS * LEVELS * LEVELS * COUNT_SETTINGS * 2);
        localparam int HIGH_INDEX = (COUNT_INDEX + REFERENCE_INDEX) % LEVELS;
        localparam int HIGH_AFTER = COUNT_INDEX % 2;

        logic clk;
        logic en;
        logic rst_n;
        logic ref_ok;
        logic ref_high;
        logic [3:0] fc_cycles;
        wire bias_en;
        wire fc;
        wire ready;
        wire clock_request;
        string name;

        wake_seq dut (.*);

        task automatic half_period(input int phase);
            #(PERIOD / 2 - 5);
            clk = ~clk;
            #5;
            look(index, name, phase, {bias_en, fc, ready, clock_request});
        endtask

        initial begin
            name = $sformatf("en %b clk %b ref_ok %b ref_high %b fc_cycles %b, rst_n %b before, en %0d ref_ok %0d ref_high %0d after",
                             level(EN_INDEX), level(CLOCK_INDEX), level(REFERENCE_INDEX), level(HIGH_INDEX),
                             count_setting(COUNT_INDEX), RESET_INDEX ? 1'b1 : 1'bx, AFTER_INDEX / 2, AFTER_INDEX % 2,
                             HIGH_AFTER);

            // inputs at their start levels
            #1;
            en = level(EN_INDEX);
            clk = level(CLOCK_INDEX);
            ref_ok = level(REFERENCE_INDEX);
            ref_high = level(HIGH_INDEX);
            fc_cycles = count_setting(COUNT_INDEX);
            rst_n = RESET_INDEX ? 1'b1 : 1'bx;

            // reset with inputs unchanged
            #49;
            rst_n = 1'b0;
            #0.1;
            look(index, name, 0, {bias_en, fc, ready, clock_request});
            #10;
            look(index, name, 0, {bias_en, fc, ready, clock_request});
            #40;
            look(index, name, 0, {bias_en, fc, ready, clock_request});

            // clock running, inputs unchanged
            clk = 1'b0;
            repeat (8) half_period(1);

            // inputs known, reset held
            en = AFTER_INDEX / 2 ? 1'b1 : 1'b0;
            ref_ok = AFTER_INDEX % 2 ? 1'b1 : 1'b0;
            ref_high = HIGH_AFTER ? 1'b1 : 1'b0;
            fc_cycles = 4'd8;
            repeat (8) half_period(2);

            // release with the clock low
            rst_n = 1'b1;
            #0.1;
            look(index, name, 3, {bias_en, fc, ready, clock_request});
            repeat (2 * RUN_CYCLES) half_period(3);
            ref_ok = 1'b0;
            ref_high = 1'b0;
            repeat (8) half_period(3);
            en = 1'b0;
            repeat (8) half_period(3);

            finished++;
        end
    end

    for (genvar held_index = 0; held_index < HELD_STARTS; held_index++) begin : held
        localparam int INDEX = STARTS + held_index;

        logic clk = 1'b0;
        logic en = held_index ? 1'bx : 1'b0;
        logic rst_n;
        logic ref_ok = 1'b0;
        logic ref_high = 1'b0;
        logic [3:0] fc_cycles = 4'd2;
        wire bias_en;
        wire fc;
        wire ready;
        wire clock_request;
        string name;

        wake_seq dut (.*);

        // clock from time zero
        always #(PERIOD / 2) clk = ~clk;

        // outputs every 5 ns
        task automatic watch(input int phase, input int samples);
            repeat (samples) begin
                #5;
                look(INDEX, name, phase, {bias_en, fc, ready, clock_request});
            end
        endtask

        initial begin
            name = held_index ? "en x until 1 ns" : "en 0 from time zero";
            name = {name, ", ref_ok and ref_high 0 from time zero, fc_cycles 0010, rst_n asserted by an edge"};

            // rst_n known, en known
            #1;
            rst_n = 1'b1;
            en = 1'b0;

            // assert at 11 ns, release at 111 ns, en at 161 ns
            #10;
            rst_n = 1'b0;
            watch(0, 20);
            rst_n = 1'b1;
            watch(3, 10);
            en = 1'b1;
            watch(4, 2 * RUN_CYCLES);

            finished++;
        end
    end

    initial begin
        #(LIMIT);
        $display("the reset test ran past its time limit with %0d of %0d starts finished", finished,
                 STARTS + HELD_STARTS);
        $fatal(1);
    end

    initial begin
        wait (finished == STARTS + HELD_STARTS);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
