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
    localparam int STALL_LIMIT = 4;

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

    // gate timer
    state_t     state;
    logic [15:0] remaining;
    logic [3:0]  wait_cycles;
    logic        gate;
    logic        clear;
    logic [1:0]  ack_sync;
    logic        acknowledged;
    logic        latch;
    logic        timed_out;
    logic [1:0]  alive_sync;
    logic        alive;
    logic        stalled;

    assign acknowledged = ack_sync[1];
    assign alive        = alive_sync[1];
    assign timed_out    = (state == WAIT_ACK) && !acknowledged && (wait_cycles == 4'(ACK_TIMEOUT - 1));
    assign latch        = (state == WAIT_ACK) && (acknowledged || timed_out);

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

    // dual-edge counters; each edge domain has its own gate synchroniser and
    // is cleared asynchronously, so a stopped osc_clk leaves zero, never an old count
    logic [1:0]             rise_reset_sync;
    logic [1:0]             fall_reset_sync;
    logic [2:0]             rise_gate_sync;
    logic [2:0]             fall_gate_sync;
    logic [COUNT_WIDTH-1:0] rise_count;
    logic [COUNT_WIDTH-1:0] fall_count;
    logic                   rise_carry;
    logic                   fall_carry;
    logic                   rise_done;
    logic                   fall_done;
    logic [3:0]             rise_beat;
    logic [3:0]             fall_beat;

    always_ff @(posedge osc_clk or posedge clear) begin
        if (clear) rise_reset_sync <= '0;
        else       rise_reset_sync <= {rise_reset_sync[0], 1'b1};
    end

    always_ff @(negedge osc_clk or posedge clear) begin
        if (clear) fall_reset_sync <= '0;
        else       fall_reset_sync <= {fall_reset_sync[0], 1'b1};
    end

    always_ff @(posedge osc_clk or negedge rise_reset_sync[1]) begin
        if (!rise_reset_sync[1]) begin
            rise_gate_sync <= '0;
            rise_count     <= '0;
            rise_carry     <= 1'b0;
            rise_done      <= 1'b0;
            rise_beat      <= '0;
        end else begin
            rise_beat      <= rise_beat + 4'd1;
            rise_gate_sync <= {rise_gate_sync[1:0], gate};
            if (rise_gate_sync[1]) begin
                rise_count <= rise_count + 1'b1;
                if (&rise_count) rise_carry <= 1'b1;
            end
            if (rise_gate_sync[2] && !rise_gate_sync[1]) rise_done <= 1'b1;
        end
    end

    always_ff @(negedge osc_clk or negedge fall_reset_sync[1]) begin
        if (!fall_reset_sync[1]) begin
            fall_gate_sync <= '0;
            fall_count     <= '0;
            fall_carry     <= 1'b0;
            fall_done      <= 1'b0;
            fall_beat      <= '0;
        end else begin
            fall_beat      <= fall_beat + 4'd1;
            fall_gate_sync <= {fall_gate_sync[1:0], gate};
            if (fall_gate_sync[1]) begin
                fall_count <= fall_count + 1'b1;
                if (&fall_count) fall_carry <= 1'b1;
            end
            if (fall_gate_sync[2] && !fall_gate_sync[1]) fall_done <= 1'b1;
        end
    end

    // end of gate acknowledged by both edge domains; both flags only rise
    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) ack_sync <= '0;
        else          ack_sync <= {ack_sync[0], rise_done & fall_done};
    end

    // both domains out of their cleared state
    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) alive_sync <= '0;
        else          alive_sync <= {alive_sync[0], rise_reset_sync[1] & fall_reset_sync[1]};
    end

    // heartbeats, one toggle every 8 edges of each polarity; a domain that stops
    // for STALL_LIMIT clk_ref cycles inside the gate sets no_clock. Each level of a
    // beat must outlast a clk_ref cycle, or the samples alias, so osc_clk must run
    // between 3 MHz and 7 MHz.
    logic [2:0] rise_beat_sync;
    logic [2:0] fall_beat_sync;
    logic [2:0] rise_quiet;
    logic [2:0] fall_quiet;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            rise_beat_sync <= '0;
            fall_beat_sync <= '0;
            rise_quiet     <= '0;
            fall_quiet     <= '0;
            stalled        <= 1'b0;
        end else begin
            rise_beat_sync <= {rise_beat_sync[1:0], rise_beat[3]};
            fall_beat_sync <= {fall_beat_sync[1:0], fall_beat[3]};

            if (state != OPEN || rise_beat_sync[2] != rise_beat_sync[1]) rise_quiet <= '0;
            else if (rise_quiet != 3'(STALL_LIMIT))                      rise_quiet <= rise_quiet + 3'd1;
            if (state != OPEN || fall_beat_sync[2] != fall_beat_sync[1]) fall_quiet <= '0;
            else if (fall_quiet != 3'(STALL_LIMIT))                      fall_quiet <= fall_quiet + 3'd1;

            if (state == CLEAR) stalled <= 1'b0;
            else if (rise_quiet == 3'(STALL_LIMIT) || fall_quiet == 3'(STALL_LIMIT)) stalled <= 1'b1;
        end
    end

    // result latch; the counters are still when it loads
    logic [RESULT_WIDTH-1:0] result;
    logic [RESULT_WIDTH-1:0] sum;

    assign sum = RESULT_WIDTH'(rise_count) + RESULT_WIDTH'(fall_count);

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            result   <= '0;
            overflow <= 1'b0;
            no_clock <= 1'b0;
            ready    <= 1'b0;
        end else if (state == IDLE && start_rise && gate_cycles != 16'd0) begin
            ready <= 1'b0;
        end else if (latch) begin
            overflow <= rise_carry | fall_carry;
            no_clock <= timed_out | stalled;
            ready    <= 1'b1;
            if (rise_carry | fall_carry) result <= '1;
            else                         result <= sum;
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
