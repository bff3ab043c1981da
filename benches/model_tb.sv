`timescale 1ns / 1ps

module model_tb #(
    parameter real VDD0     = 1.8,
    parameter real C1       = 6.0e-12,
    parameter real G1       = 0.0,
    parameter real C2       = 24.0e-12,
    parameter real G2       = 0.0,
    parameter real CF       = 0.0,
    parameter real GF       = 1.0 / 2.4e6,
    parameter real GM_RE    = 250.0e-6,
    parameter real GM_IM    = 0.0,
    parameter real A1       = 0.3,
    parameter real C1_A1    = 6.0e-12,
    parameter real G1_A1    = 0.0,
    parameter real GM_RE_A1 = 200.0e-6,
    parameter real GM_IM_A1 = 0.0,
    parameter real A2       = 0.45,
    parameter real C1_A2    = 6.0e-12,
    parameter real G1_A2    = 0.0,
    parameter real GM_RE_A2 = 170.0e-6,
    parameter real GM_IM_A2 = 0.0,
    parameter real A3       = 0.6,
    parameter real C1_A3    = 6.0e-12,
    parameter real G1_A3    = 0.0,
    parameter real GM_RE_A3 = 140.0e-6,
    parameter real GM_IM_A3 = 0.0,
    parameter real C1_PER_V = 0.0,
    parameter real C2_PER_V = 0.0,
    parameter real GM_PER_V = 0.0,
    parameter real V_TRIP   = 0.0,
    parameter real T_DELAY  = 5.0e-9
);

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        cs_n = 1'b1;
    logic        sclk = 1'b0;
    logic [15:0] gate_cycles = 16'd10000;
    logic        en = 1'b0;
    real         lm_scale = 1.0;
    real         vdd = VDD0;
    logic        osc_clk;
    logic        busy;
    logic        ready;
    logic        overflow;
    logic        no_clock;
    logic        sdo;

    lazosc_model #(
        .VDD0     (VDD0),
        .C1       (C1),
        .G1       (G1),
        .C2       (C2),
        .G2       (G2),
        .CF       (CF),
        .GF       (GF),
        .GM_RE    (GM_RE),
        .GM_IM    (GM_IM),
        .A1       (A1),
        .C1_A1    (C1_A1),
        .G1_A1    (G1_A1),
        .GM_RE_A1 (GM_RE_A1),
        .GM_IM_A1 (GM_IM_A1),
        .A2       (A2),
        .C1_A2    (C1_A2),
        .G1_A2    (G1_A2),
        .GM_RE_A2 (GM_RE_A2),
        .GM_IM_A2 (GM_IM_A2),
        .A3       (A3),
        .C1_A3    (C1_A3),
        .G1_A3    (G1_A3),
        .GM_RE_A3 (GM_RE_A3),
        .GM_IM_A3 (GM_IM_A3),
        .C1_PER_V (C1_PER_V),
        .C2_PER_V (C2_PER_V),
        .GM_PER_V (GM_PER_V),
        .V_TRIP   (V_TRIP),
        .T_DELAY  (T_DELAY)
    ) oscillator (
        .en       (en),
        .lm_scale (lm_scale),
        .vdd      (vdd),
        .osc_clk  (osc_clk)
    );

    lazosc_counter counter (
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

    // the records take about 200 ms, the bench about 22 ms
    initial begin
        if ($test$plusargs("records")) #500ms;
        else                           #100ms;
        $display("model bench stopped: no result in time");
        $finish;
    end

    // one gate, then the 21-bit frame through the serial port
    task automatic gate_count(output int count);
        logic [20:0] frame;
        @(negedge clk_ref) start = 1'b1;
        repeat (3) @(negedge clk_ref);
        start = 1'b0;
        wait (busy);
        wait (!busy);
        @(negedge clk_ref) cs_n = 1'b0;
        repeat (5) @(negedge clk_ref);
        for (int i = 0; i < 21; i++) begin
            #50 sclk = 1'b1;
            frame = {frame[19:0], sdo};
            #50 sclk = 1'b0;
        end
        #100 cs_n = 1'b1;
        repeat (5) @(negedge clk_ref);
        if (frame[20] || frame[19]) begin
            $display("model bench: no_clock %b, overflow %b", frame[20], frame[19]);
            count = -1;
        end else begin
            count = frame[18:0];
        end
    endtask

    // frequency from the model's own edges over 1 ms
    task automatic edge_frequency(output real frequency);
        real first;
        @(posedge osc_clk) first = $realtime;
        repeat (3600) @(posedge osc_clk);
        frequency = 3600.0 / (($realtime - first) * 1.0e-9);
    endtask

    // count against Lm, then through a supply step in the middle of the fourth 10 ms gate
    task automatic records();
        int count;
        for (int step = -6; step <= 6; step++) begin
            lm_scale = 1.0 + 0.005 * step;
            #200000;
            gate_count(count);
            $display("lm_sweep %.1f %0d", 0.5 * step, count);
        end
        lm_scale = 1.0;
        vdd = 1.7;
        #200000;
        for (int gate = 1; gate <= 7; gate++) begin
            if (gate == 4) fork
                #5_000_000 vdd = 1.9;
            join_none
            gate_count(count);
            $display("supply_step %0d %.2f %0d", gate, vdd, count);
        end
    endtask

    int   nominal;
    int   stepped;
    real  frequency;

    initial begin
        #1000 rst_n = 1'b1;
        #1000 en = 1'b1;
        #300000;

        // small-signal negative resistance at the sensor's series resonance
        $display("rneg_ohm = %.1f", oscillator.negative_resistance(2.0 * oscillator.PI * 3.6e6, 0.0, vdd));
        if (oscillator.settled == 0.0) begin
            $display("the model does not oscillate");
            $finish;
        end
        $display("amplitude_v = %.4f", oscillator.settled);
        if ($test$plusargs("records")) begin
            records();
            $finish;
        end

        edge_frequency(frequency);
        $display("f_model_hz = %.1f", frequency);

        gate_count(nominal);
        lm_scale = 1.01;
        #200000;
        gate_count(stepped);
        $display("count_10ms = %0d", nominal);
        $display("count_10ms_lm_step = %0d", stepped);
        if (nominal > 0 && stepped > 0) $display("lm_step_pct = %.4f", 100.0 * (stepped - nominal) / nominal);
        $finish;
    end

endmodule
