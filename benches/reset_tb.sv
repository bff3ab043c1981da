`timescale 1ns / 1ps

module reset_tb;

    localparam int FRAME_WIDTH = 21;
    localparam int PAIR_FRAME_WIDTH = 52;

    // held from time zero without an edge, as a pad would be after power-up
    logic        clk_ref     = 1'b0;
    logic        rst_n       = 1'b0;
    logic        osc_clk     = 1'b0;
    logic        start       = 1'b0;
    logic [15:0] gate_cycles = 16'd0;
    logic        cs_n        = 1'b1;
    logic        sclk        = 1'b0;

    logic        osc_clk_a        = 1'b0;
    logic        osc_clk_b        = 1'b0;
    logic [19:0] pair_gate_cycles = 20'd0;
    logic        pair_cs_n        = 1'b1;
    logic        pair_sclk        = 1'b0;

    logic busy;
    logic ready;
    logic overflow;
    logic no_clock;
    logic sdo;

    logic pair_busy;
    logic pair_ready;
    logic overflow_a;
    logic no_clock_a;
    logic overflow_b;
    logic no_clock_b;
    logic pair_sdo;

    int                          unknown_outputs      = 0;
    int                          pair_unknown_outputs = 0;
    logic [FRAME_WIDTH-1:0]      frame;
    logic [PAIR_FRAME_WIDTH-1:0] pair_frame;

    lazosc_counter dut (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .osc_clk     (osc_clk),
        .start       (start),
        .gate_cycles (gate_cycles),
        .busy        (busy),
        .ready       (ready),
        .overflow    (overflow),
        .no_clock    (no_clock),
        .cs_n        (cs_n),
        .sclk        (sclk),
        .sdo         (sdo)
    );

    // the pair counter shares clk_ref, rst_n and start, and is read on lines of its own
    lazosc_pair_counter pair (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .osc_clk_a   (osc_clk_a),
        .osc_clk_b   (osc_clk_b),
        .start       (start),
        .gate_cycles (pair_gate_cycles),
        .busy        (pair_busy),
        .ready       (pair_ready),
        .overflow_a  (overflow_a),
        .no_clock_a  (no_clock_a),
        .overflow_b  (overflow_b),
        .no_clock_b  (no_clock_b),
        .cs_n        (pair_cs_n),
        .sclk        (pair_sclk),
        .sdo         (pair_sdo)
    );

    always #500 clk_ref = ~clk_ref;

    task automatic check_output(input string name, input logic value);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("fail %s unknown", name);
        end else begin
            $display("pass %s known, %b", name, value);
        end
    endtask

    task automatic check_pair_output(input string name, input logic value);
        if ($isunknown(value)) begin
            pair_unknown_outputs++;
            $display("fail pair %s unknown", name);
        end else begin
            $display("pass pair %s known, %b", name, value);
        end
    endtask

    initial begin
        // release away from a clk_ref edge
        #5200 rst_n = 1'b1;
        repeat (10) @(negedge clk_ref);

        check_output("busy", busy);
        check_output("ready", ready);
        check_output("overflow", overflow);
        check_output("no_clock", no_clock);
        check_output("sdo", sdo);

        check_pair_output("busy", pair_busy);
        check_pair_output("ready", pair_ready);
        check_pair_output("overflow_a", overflow_a);
        check_pair_output("no_clock_a", no_clock_a);
        check_pair_output("overflow_b", overflow_b);
        check_pair_output("no_clock_b", no_clock_b);
        check_pair_output("sdo", pair_sdo);

        // one read: 4 clk_ref cycles after cs_n falls, then 21 sclk cycles at 10 MHz
        cs_n = 1'b0;
        #4000;
        for (int position = FRAME_WIDTH - 1; position >= 0; position--) begin
            #50 sclk = 1'b1;
            frame[position] = sdo;
            #50 sclk = 1'b0;
        end
        #50 cs_n = 1'b1;

        for (int position = FRAME_WIDTH - 1; position >= 0; position--)
            if ($isunknown(frame[position])) unknown_outputs++;
        $display("%s sdo frame %b", $isunknown(frame) ? "fail" : "pass", frame);

        #1000;
        check_output("sdo after the read", sdo);

        // the pair's read, 52 sclk cycles
        pair_cs_n = 1'b0;
        #4000;
        for (int position = PAIR_FRAME_WIDTH - 1; position >= 0; position--) begin
            #50 pair_sclk = 1'b1;
            pair_frame[position] = pair_sdo;
            #50 pair_sclk = 1'b0;
        end
        #50 pair_cs_n = 1'b1;

        for (int position = PAIR_FRAME_WIDTH - 1; position >= 0; position--)
            if ($isunknown(pair_frame[position])) pair_unknown_outputs++;
        $display("%s pair sdo frame %b", $isunknown(pair_frame) ? "fail" : "pass", pair_frame);

        #1000;
        check_pair_output("sdo after the read", pair_sdo);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("pair_unknown_outputs = %0d", pair_unknown_outputs);
        $finish;
    end

endmodule
