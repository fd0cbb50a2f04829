`timescale 1ns / 1ps

// lna_sequencer with one input and one output vector for ngspice d_cosim
module lna_sequencer_cosim (
    input  logic [7:0] in,
    output logic [5:0] out
);

    logic pd;

    lna_sequencer sequencer (
        .clk     (in[7]),
        .rst_n   (in[6]),
        .enable  (in[5]),
        .code_req(in[4:0]),
        .pd      (pd),
        .code    (out[4:0])
    );

    // d_cosim holds every output at 0 until Icarus first drives it, which
    // would leave the analog blocks awake at the operating point. pd leaves
    // as its complement, so the 0 reads as powered down, and the deck
    // inverts it back with ~ on the node.
    assign out[5] = ~pd;

endmodule
