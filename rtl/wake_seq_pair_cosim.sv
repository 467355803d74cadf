`timescale 1ns / 1ps

// Two sequencers in one image, for the wake-up bench: one woken by en and one
// with en held high. ngspice loads the Icarus library once, so a second
// d_cosim instance cannot run a second image.
module wake_seq_pair_cosim (
    input  logic [7:0] inputs,
    output logic [5:0] outputs
);

    wake_seq woken (
        .clk(inputs[7]),
        .en(inputs[6]),
        .rst_n(inputs[4]),
        .fc_cycles(inputs[3:0]),
        .bias_en(outputs[5]),
        .fc(outputs[4]),
        .ready(outputs[3])
    );

    wake_seq held (
        .clk(inputs[7]),
        .en(inputs[5]),
        .rst_n(inputs[4]),
        .fc_cycles(inputs[3:0]),
        .bias_en(outputs[2]),
        .fc(outputs[1]),
        .ready(outputs[0])
    );

endmodule
