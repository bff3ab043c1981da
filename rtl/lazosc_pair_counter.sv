`timescale 1ns / 1ps

module lazosc_pair_counter (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        osc_clk_a,
    input  logic        osc_clk_b,
    input  logic        start,
    input  logic [19:0] gate_cycles,
    output logic        busy,
    output logic        ready,
    output logic        overflow_a,
    output logic        no_clock_a,
    output logic        overflow_b,
    output logic        no_clock_b,
    input  logic        cs_n,
    input  logic        sclk,
    output logic        sdo
);

    localparam int COUNT_WIDTH = 23;
    localparam int RESULT_WIDTH = COUNT_WIDTH + 1;
    localparam int CHANNEL_WIDTH = RESULT_WIDTH + 2;
    localparam int FRAME_WIDTH = 2 * CHANNEL_WIDTH;
    localparam int ACK_TIMEOUT = 8;

    typedef enum logic [2:0] {
        IDLE,
        CLEAR,
        ARM,
        OPEN,
        WAIT_ACK
    } state_t;

    // reset, asserted asynchronously and released on clk_ref
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // host inputs into clk_ref
    logic [2:0] start_sync;
    logic [2:0] cs_sync;
    logic       start_rise;
    logic       cs_fall;
    logic       accepted;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= '0;
            cs_sync    <= '1;
        end else begin
            start_sync <= {start_sync[1:0], start};
            cs_sync    <= {cs_sync[1:0], cs_n};
        end
    end

    assign start_rise = start_sync[1] & ~start_sync[2];
    assign cs_fall    = ~cs_sync[1] & cs_sync[2];

    // channels
    logic                    clear;
    logic                    gate_a;
    logic                    gate_b;
    logic                    alive_a;
    logic                    alive_b;
    logic                    acknowledged_a;
    logic                    acknowledged_b;
    logic                    stalled_a;
    logic                    stalled_b;
    logic                    carry_a;
    logic                    carry_b;
    logic [RESULT_WIDTH-1:0] sum_a;
    logic [RESULT_WIDTH-1:0] sum_b;

    lazosc_edge_counter #(.COUNT_WIDTH(COUNT_WIDTH)) channel_a (
        .clk_ref      (clk_ref),
        .reset_n      (reset_n),
        .osc_clk      (osc_clk_a),
        .clear        (clear),
        .gate         (gate_a),
        .alive        (alive_a),
        .acknowledged (acknowledged_a),
        .stalled      (stalled_a),
        .carry        (carry_a),
        .sum          (sum_a)
    );

    lazosc_edge_counter #(.COUNT_WIDTH(COUNT_WIDTH)) channel_b (
        .clk_ref      (clk_ref),
        .reset_n      (reset_n),
        .osc_clk      (osc_clk_b),
        .clear        (clear),
        .gate         (gate_b),
        .alive        (alive_b),
        .acknowledged (acknowledged_b),
        .stalled      (stalled_b),
        .carry        (carry_b),
        .sum          (sum_b)
    );

    // gate timer
    state_t      state;
    logic [19:0] remaining;
    logic [3:0]  wait_cycles;
    logic        waited;
    logic        latch;

    assign accepted = (state == IDLE) && start_rise && (gate_cycles != 20'd0);
    assign waited   = (wait_cycles == 4'(ACK_TIMEOUT - 1));
    assign latch    = (state == WAIT_ACK) && ((acknowledged_a && acknowledged_b) || waited);

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            remaining   <= '0;
            wait_cycles <= '0;
            gate_a      <= 1'b0;
            gate_b      <= 1'b0;
            clear       <= 1'b1;
        end else begin
            case (state)
                IDLE: begin
                    if (accepted) begin
                        state     <= CLEAR;
                        remaining <= gate_cycles;
                        clear     <= 1'b1;
                    end
                end
                CLEAR: begin
                    state       <= ARM;
                    clear       <= 1'b0;
                    wait_cycles <= '0;
                end
                // the gate opens once both channels run, or at the timeout for the one
                // that runs, so a missing oscillator costs only its own result; a channel
                // not running at the opening never gets its gate and reads zero. alive is
                // stale in the first cycle, because the clear takes two cycles to come back
                ARM: begin
                    wait_cycles <= wait_cycles + 4'd1;
                    if (wait_cycles != 4'd0 && ((alive_a && alive_b) || (waited && (alive_a || alive_b)))) begin
                        state  <= OPEN;
                        gate_a <= alive_a;
                        gate_b <= alive_b;
                    end else if (waited) begin
                        state       <= WAIT_ACK;
                        wait_cycles <= '0;
                    end
                end
                OPEN: begin
                    remaining <= remaining - 20'd1;
                    if (remaining == 20'd1) begin
                        state       <= WAIT_ACK;
                        gate_a      <= 1'b0;
                        gate_b      <= 1'b0;
                        wait_cycles <= '0;
                    end
                end
                WAIT_ACK: begin
                    wait_cycles <= wait_cycles + 4'd1;
                    if (latch) state <= IDLE;
                end
                default: state <= IDLE;
            endcase
        end
    end

    assign busy = (state != IDLE);

    // result latch for both channels at once; the counters are still when it loads
    logic [RESULT_WIDTH-1:0] result_a;
    logic [RESULT_WIDTH-1:0] result_b;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            result_a   <= '0;
            result_b   <= '0;
            overflow_a <= 1'b0;
            overflow_b <= 1'b0;
            no_clock_a <= 1'b0;
            no_clock_b <= 1'b0;
            ready      <= 1'b0;
        end else if (accepted) begin
            ready <= 1'b0;
        end else if (latch) begin
            overflow_a <= carry_a;
            overflow_b <= carry_b;
            no_clock_a <= !acknowledged_a | stalled_a;
            no_clock_b <= !acknowledged_b | stalled_b;
            ready      <= 1'b1;
            result_a   <= carry_a ? '1 : sum_a;
            result_b   <= carry_b ? '1 : sum_b;
        end else if (cs_fall) begin
            ready <= 1'b0;
        end
    end

    // serial read from a shadow copy, taken when cs_n falls
    logic [FRAME_WIDTH-1:0] shadow;
    logic [5:0]             bit_index;
    logic                   index_clear;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n)     shadow <= '0;
        else if (cs_fall) shadow <= {no_clock_a, overflow_a, result_a, no_clock_b, overflow_b, result_b};
    end

    // clear the bit index from a register, not from cs_n, so that a cs_n held high
    // since power-up clears it without an edge; the clear lifts by the third clk_ref
    // edge after cs_n falls, inside the 4 cycles that sclk waits
    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) index_clear <= 1'b1;
        else          index_clear <= cs_sync[1];
    end

    always_ff @(negedge sclk or posedge index_clear) begin
        if (index_clear)                           bit_index <= '0;
        else if (bit_index != 6'(FRAME_WIDTH - 1)) bit_index <= bit_index + 6'd1;
    end

    // low while deselected, so the line is defined from reset on
    assign sdo = !cs_n && shadow[6'(FRAME_WIDTH - 1) - bit_index];

endmodule
