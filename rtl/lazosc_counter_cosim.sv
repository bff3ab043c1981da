`timescale 1ns / 1ps

// d_cosim maps ports in order, so the counter is seen as one input and one output vector
module lazosc_counter_cosim (
    input  logic [21:0] stimulus,
    output logic [4:0]  response
);

    lazosc_counter counter (
        .clk_ref     (stimulus[21]),
        .rst_n       (stimulus[20]),
        .osc_clk     (stimulus[19]),
        .start       (stimulus[18]),
        .cs_n        (stimulus[17]),
        .sclk        (stimulus[16]),
        .gate_cycles (stimulus[15:0]),
        .busy        (response[4]),
        .ready       (response[3]),
        .overflow    (response[2]),
        .no_clock    (response[1]),
        .sdo         (response[0])
    );

endmodule
