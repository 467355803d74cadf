`timescale 1ns / 1ps

module wake_seq_cosim (
    input  logic [8:0] inputs,
    output logic [3:0] outputs
);

    wake_seq sequencer (
        .clk(inputs[8]),
        .rst_n(inputs[7]),
        .fc_cycles(inputs[6:3]),
        .en(inputs[2]),
        .ref_ok(inputs[1]),
        .ref_high(inputs[0]),
        .bias_en(outputs[3]),
        .fc(outputs[2]),
        .ready(outputs[1]),
        .clock_request(outputs[0])
    );

endmodule
