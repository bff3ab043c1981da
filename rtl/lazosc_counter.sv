`timescale 1ns / 1ps

module lazosc_counter (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        osc_clk,
    input  logic        start,
    input  logic [15:0] gate_cycles,
    output logic        busy,
    output logic        ready,
    output logic        overflow,
    output logic        no_clock,
    input  logic        cs_n,
    input  logic        sclk,
    output logic        sdo
);

    localparam int COUNT_WIDTH = 18;
    localparam int RESULT_WIDTH = 19;
    localparam int FRAME_WIDTH = RESULT_WIDTH + 2;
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

    // dual-edge counters
    logic                    clear;
    logic                    gate;
    logic                    alive;
    logic                    acknowledged;
    logic                    stalled;
    logic                    carry;
    logic [RESULT_WIDTH-1:0] sum;

    lazosc_edge_counter #(.COUNT_WIDTH(COUNT_WIDTH)) channel (
        .clk_ref      (clk_ref),
        .reset_n      (reset_n),
        .osc_clk      (osc_clk),
        .clear        (clear),
        .gate         (gate),
        .alive        (alive),
        .acknowledged (acknowledged),
        .stalled      (stalled),
        .carry        (carry),
        .sum          (sum)
    );

    // gate timer
    state_t     state;
    logic [15:0] remaining;
    logic [3:0]  wait_cycles;
    logic        latch;
    logic        timed_out;

    assign timed_out = (state == WAIT_ACK) && !acknowledged && (wait_cycles == 4'(ACK_TIMEOUT - 1));
    assign latch     = (state == WAIT_ACK) && (acknowledged || timed_out);

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            remaining   <= '0;
            wait_cycles <= '0;
            gate        <= 1'b0;
            clear       <= 1'b1;
        end else begin
            case (state)
                IDLE: begin
                    if (start_rise && gate_cycles != 16'd0) begin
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
                // the gate opens only once both edge domains run, so a clock that
                // starts late gives no_clock and never a short count; alive is stale
                // in the first cycle, because the clear takes two cycles to come back
                ARM: begin
                    wait_cycles <= wait_cycles + 4'd1;
                    if (alive && wait_cycles != 4'd0) begin
                        state <= OPEN;
                        gate  <= 1'b1;
                    end else if (wait_cycles == 4'(ACK_TIMEOUT - 1)) begin
                        state       <= WAIT_ACK;
                        wait_cycles <= '0;
                    end
                end
                OPEN: begin
                    remaining <= remaining - 16'd1;
                    if (remaining == 16'd1) begin
                        state       <= WAIT_ACK;
                        gate        <= 1'b0;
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

    // result latch; the counters are still when it loads
    logic [RESULT_WIDTH-1:0] result;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            result   <= '0;
            overflow <= 1'b0;
            no_clock <= 1'b0;
            ready    <= 1'b0;
        end else if (state == IDLE && start_rise && gate_cycles != 16'd0) begin
            ready <= 1'b0;
        end else if (latch) begin
            overflow <= carry;
            no_clock <= timed_out | stalled;
            ready    <= 1'b1;
            if (carry) result <= '1;
            else       result <= sum;
        end else if (cs_fall) begin
            ready <= 1'b0;
        end
    end

    // serial read from a shadow copy, taken when cs_n falls
    logic [FRAME_WIDTH-1:0] shadow;
    logic [4:0]             bit_index;
    logic                   index_clear;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n)     shadow <= '0;
        else if (cs_fall) shadow <= {no_clock, overflow, result};
    end

    // clear the bit index from a register, not from cs_n, so that a cs_n held high
    // since power-up clears it without an edge; the clear lifts by the third clk_ref
    // edge after cs_n falls, inside the 4 cycles that sclk waits
    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) index_clear <= 1'b1;
        else          index_clear <= cs_sync[1];
    end

    always_ff @(negedge sclk or posedge index_clear) begin
        if (index_clear)                         bit_index <= '0;
        else if (bit_index != 5'(FRAME_WIDTH - 1)) bit_index <= bit_index + 5'd1;
    end

    // low while deselected, so the line is defined from reset on
    assign sdo = !cs_n && shadow[5'(FRAME_WIDTH - 1) - bit_index];

endmodule
