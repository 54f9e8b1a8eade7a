// Tuner clock generator

// Keep the precision at 1 ns. In d_cosim, ngspice can retry a time step after Icarus has run past
// it, and the shim accepts that only within one tick.
`timescale 1ns / 1ns

module clkgen #(
    parameter int unsigned READY_CYCLES = 1152
) (
    input  logic clk,
    input  logic rst_n,
    input  logic auto,
    input  logic missing,
    output logic ph1,
    output logic ph2,
    output logic hold,
    output logic ready
);

    localparam int unsigned READY_WIDTH = $clog2(READY_CYCLES + 1);

    logic [1:0] reset_sync;
    logic [1:0] auto_sync;
    logic [1:0] alive_sync;
    logic       run;
    logic [1:0] state;
    logic [READY_WIDTH-1:0] ready_count;
    logic       alive_n;

    // release reset on a clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    // synchronise auto
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) auto_sync <= '0;
        else        auto_sync <= {auto_sync[0], auto};
    end

    assign run = reset_sync[1] & auto_sync[1];

    // phase cycle: ph1, dead, ph2, dead
    // Each phase is a register loaded one state ahead, so the phases never glitch and a phase
    // that is running when run falls still ends on its own edge. ph1 comes first, on the edge
    // where run is first seen, which is also the edge where the ready count starts.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= '0;
            ph1   <= 1'b0;
            ph2   <= 1'b0;
            hold  <= 1'b1;
        end else if (!run) begin
            state <= '0;
            ph1   <= 1'b0;
            ph2   <= 1'b0;
            hold  <= 1'b1;
        end else begin
            state <= state + 2'd1;
            ph1   <= (state == 2'd0);
            ph2   <= (state == 2'd2);
            hold  <= 1'b0;
        end
    end

    // clear ready at once on a missing clock, release it on an edge
    // The tuner raises missing while the clock is stopped, when no edge can clear ready.
    assign alive_n = rst_n & ~missing;

    always_ff @(posedge clk or negedge alive_n) begin
        if (!alive_n) alive_sync <= '0;
        else          alive_sync <= {alive_sync[0], 1'b1};
    end

    // count the settling time from the first phase
    always_ff @(posedge clk or negedge alive_n) begin
        if (!alive_n) begin
            ready_count <= '0;
            ready       <= 1'b0;
        end else if (!run || !alive_sync[1]) begin
            ready_count <= '0;
            ready       <= 1'b0;
        end else if (ready_count != READY_WIDTH'(READY_CYCLES)) begin
            ready_count <= ready_count + 1'b1;
            ready       <= 1'b0;
        end else begin
            ready <= 1'b1;
        end
    end

endmodule
