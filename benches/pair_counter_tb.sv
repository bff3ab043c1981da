`timescale 1ps / 1ps

module pair_counter_tb;

    localparam longint REF_PERIOD    = 1_000_000;
    localparam longint SCLK_PERIOD   = 100_000;
    localparam int     CHANNEL_WIDTH = 26;
    localparam int     FRAME_WIDTH   = 2 * CHANNEL_WIDTH;
    localparam longint RESULT_MAX    = 2 ** 24 - 1;

    // channel indices, chosen so that a two-bit literal reads A then B, as the frame does
    localparam int A = 1;
    localparam int B = 0;

    typedef enum int {
        COUNT_EXACT,
        COUNT_ZERO,
        COUNT_PARTIAL,
        COUNT_SATURATED
    } count_rule_t;

    logic        clk_ref     = 1'b0;
    logic        rst_n       = 1'b0;
    logic        start       = 1'b0;
    logic [19:0] gate_cycles = 20'd0;
    logic        cs_n        = 1'b1;
    logic        sclk        = 1'b0;
    logic [1:0]  source      = 2'b00;

    // an absent input is left undriven; both are absent from power-up
    logic [1:0] absent = 2'b11;

    logic osc_clk_a;
    logic osc_clk_b;
    logic busy;
    logic ready;
    logic overflow_a;
    logic no_clock_a;
    logic overflow_b;
    logic no_clock_b;
    logic sdo;

    assign osc_clk_a = absent[A] ? 1'bz : source[A];
    assign osc_clk_b = absent[B] ? 1'bz : source[B];

    lazosc_pair_counter dut (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .osc_clk_a   (osc_clk_a),
        .osc_clk_b   (osc_clk_b),
        .start       (start),
        .gate_cycles (gate_cycles),
        .busy        (busy),
        .ready       (ready),
        .overflow_a  (overflow_a),
        .no_clock_a  (no_clock_a),
        .overflow_b  (overflow_b),
        .no_clock_b  (no_clock_b),
        .cs_n        (cs_n),
        .sclk        (sclk),
        .sdo         (sdo)
    );

    always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

    logic [1:0] gate;
    logic [1:0] no_clock;
    logic [1:0] overflow;

    assign gate     = {dut.gate_a, dut.gate_b};
    assign no_clock = {no_clock_a, no_clock_b};
    assign overflow = {overflow_a, overflow_b};

    function automatic string label(input int channel);
        return channel == A ? "a" : "b";
    endfunction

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

    // clock sources; every edge time is computed from its index, so the frequency is
    // exact over a 1 s gate and rounding never accumulates. Each source tallies the
    // edges that it makes while its channel's gate is high, so that no other process
    // wakes on the 14 million edges of a 1 s gate at 7 MHz.
    int unsigned generation[2] = '{0, 0};
    longint      source_frequency[2];
    int          source_duty[2];
    longint      rise_tally[2];
    longint      fall_tally[2];

    task automatic drive_source(input int channel, input int unsigned run, input longint origin,
                                input longint frequency, input int duty_permille);
        longint whole;
        longint part;
        longint rise_time;
        longint fall_time;

        // edge time in ps from thousandths of a cycle, split so that nothing overflows
        whole = 64'd1_000_000_000 / frequency;
        part  = 64'd1_000_000_000 % frequency;
        for (longint thousandths = 0; ; thousandths += 1000) begin
            rise_time = origin + thousandths * whole + thousandths * part / frequency;
            fall_time = origin + (thousandths + duty_permille) * whole
                        + (thousandths + duty_permille) * part / frequency;

            // a source resumed at the level it stopped at makes no edge there
            #(rise_time - $time);
            if (run != generation[channel]) return;
            if (source[channel] !== 1'b1 && gate[channel] === 1'b1) rise_tally[channel]++;
            source[channel] = 1'b1;

            #(fall_time - $time);
            if (run != generation[channel]) return;
            if (source[channel] !== 1'b0 && gate[channel] === 1'b1) fall_tally[channel]++;
            source[channel] = 1'b0;
        end
    endtask

    task automatic start_source(input int channel, input longint origin, input longint frequency,
                                input int duty_permille);
        int unsigned run;

        generation[channel]++;
        run = generation[channel];
        absent[channel]           = 1'b0;
        source_frequency[channel] = frequency;
        source_duty[channel]      = duty_permille;
        // the forked source reads its arguments when it first runs, so it must run
        // before this task returns and its variables are gone
        fork
            drive_source(channel, run, origin, frequency, duty_permille);
        join_none
        #0;
    endtask

    task automatic stop_source(input int channel);
        generation[channel]++;
    endtask

    // resume at once at the same frequency and duty; the level it stopped at is kept
    task automatic pause_source(input int channel, input longint duration);
        stop_source(channel);
        #(duration);
        start_source(channel, $time, source_frequency[channel], source_duty[channel]);
    endtask

    task automatic remove_source(input int channel);
        stop_source(channel);
        absent[channel] = 1'b1;
    endtask

    task automatic next_ref_edge(output longint edge_time);
        @(posedge clk_ref);
        edge_time = $time;
    endtask

    int     gate_opens[2];
    longint gate_open_time[2];
    longint gate_close_time[2];
    longint ready_rise_time;

    always @(posedge dut.gate_a) begin
        gate_opens[A]++;
        gate_open_time[A] = $time;
    end

    always @(posedge dut.gate_b) begin
        gate_opens[B]++;
        gate_open_time[B] = $time;
    end

    always @(negedge dut.gate_a) gate_close_time[A] = $time;
    always @(negedge dut.gate_b) gate_close_time[B] = $time;
    always @(posedge ready)      ready_rise_time = $time;

    task automatic clear_tally();
        for (int channel = 0; channel < 2; channel++) begin
            rise_tally[channel]      = 0;
            fall_tally[channel]      = 0;
            gate_opens[channel]      = 0;
            gate_open_time[channel]  = 0;
            gate_close_time[channel] = 0;
        end
    endtask

    // host side
    task automatic pulse_start(input logic [19:0] cycles);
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

    function automatic logic [CHANNEL_WIDTH-1:0] field(input logic [FRAME_WIDTH-1:0] frame, input int channel);
        return frame[channel * CHANNEL_WIDTH +: CHANNEL_WIDTH];
    endfunction

    function automatic longint count_of(input logic [FRAME_WIDTH-1:0] frame, input int channel);
        logic [CHANNEL_WIDTH-1:0] bits;

        bits = field(frame, channel);
        return bits[CHANNEL_WIDTH-3:0];
    endfunction

    // one gate from the start pulse to the latch, with the port checks
    task automatic run_gate(input string name, input logic [19:0] cycles, input logic [1:0] expect_no_clock,
                            input logic [1:0] expect_overflow, input count_rule_t rule_a,
                            input count_rule_t rule_b);
        bit          seen;
        count_rule_t rule;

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

        for (int channel = 1; channel >= 0; channel--) begin
            rule = channel == A ? rule_a : rule_b;
            check(name, {"no_clock_", label(channel)}, expect_no_clock[channel], no_clock[channel]);
            check(name, {"overflow_", label(channel)}, expect_overflow[channel], overflow[channel]);
            if (rule == COUNT_ZERO) begin
                check(name, {"gate_opens_", label(channel)}, 0, gate_opens[channel]);
            end else begin
                check(name, {"gate_opens_", label(channel)}, 1, gate_opens[channel]);
                check(name, {"gate_length_ns_", label(channel)}, longint'(cycles) * 1000,
                      (gate_close_time[channel] - gate_open_time[channel]) / 1000);
            end
        end

        // both channels on one gate
        if (rule_a != COUNT_ZERO && rule_b != COUNT_ZERO) begin
            check(name, "gates_open_together", gate_open_time[A], gate_open_time[B]);
            check(name, "gates_close_together", gate_close_time[A], gate_close_time[B]);
        end
    endtask

    task automatic check_count(input string name, input logic [FRAME_WIDTH-1:0] frame,
                               input logic [1:0] expect_no_clock, input logic [1:0] expect_overflow,
                               input count_rule_t rule_a, input count_rule_t rule_b);
        longint                   tally;
        logic [CHANNEL_WIDTH-1:0] bits;
        count_rule_t              rule;
        string                    side;

        for (int channel = 1; channel >= 0; channel--) begin
            tally = rise_tally[channel] + fall_tally[channel];
            bits  = field(frame, channel);
            rule  = channel == A ? rule_a : rule_b;
            side  = label(channel);
            check(name, {"frame_no_clock_", side}, expect_no_clock[channel], bits[CHANNEL_WIDTH-1]);
            check(name, {"frame_overflow_", side}, expect_overflow[channel], bits[CHANNEL_WIDTH-2]);
            case (rule)
                COUNT_EXACT:     check(name, {"count_", side}, tally, bits[CHANNEL_WIDTH-3:0]);
                COUNT_ZERO:      check(name, {"count_", side}, 0, bits[CHANNEL_WIDTH-3:0]);
                COUNT_SATURATED: check(name, {"count_", side}, RESULT_MAX, bits[CHANNEL_WIDTH-3:0]);
                // the last two edges of each polarity are still in the gate synchronisers
                COUNT_PARTIAL:   check_band(name, {"count_", side}, tally - 4, tally, bits[CHANNEL_WIDTH-3:0]);
            endcase
        end
    endtask

    task automatic measure(input string name, input logic [19:0] cycles, input logic [1:0] expect_no_clock,
                           input logic [1:0] expect_overflow, input count_rule_t rule_a, input count_rule_t rule_b,
                           output logic [FRAME_WIDTH-1:0] frame);
        run_gate(name, cycles, expect_no_clock, expect_overflow, rule_a, rule_b);
        read_frame(frame);
        check_count(name, frame, expect_no_clock, expect_overflow, rule_a, rule_b);
        check(name, "ready_cleared_by_read", 0, ready);
    endtask

    // rising plus falling edges in the gate against 2 f T; for duties of 45% to 55%
    // they differ by at most one unless the fraction of f T lies between 0.45 and 0.55
    task automatic check_rate(input string name, input int channel, input logic [19:0] cycles);
        longint tally;
        longint twice_f_t_scaled;
        string  what;

        tally            = rise_tally[channel] + fall_tally[channel];
        twice_f_t_scaled = source_frequency[channel] * longint'(cycles);
        what             = {"edges_in_gate_", label(channel)};
        checks++;
        if (tally * 500_000 >= twice_f_t_scaled - 500_000 && tally * 500_000 <= twice_f_t_scaled + 500_000) begin
            $display("pass %s %s expected %0.2f plus or minus 1 got %0d", name, what,
                     real'(twice_f_t_scaled) / 500_000.0, tally);
        end else begin
            failures++;
            $display("FAIL %s %s expected %0.2f plus or minus 1 got %0d", name, what,
                     real'(twice_f_t_scaled) / 500_000.0, tally);
        end
    endtask

    // both sources running at chosen phases against clk_ref, then one gate
    task automatic measure_pair(input string name, input longint frequency_a, input longint frequency_b,
                                input int duty_a, input int duty_b, input int phase_a, input int phase_b,
                                input logic [19:0] cycles, output logic [FRAME_WIDTH-1:0] frame);
        longint edge_time;

        next_ref_edge(edge_time);
        start_source(A, edge_time + phase_a * 64'd1_000_000_000_000 / (8 * frequency_a), frequency_a, duty_a);
        start_source(B, edge_time + phase_b * 64'd1_000_000_000_000 / (8 * frequency_b), frequency_b, duty_b);
        repeat (3) @(negedge clk_ref);
        measure(name, cycles, 2'b00, 2'b00, COUNT_EXACT, COUNT_EXACT, frame);
        check_rate(name, A, cycles);
        check_rate(name, B, cycles);
    endtask

    // one source running at a chosen phase, the other channel left as it is
    task automatic run_source(input int channel, input longint frequency, input int phase_eighths);
        longint edge_time;

        next_ref_edge(edge_time);
        start_source(channel, edge_time + phase_eighths * 64'd1_000_000_000_000 / (8 * frequency), frequency,
                     500);
        repeat (3) @(negedge clk_ref);
    endtask

    logic [FRAME_WIDTH-1:0] frame;
    logic [FRAME_WIDTH-1:0] first_frame;
    logic [FRAME_WIDTH-1:0] second_frame;
    longint                 figure_a[5];
    longint                 figure_b[5];

    // 3.6 MHz on A and 100 ppm less on B
    localparam longint EXACT_A = 3_600_000;
    localparam longint EXACT_B = 3_599_640;

    string  exact_names[4]  = '{"1ms", "10ms", "50ms", "1s"};
    int     exact_cycles[4] = '{1_000, 10_000, 50_000, 1_000_000};
    longint fraction_a[3]   = '{3_600_000, 3_602_500, 3_602_500};
    longint fraction_b[3]   = '{3_602_500, 3_600_000, 3_599_640};
    int     fraction_cycles[3] = '{7, 13, 100};
    int     duty_points[3]  = '{450, 500, 550};

    initial begin
        #(4_000_000 * REF_PERIOD);
        $display("pair counter bench: watchdog expired at %0t", $time);
        $fatal(1);
    end

    initial begin
        longint edge_time;
        longint cs_fall_time;
        longint cs_rise_time;
        string  name;
        bit     seen;

        // reset held from time zero, released between clk_ref edges
        #(5 * REF_PERIOD + 200_000) rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);

        // inputs absent since power-up, both, then each side while the other runs
        measure("absent_both", 10, 2'b11, 2'b00, COUNT_ZERO, COUNT_ZERO, frame);
        run_source(B, 3_600_000, 3);
        measure("absent_a", 100, 2'b10, 2'b00, COUNT_ZERO, COUNT_EXACT, frame);
        check_rate("absent_a", B, 100);
        remove_source(B);
        run_source(A, 3_602_500, 5);
        measure("absent_b", 100, 2'b01, 2'b00, COUNT_EXACT, COUNT_ZERO, frame);
        check_rate("absent_b", A, 100);

        // the figures, exact inputs on both channels
        foreach (exact_names[point]) begin
            name = {"count_", exact_names[point]};
            measure_pair(name, EXACT_A, EXACT_B, 500, 500, point + 3, point, 20'(exact_cycles[point]), frame);
            figure_a[point] = count_of(frame, A);
            figure_b[point] = count_of(frame, B);
        end

        // f T with a fraction on both channels, over eight phases and the duty extremes
        foreach (fraction_a[point])
            foreach (duty_points[duty])
                for (int phase = 0; phase < 8; phase++) begin
                    name = $sformatf("fraction_%0dhz_%0dhz_%0dcycles_duty%0d_phase%0d", fraction_a[point],
                                     fraction_b[point], fraction_cycles[point], duty_points[duty] / 10, phase);
                    measure_pair(name, fraction_a[point], fraction_b[point], duty_points[duty],
                                 1000 - duty_points[duty], phase, (3 * phase + 1) % 8, 20'(fraction_cycles[point]),
                                 frame);
                end

        // ends of the supported range, each on either side
        foreach (duty_points[duty]) begin
            measure_pair($sformatf("range_3mhz_7mhz_duty%0d", duty_points[duty] / 10), 3_000_000, 7_000_000,
                         duty_points[duty], duty_points[duty], 2, 6, 1000, frame);
            measure_pair($sformatf("range_7mhz_3mhz_duty%0d", duty_points[duty] / 10), 7_000_000, 3_000_000,
                         duty_points[duty], duty_points[duty], 6, 2, 1000, frame);
        end

        // 7 MHz over 1 s: the sums carry into their top bit, and nothing overflows
        measure_pair("carry_7mhz_1s", 7_000_000, 6_999_300, 500, 500, 1, 4, 20'd1_000_000, frame);
        figure_a[4] = count_of(frame, A);
        figure_b[4] = count_of(frame, B);

        // the longest gate: no supported frequency carries out of 23 bits in it, so A
        // runs at 8.5 MHz, where no heartbeat level spans two clk_ref samples and so
        // no stall is seen, and only A overflows and saturates
        next_ref_edge(edge_time);
        start_source(A, edge_time + 70_000, 8_500_000, 500);
        start_source(B, edge_time + 210_000, EXACT_A, 500);
        repeat (3) @(negedge clk_ref);
        measure("overflow_a_1048575cycles", 20'hfffff, 2'b00, 2'b10, COUNT_SATURATED, COUNT_EXACT, frame);
        check_rate("overflow_a_1048575cycles", A, 20'hfffff);
        check_rate("overflow_a_1048575cycles", B, 20'hfffff);

        // a clean gate after the overflow clears the flag
        measure_pair("after_overflow", EXACT_A, EXACT_B, 500, 500, 4, 1, 100, frame);

        // an input stopped high or low before the start; its old count must not
        // come back, and the other channel still counts
        stop_source(A);
        source[A] = 1'b1;
        repeat (5) @(negedge clk_ref);
        measure("stopped_high_a", 100, 2'b10, 2'b00, COUNT_ZERO, COUNT_EXACT, frame);
        check_rate("stopped_high_a", B, 100);

        run_source(A, EXACT_A, 2);
        stop_source(B);
        source[B] = 1'b0;
        repeat (5) @(negedge clk_ref);
        measure("stopped_low_b", 100, 2'b01, 2'b00, COUNT_EXACT, COUNT_ZERO, frame);
        check_rate("stopped_low_b", A, 100);

        // B stops for good inside the gate
        run_source(B, EXACT_B, 6);
        fork
            begin
                @(posedge dut.gate_b);
                #(40 * REF_PERIOD + 30_000);
                stop_source(B);
            end
        join_none
        measure("stopped_in_gate_b", 100, 2'b01, 2'b00, COUNT_EXACT, COUNT_PARTIAL, frame);
        check_rate("stopped_in_gate_b", A, 100);

        // A starts late, inside and beyond the 8 clk_ref cycles after the start
        run_source(B, EXACT_B, 6);
        stop_source(A);
        source[A] = 1'b0;
        repeat (5) @(negedge clk_ref);
        fork
            begin
                @(posedge busy);
                #(4 * REF_PERIOD + 130_000);
                start_source(A, $time, EXACT_A, 500);
            end
        join_none
        measure("late_4us_a", 100, 2'b00, 2'b00, COUNT_EXACT, COUNT_EXACT, frame);
        check_rate("late_4us_a", A, 100);
        check_rate("late_4us_a", B, 100);

        stop_source(A);
        source[A] = 1'b0;
        repeat (5) @(negedge clk_ref);
        fork
            begin
                @(posedge busy);
                #(12 * REF_PERIOD + 130_000);
                start_source(A, $time, EXACT_A, 500);
            end
        join_none
        measure("late_12us_a", 100, 2'b10, 2'b00, COUNT_ZERO, COUNT_EXACT, frame);
        check_rate("late_12us_a", B, 100);

        // pauses inside the gate, shorter and longer than the stall limit, one side each
        fork
            begin
                @(posedge dut.gate_a);
                #(30 * REF_PERIOD + 210_000);
                pause_source(A, REF_PERIOD);
            end
        join_none
        measure("pause_1us_a", 100, 2'b00, 2'b00, COUNT_EXACT, COUNT_EXACT, frame);

        fork
            begin
                @(posedge dut.gate_b);
                #(30 * REF_PERIOD + 210_000);
                pause_source(B, 8 * REF_PERIOD);
            end
        join_none
        measure("pause_8us_b", 100, 2'b01, 2'b00, COUNT_EXACT, COUNT_EXACT, frame);

        fork
            begin
                @(posedge dut.gate_a);
                #(30 * REF_PERIOD + 210_000);
                pause_source(A, 8 * REF_PERIOD);
            end
        join_none
        measure("pause_8us_a", 100, 2'b10, 2'b00, COUNT_EXACT, COUNT_EXACT, frame);

        // a gate that ends during a read: the read in progress keeps the whole old
        // frame, and the next one, after cs_n is high for 4 cycles, has the new
        measure_pair("read_at_gate_end_before", EXACT_A, EXACT_B, 500, 500, 5, 2, 100, first_frame);

        clear_tally();
        pulse_start(20);
        @(posedge dut.gate_a);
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
        check_count("read_at_gate_end", second_frame, 2'b00, 2'b00, COUNT_EXACT, COUNT_EXACT);
        check_rate("read_at_gate_end", A, 20);
        check_rate("read_at_gate_end", B, 20);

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
        check_count("start_cs_low", frame, 2'b00, 2'b00, COUNT_EXACT, COUNT_EXACT);
        check_rate("start_cs_low", A, 50);
        check_rate("start_cs_low", B, 50);

        // gate_cycles of 0: busy never rises and the last result stays
        run_gate("zero_before", 30, 2'b00, 2'b00, COUNT_EXACT, COUNT_EXACT);
        pulse_start(0);
        seen = 0;
        repeat (20) begin
            @(negedge clk_ref);
            seen |= busy;
        end
        check("zero_cycles", "busy_never_rose", 0, seen);
        check("zero_cycles", "ready_kept", 1, ready);
        check("zero_cycles", "gate_opens_a", 1, gate_opens[A]);
        check("zero_cycles", "gate_opens_b", 1, gate_opens[B]);
        read_frame(frame);
        check_count("zero_cycles", frame, 2'b00, 2'b00, COUNT_EXACT, COUNT_EXACT);
        check_rate("zero_cycles", A, 30);
        check_rate("zero_cycles", B, 30);

        foreach (exact_names[point]) begin
            $display("pair_count_%s_a = %0d", exact_names[point], figure_a[point]);
            $display("pair_count_%s_b = %0d", exact_names[point], figure_b[point]);
        end
        $display("pair_count_7mhz_1s_a = %0d", figure_a[4]);
        $display("pair_count_7mhz_1s_b = %0d", figure_b[4]);
        $display("%0d pair checks, %0d failed", checks, failures);
        $display("pair_failures = %0d", failures);
        $finish;
    end

endmodule
