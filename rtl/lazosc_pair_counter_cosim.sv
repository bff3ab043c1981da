`timescale 1ns / 1ps

// d_cosim maps ports in order, so the counter is seen as one input and one output vector:
// stimulus = {clk_ref, rst_n, osc_clk_a, osc_clk_b, start, cs_n, sclk, gate_cycles[19:0]}
// response = {busy, ready, overflow_a, no_clock_a, overflow_b, no_clock_b, sdo}
module lazosc_pair_counter_cosim (
    input  logic [26:0] stimulus,
    output logic [6:0]  response
);

    lazosc_pair_counter counter (
        .clk_ref     (stimulus[26]),
        .rst_n       (stimulus[25]),
        .osc_clk_a   (stimulus[24]),
        .osc_clk_b   (stimulus[23]),
        .start       (stimulus[22]),
        .cs_n        (stimulus[21]),
        .sclk        (stimulus[20]),
        .gate_cycles (stimulus[19:0]),
        .busy        (response[6]),
        .ready       (response[5]),
        .overflow_a  (response[4]),
        .no_clock_a  (response[3]),
        .overflow_b  (response[2]),
        .no_clock_b  (response[1]),
        .sdo         (response[0])
    );

endmodule
