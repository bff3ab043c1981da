`timescale 1ns / 1ps

module lazosc_edge_counter #(
    parameter int COUNT_WIDTH = 23
) (
    input  logic                 clk_ref,
    input  logic                 reset_n,
    input  logic                 osc_clk,
    input  logic                 clear,
    input  logic                 gate,
    output logic                 alive,
    output logic                 acknowledged,
    output logic                 stalled,
    output logic                 carry,
    output logic [COUNT_WIDTH:0] sum
);

    localparam int SUM_WIDTH = COUNT_WIDTH + 1;
    localparam int STALL_LIMIT = 4;

    // each edge domain has its own gate synchroniser and is cleared
    // asynchronously, so a stopped osc_clk leaves zero, never an old count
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

    assign carry = rise_carry | fall_carry;
    assign sum   = SUM_WIDTH'(rise_count) + SUM_WIDTH'(fall_count);

    // end of gate acknowledged by both edge domains; both flags only rise
    logic [1:0] ack_sync;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) ack_sync <= '0;
        else          ack_sync <= {ack_sync[0], rise_done & fall_done};
    end

    assign acknowledged = ack_sync[1];

    // both domains out of their cleared state
    logic [1:0] alive_sync;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) alive_sync <= '0;
        else          alive_sync <= {alive_sync[0], rise_reset_sync[1] & fall_reset_sync[1]};
    end

    assign alive = alive_sync[1];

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

            if (!gate || rise_beat_sync[2] != rise_beat_sync[1]) rise_quiet <= '0;
            else if (rise_quiet != 3'(STALL_LIMIT))              rise_quiet <= rise_quiet + 3'd1;
            if (!gate || fall_beat_sync[2] != fall_beat_sync[1]) fall_quiet <= '0;
            else if (fall_quiet != 3'(STALL_LIMIT))              fall_quiet <= fall_quiet + 3'd1;

            if (clear) stalled <= 1'b0;
            else if (rise_quiet == 3'(STALL_LIMIT) || fall_quiet == 3'(STALL_LIMIT)) stalled <= 1'b1;
        end
    end

endmodule
