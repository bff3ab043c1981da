`timescale 1ps / 1ps

module counter_tb;

    localparam longint REF_PERIOD  = 1_000_000;
    localparam longint SCLK_PERIOD = 100_000;
    localparam int     FRAME_WIDTH = 21;
    localparam longint RESULT_MAX  = 2 ** 19 - 1;

    typedef enum int {
        COUNT_EXACT,
        COUNT_ZERO,
        COUNT_PARTIAL,
        COUNT_SATURATED
    } count_rule_t;

    logic        clk_ref     = 1'b0;
    logic        rst_n       = 1'b0;
    logic        start       = 1'b0;
    logic [15:0] gate_cycles = 16'd0;
    logic        cs_n        = 1'b1;
    logic        sclk        = 1'b0;
    logic        source_clk  = 1'b0;
    logic        model_clk;
    logic        model_en    = 1'b0;
    logic        use_model   = 1'b0;
    real         model_lm_scale = 1.0;
    real         model_vdd      = 1.8;

    logic osc_clk;
    logic busy;
    logic ready;
    logic overflow;
    logic no_clock;
    logic sdo;

    assign osc_clk = use_model ? model_clk : source_clk;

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

    lazosc_model model (
        .en       (model_en),
        .lm_scale (model_lm_scale),
        .vdd      (model_vdd),
        .osc_clk  (model_clk)
    );

    always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

    // check bookkeeping
    int failures = 0;
    int checks   = 0;

    task automatic check(input string name, input string what, input longint expected, input longint got);
        checks++;
        if (got == expected) begin
            $display("pass %s %s expected %0d got %0d", name, what, expected, got);
        end else begin
            failures++;
            $display("FAIL %s %s expected %0d got %0d", name, what, expected, got);
        end
    endtask

    task automatic check_band(input string name, input string what, input longint low, input longint high,
                              input longint got);
        checks++;
        if (got >= low && got <= high) begin
            $display("pass %s %s expected %0d to %0d got %0d", name, what, low, high, got);
        end else begin
            failures++;
            $display("FAIL %s %s expected %0d to %0d got %0d", name, what, low, high, got);
        end
    endtask

    // clock source; every edge time is computed from its index, so the
    // frequency is exact over any gate and rounding never accumulates
    int unsigned source_generation = 0;
    longint      source_origin;
    longint      source_frequency;
    int          source_duty;

    task automatic drive_source(input int unsigned generation, input longint origin, input longint frequency,
                                input int duty_permille);
        longint rise_time;
        longint fall_time;

        for (longint cycle = 0; ; cycle++) begin
            rise_time = origin + cycle * 64'd1_000_000_000_000 / frequency;
            fall_time = origin + (cycle * 1000 + duty_permille) * 64'd1_000_000_000 / frequency;

            #(rise_time - $time);
            if (generation != source_generation) return;
            source_clk = 1'b1;

            #(fall_time - $time);
            if (generation != source_generation) return;
            source_clk = 1'b0;
        end
    endtask

    task automatic start_source(input longint origin, input longint frequency, input int duty_permille);
        source_generation++;
        source_origin    = origin;
        source_frequency = frequency;
        source_duty      = duty_permille;
        fork
            drive_source(source_generation, source_origin, source_frequency, source_duty);
        join_none
    endtask

    task automatic stop_source();
        source_generation++;
    endtask

    // resume at once at the same frequency and duty; the level it stopped at is kept
    task automatic pause_source(input longint duration);
        stop_source();
        #(duration);
        start_source($time, source_frequency, source_duty);
    endtask

    task automatic next_ref_edge(output longint edge_time);
        @(posedge clk_ref);
        edge_time = $time;
    endtask

    // edges that the source produced while the gate was high, sampled as the
    // counter samples them
    longint rise_tally;
    longint fall_tally;
    int     gate_opens;
    longint gate_open_time;
    longint gate_close_time;
    longint ready_rise_time;

    always @(posedge osc_clk) if (dut.gate === 1'b1) rise_tally++;
    always @(negedge osc_clk) if (dut.gate === 1'b1) fall_tally++;

    always @(posedge dut.gate) begin
        gate_opens++;
        gate_open_time = $time;
    end

    always @(negedge dut.gate) gate_close_time = $time;
    always @(posedge ready)    ready_rise_time = $time;

    task automatic clear_tally();
        rise_tally      = 0;
        fall_tally      = 0;
        gate_opens      = 0;
        gate_open_time  = 0;
        gate_close_time = 0;
    endtask

    // host side
    task automatic pulse_start(input logic [15:0] cycles);
        @(negedge clk_ref);
        gate_cycles = cycles;
        start       = 1'b1;
        repeat (2) @(negedge clk_ref);
        start = 1'b0;
    endtask

    task automatic shift_frame(output logic [FRAME_WIDTH-1:0] frame);
        for (int position = FRAME_WIDTH - 1; position >= 0; position--) begin
            #(SCLK_PERIOD / 2) sclk = 1'b1;
            frame[position] = sdo;
            #(SCLK_PERIOD / 2) sclk = 1'b0;
        end
    endtask

    // cs_n is raised at the end and kept high for the minimum of 4 clk_ref cycles
    task automatic read_frame(output logic [FRAME_WIDTH-1:0] frame);
        cs_n = 1'b0;
        #(4 * REF_PERIOD);
        shift_frame(frame);
        #(SCLK_PERIOD / 2) cs_n = 1'b1;
        #(4 * REF_PERIOD);
    endtask

    // one gate from the start pulse to the latch, with the port checks
    task automatic run_gate(input string name, input logic [15:0] cycles, input logic expect_no_clock,
                            input logic expect_overflow, input count_rule_t rule);
        bit seen;

        clear_tally();
        pulse_start(cycles);

        seen = 0;
        repeat (8) begin
            if (!seen) begin
                @(negedge clk_ref);
                seen = busy;
            end
        end
        check(name, "busy_rose", 1, seen);
        check(name, "ready_cleared_by_start", 0, ready);

        seen = 0;
        for (longint cycle = 0; cycle < longint'(cycles) + 40 && !seen; cycle++) begin
            @(negedge clk_ref);
            seen = ready;
        end
        check(name, "ready_rose", 1, seen);
        check(name, "busy_fell", 0, busy);
        check(name, "no_clock", expect_no_clock, no_clock);
        check(name, "overflow", expect_overflow, overflow);

        if (rule == COUNT_ZERO) begin
            check(name, "gate_opens", 0, gate_opens);
        end else begin
            check(name, "gate_opens", 1, gate_opens);
            check(name, "gate_length_ns", longint'(cycles) * 1000, (gate_close_time - gate_open_time) / 1000);
        end
    endtask

    task automatic check_count(input string name, input logic [FRAME_WIDTH-1:0] frame,
                               input logic expect_no_clock, input logic expect_overflow, input count_rule_t rule);
        longint tally;

        tally = rise_tally + fall_tally;
        check(name, "frame_no_clock", expect_no_clock, frame[FRAME_WIDTH-1]);
        check(name, "frame_overflow", expect_overflow, frame[FRAME_WIDTH-2]);
        case (rule)
            COUNT_EXACT:     check(name, "count", tally, frame[FRAME_WIDTH-3:0]);
            COUNT_ZERO:      check(name, "count", 0, frame[FRAME_WIDTH-3:0]);
            COUNT_SATURATED: check(name, "count", RESULT_MAX, frame[FRAME_WIDTH-3:0]);
            // the last two edges of each polarity are still in the gate synchronisers
            COUNT_PARTIAL:   check_band(name, "count", tally - 4, tally, frame[FRAME_WIDTH-3:0]);
        endcase
    endtask

    task automatic measure(input string name, input logic [15:0] cycles, input logic expect_no_clock,
                           input logic expect_overflow, input count_rule_t rule,
                           output logic [FRAME_WIDTH-1:0] frame);
        run_gate(name, cycles, expect_no_clock, expect_overflow, rule);
        read_frame(frame);
        check_count(name, frame, expect_no_clock, expect_overflow, rule);
        check(name, "ready_cleared_by_read", 0, ready);
    endtask

    // rising plus falling edges in the gate against 2 f T; for duties of 45% to 55%
    // they differ by at most one unless the fraction of f T lies between 0.45 and 0.55
    task automatic check_rate(input string name, input longint frequency, input logic [15:0] cycles);
        longint tally;
        longint twice_f_t_scaled;

        tally           = rise_tally + fall_tally;
        twice_f_t_scaled = frequency * longint'(cycles);
        checks++;
        if (tally * 500_000 >= twice_f_t_scaled - 500_000 && tally * 500_000 <= twice_f_t_scaled + 500_000) begin
            $display("pass %s edges_in_gate expected %0.2f plus or minus 1 got %0d", name,
                     real'(twice_f_t_scaled) / 500_000.0, tally);
        end else begin
            failures++;
            $display("FAIL %s edges_in_gate expected %0.2f plus or minus 1 got %0d", name,
                     real'(twice_f_t_scaled) / 500_000.0, tally);
        end
    endtask

    // a running source at a chosen phase against clk_ref, then one gate
    task automatic measure_source(input string name, input longint frequency, input int duty_permille,
                                  input int phase_eighths, input logic [15:0] cycles,
                                  output logic [FRAME_WIDTH-1:0] frame);
        longint edge_time;

        next_ref_edge(edge_time);
        start_source(edge_time + phase_eighths * 64'd1_000_000_000_000 / (8 * frequency), frequency, duty_permille);
        repeat (3) @(negedge clk_ref);
        measure(name, cycles, 1'b0, 1'b0, COUNT_EXACT, frame);
        check_rate(name, frequency, cycles);
    endtask

    logic [FRAME_WIDTH-1:0] frame;
    logic [FRAME_WIDTH-1:0] first_frame;
    logic [FRAME_WIDTH-1:0] second_frame;
    longint                 figure_1ms;
    longint                 figure_10ms;
    longint                 figure_50ms;

    longint fraction_frequency[3] = '{3_600_000, 3_600_000, 3_602_500};
    int     fraction_cycles[3]    = '{7, 13, 100};
    int     duty_points[3]        = '{450, 500, 550};

    initial begin
        #(1_000_000 * REF_PERIOD);
        $display("counter bench: watchdog expired at %0t", $time);
        $fatal(1);
    end

    initial begin
        longint      edge_time;
        longint      cs_fall_time;
        longint      cs_rise_time;
        longint      tally;
        string       name;
        bit          seen;

        // reset held from time zero, released between clk_ref edges
        #(5 * REF_PERIOD + 200_000) rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);

        // osc_clk absent since power-up
        measure("absent", 10, 1'b1, 1'b0, COUNT_ZERO, frame);

        // the three figures, exact 3.6 MHz
        measure_source("count_1ms", 3_600_000, 500, 3, 1000, frame);
        figure_1ms = frame[FRAME_WIDTH-3:0];
        measure_source("count_10ms", 3_600_000, 500, 5, 10000, frame);
        figure_10ms = frame[FRAME_WIDTH-3:0];
        measure_source("count_50ms", 3_600_000, 500, 1, 50000, frame);
        figure_50ms = frame[FRAME_WIDTH-3:0];

        // f T with a fraction, over eight phases and the duty extremes
        foreach (fraction_frequency[point])
            foreach (duty_points[duty])
                for (int phase = 0; phase < 8; phase++) begin
                    name = $sformatf("fraction_%0dhz_%0dcycles_duty%0d_phase%0d", fraction_frequency[point],
                                     fraction_cycles[point], duty_points[duty] / 10, phase);
                    measure_source(name, fraction_frequency[point], duty_points[duty], phase,
                                   16'(fraction_cycles[point]), frame);
                end

        // ends of the supported range
        foreach (duty_points[duty]) begin
            measure_source($sformatf("range_3mhz_duty%0d", duty_points[duty] / 10), 3_000_000,
                           duty_points[duty], 2, 1000, frame);
            measure_source($sformatf("range_7mhz_duty%0d", duty_points[duty] / 10), 7_000_000,
                           duty_points[duty], 6, 1000, frame);
        end
        for (int phase = 0; phase < 8; phase += 2) begin
            measure_source($sformatf("range_3002500hz_phase%0d", phase), 3_002_500, 500, phase, 100, frame);
            measure_source($sformatf("range_6997500hz_phase%0d", phase), 6_997_500, 500, phase, 100, frame);
        end

        // longest gate at 5 MHz: both counters carry and the result saturates
        next_ref_edge(edge_time);
        start_source(edge_time + 70_000, 5_000_000, 500);
        repeat (3) @(negedge clk_ref);
        measure("overflow_5mhz_65535cycles", 16'hffff, 1'b0, 1'b1, COUNT_SATURATED, frame);
        check_rate("overflow_5mhz_65535cycles", 5_000_000, 16'hffff);

        // a clean gate after the overflow clears the flag
        measure_source("after_overflow", 3_600_000, 500, 4, 100, frame);

        // osc_clk stopped high before the start; the old count must not come back
        stop_source();
        source_clk = 1'b1;
        repeat (5) @(negedge clk_ref);
        measure("stopped_high", 100, 1'b1, 1'b0, COUNT_ZERO, frame);

        // osc_clk stops for good inside the gate
        next_ref_edge(edge_time);
        start_source(edge_time + 90_000, 3_600_000, 500);
        repeat (3) @(negedge clk_ref);
        fork
            begin
                @(posedge dut.gate);
                #(40 * REF_PERIOD + 30_000);
                stop_source();
            end
        join_none
        measure("stopped_in_gate", 100, 1'b1, 1'b0, COUNT_PARTIAL, frame);

        // osc_clk starts late, inside and beyond the 8 clk_ref cycles after the start
        stop_source();
        source_clk = 1'b0;
        repeat (5) @(negedge clk_ref);
        fork
            begin
                @(posedge busy);
                #(4 * REF_PERIOD + 130_000);
                start_source($time, 3_600_000, 500);
            end
        join_none
        measure("late_4us", 100, 1'b0, 1'b0, COUNT_EXACT, frame);
        check_rate("late_4us", 3_600_000, 100);

        stop_source();
        source_clk = 1'b0;
        repeat (5) @(negedge clk_ref);
        fork
            begin
                @(posedge busy);
                #(12 * REF_PERIOD + 130_000);
                start_source($time, 3_600_000, 500);
            end
        join_none
        measure("late_12us", 100, 1'b1, 1'b0, COUNT_ZERO, frame);

        // pauses inside the gate, shorter and longer than the stall limit
        next_ref_edge(edge_time);
        start_source(edge_time + 40_000, 3_600_000, 500);
        repeat (3) @(negedge clk_ref);
        fork
            begin
                @(posedge dut.gate);
                #(30 * REF_PERIOD + 210_000);
                pause_source(REF_PERIOD);
            end
        join_none
        measure("pause_1us", 100, 1'b0, 1'b0, COUNT_EXACT, frame);

        fork
            begin
                @(posedge dut.gate);
                #(30 * REF_PERIOD + 210_000);
                pause_source(8 * REF_PERIOD);
            end
        join_none
        measure("pause_8us", 100, 1'b1, 1'b0, COUNT_EXACT, frame);

        // a gate that ends during a read: the read in progress keeps the old
        // result, and the next one, after cs_n is high for 4 cycles, has the new
        next_ref_edge(edge_time);
        start_source(edge_time + 110_000, 3_600_000, 500);
        repeat (3) @(negedge clk_ref);
        measure("read_at_gate_end_before", 100, 1'b0, 1'b0, COUNT_EXACT, first_frame);

        clear_tally();
        pulse_start(20);
        @(posedge dut.gate);
        check("read_at_gate_end", "busy", 1, busy);
        #(17 * REF_PERIOD + 500_000);
        cs_fall_time = $time;
        cs_n = 1'b0;
        #(4 * REF_PERIOD);
        shift_frame(frame);
        #(SCLK_PERIOD / 2) cs_n = 1'b1;
        cs_rise_time = $time;
        check_band("read_at_gate_end", "latch_after_cs_fall_ns", 4 * REF_PERIOD / 1000,
                   (cs_rise_time - cs_fall_time) / 1000, (ready_rise_time - cs_fall_time) / 1000);
        check("read_at_gate_end", "first_read", first_frame, frame);
        check("read_at_gate_end", "ready_after_first_read", 1, ready);
        check("read_at_gate_end", "busy_fell", 0, busy);
        check("read_at_gate_end", "no_clock", 0, no_clock);
        check("read_at_gate_end", "overflow", 0, overflow);
        #(4 * REF_PERIOD);
        read_frame(second_frame);
        check_count("read_at_gate_end", second_frame, 1'b0, 1'b0, COUNT_EXACT);
        check_rate("read_at_gate_end", 3_600_000, 20);

        // back-to-back reads, cs_n high for exactly 4 clk_ref cycles each time
        for (int read = 0; read < 3; read++) begin
            read_frame(frame);
            check("back_to_back", $sformatf("read%0d", read), second_frame, frame);
        end

        // a start while cs_n is low: the read in progress keeps the old result,
        // and the new one is latched with cs_n still low
        clear_tally();
        fork
            begin
                #(REF_PERIOD);
                pulse_start(50);
            end
        join_none
        cs_n = 1'b0;
        #(4 * REF_PERIOD);
        shift_frame(frame);
        check("start_cs_low", "read_in_progress", second_frame, frame);
        check("start_cs_low", "busy", 1, busy);
        seen = 0;
        for (int cycle = 0; cycle < 90 && !seen; cycle++) begin
            @(negedge clk_ref);
            seen = ready;
        end
        check("start_cs_low", "ready_rose_cs_low", 1, seen && cs_n == 1'b0);
        check("start_cs_low", "busy_fell", 0, busy);
        check("start_cs_low", "no_clock", 0, no_clock);
        check("start_cs_low", "overflow", 0, overflow);
        #(SCLK_PERIOD / 2) cs_n = 1'b1;
        #(4 * REF_PERIOD);
        read_frame(frame);
        check_count("start_cs_low", frame, 1'b0, 1'b0, COUNT_EXACT);
        check_rate("start_cs_low", 3_600_000, 50);

        // gate_cycles of 0: busy never rises and the last result stays
        run_gate("zero_before", 30, 1'b0, 1'b0, COUNT_EXACT);
        pulse_start(0);
        seen = 0;
        repeat (20) begin
            @(negedge clk_ref);
            seen |= busy;
        end
        check("zero_cycles", "busy_never_rose", 0, seen);
        check("zero_cycles", "ready_kept", 1, ready);
        check("zero_cycles", "gate_opens", 1, gate_opens);
        read_frame(frame);
        check_count("zero_cycles", frame, 1'b0, 1'b0, COUNT_EXACT);
        check_rate("zero_cycles", 3_600_000, 30);

        // the oscillator model, at its own frequency after its start-up
        stop_source();
        source_clk = 1'b0;
        use_model = 1'b1;
        model_en  = 1'b1;
        #(200 * REF_PERIOD);
        measure("model", 1000, 1'b0, 1'b0, COUNT_EXACT, frame);
        tally = rise_tally + fall_tally;
        check_band("model", "frequency_khz", 3000, 7000, tally / 2);
        model_en  = 1'b0;
        use_model = 1'b0;

        $display("count_1ms = %0d", figure_1ms);
        $display("count_10ms = %0d", figure_10ms);
        $display("count_50ms = %0d", figure_50ms);
        $display("%0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
