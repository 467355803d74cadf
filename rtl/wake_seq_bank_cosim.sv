`timescale 1ns / 1ps

module wake_seq_bank_cosim (
    input  logic [13:0] inputs,
    output logic [11:0] outputs
);

    // four copies
    // ngspice loads the Icarus library once, so a second d_cosim instance
    // cannot run a second image, and every sequencer of a deck is a copy here.
    for (genvar copy = 0; copy < 4; copy++) begin : copies
        wake_seq sequencer (
            .clk(inputs[13]),
            .en(inputs[7 - 2 * copy]),
            .rst_n(inputs[12]),
            .ref_ok(inputs[6 - 2 * copy]),
            .fc_cycles(inputs[11:8]),
            .bias_en(outputs[11 - 3 * copy]),
            .fc(outputs[10 - 3 * copy]),
            .ready(outputs[9 - 3 * copy])
        );
    end

endmodule
