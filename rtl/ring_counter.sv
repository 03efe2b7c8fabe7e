`timescale 1ns/1ps

module ring_counter (
    input  logic        ring_clk,
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [2:0]  periods,
    output logic [15:0] count,
    output logic        overflow,
    output logic        done
);

    // start request into the ring domain
    logic [1:0] start_ring_sync;
    logic       start_ring_seen;
    logic       gate;
    logic [10:0] ring_periods;
    logic [10:0] ring_target;

    assign ring_target = 11'd8 << periods;

    always_ff @(posedge ring_clk or negedge rst_n) begin
        if (!rst_n) begin
            start_ring_sync <= '0;
            start_ring_seen <= 1'b0;
            gate            <= 1'b0;
            ring_periods    <= '0;
        end else begin
            start_ring_sync <= {start_ring_sync[0], start};
            if (start_ring_sync[1] && !start_ring_seen) begin
                start_ring_seen <= 1'b1;
                gate            <= 1'b1;
                ring_periods    <= '0;
            end else if (gate) begin
                if (ring_periods == ring_target - 11'd1)
                    gate <= 1'b0;
                ring_periods <= ring_periods + 11'd1;
            end
            if (!start_ring_sync[1])
                start_ring_seen <= 1'b0;
        end
    end

    // gate into the reference domain on both edges, so that COUNT is in half REFCLK
    // cycles: the two synchronisers see the gate half a cycle apart, and their sum halves
    // the counting error at no cost in ring periods
    logic [1:0] gate_sync;
    logic [1:0] gate_sync_fall;
    logic       gate_fall;
    logic       gate_seen;
    logic [16:0] count_next;

    always_ff @(negedge refclk or negedge rst_n) begin
        if (!rst_n)
            gate_sync_fall <= '0;
        else
            gate_sync_fall <= {gate_sync_fall[0], gate};
    end

    assign count_next = {1'b0, count} + {16'd0, gate_sync[1]} + {16'd0, gate_fall};

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            gate_sync <= '0;
            gate_fall <= 1'b0;
            gate_seen <= 1'b0;
            count     <= '0;
            overflow  <= 1'b0;
            done      <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            gate_fall <= gate_sync_fall[1];

            if (!start) begin
                gate_seen <= 1'b0;
                count     <= '0;
                overflow  <= 1'b0;
                done      <= 1'b0;
            end else if (gate_sync[1] || gate_fall) begin
                gate_seen <= 1'b1;
                if (count_next[16]) begin
                    overflow <= 1'b1;
                    count    <= 16'hffff;
                end else begin
                    count <= count_next[15:0];
                end
            end else if (gate_seen) begin
                done <= 1'b1;
            end
        end
    end

endmodule
