`timescale 1ns / 1ps

module reset_tb;

    localparam int FRAME_WIDTH = 21;

    // held from time zero without an edge, as a pad would be after power-up
    logic        clk_ref     = 1'b0;
    logic        rst_n       = 1'b0;
    logic        osc_clk     = 1'b0;
    logic        start       = 1'b0;
    logic [15:0] gate_cycles = 16'd0;
    logic        cs_n        = 1'b1;
    logic        sclk        = 1'b0;

    logic busy;
    logic ready;
    logic overflow;
    logic no_clock;
    logic sdo;

    int                     unknown_outputs = 0;
    logic [FRAME_WIDTH-1:0] frame;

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

    always #500 clk_ref = ~clk_ref;

    task automatic check_output(input string name, input logic value);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("fail %s unknown", name);
        end else begin
            $display("pass %s known, %b", name, value);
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

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
