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
        RELEASE,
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

    assign acknowledged = ack_sync[1];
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
                    state <= RELEASE;
                    clear <= 1'b0;
                end
                RELEASE: begin
                    state <= OPEN;
                    gate  <= 1'b1;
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
        end else begin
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
        end else begin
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
            no_clock <= timed_out;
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
    logic                   index_reset;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n)     shadow <= '0;
        else if (cs_fall) shadow <= {no_clock, overflow, result};
    end

    assign index_reset = cs_n | ~rst_n;

    always_ff @(negedge sclk or posedge index_reset) begin
        if (index_reset)                         bit_index <= '0;
        else if (bit_index != 5'(FRAME_WIDTH - 1)) bit_index <= bit_index + 5'd1;
    end

    assign sdo = shadow[FRAME_WIDTH-1-bit_index];

endmodule
