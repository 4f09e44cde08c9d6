`timescale 1ns / 1ps
// Wake-up sequencer of vicwakesar. It keeps the number of calibration cycles
// still owed: rst_n sets it to 128, and a power-down (or reset) raises a wake
// flag that lifts the count to at least 32 on the first counted cycle after
// waking. Every rising edge of the gated clock with caldone high repays one
// cycle, and ready is registered high on the edge that repays the last one.
module sequencer (
    input  logic clk,
    input  logic pd,
    input  logic rst_n,
    input  logic caldone,
    output logic ready
);

    localparam logic [7:0] RESET_OWED = 8'd128;
    localparam logic [7:0] WAKE_OWED  = 8'd32;

    logic [7:0] owed;
    logic       wake;
    logic [7:0] owed_awake;
    logic [7:0] owed_next;
    logic       awake;

    // low in reset or power-down; every flop below clears on it
    assign awake = rst_n & ~pd;

    // the larger of owed and 32, taken on the first counted cycle after a wake
    assign owed_awake = (owed > WAKE_OWED) ? owed : WAKE_OWED;

    always_comb begin
        if (!caldone)
            owed_next = owed;
        else if (wake)
            owed_next = owed_awake - 8'd1;
        else if (owed != 8'd0)
            owed_next = owed - 8'd1;
        else
            owed_next = owed;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            owed <= RESET_OWED;
        else
            owed <= owed_next;
    end

    // Reset raises the flag too. It then changes nothing, because 128 are
    // already owed, and no flop has both an asynchronous set and reset.
    always_ff @(posedge clk or negedge awake) begin
        if (!awake)
            wake <= 1'b1;
        else if (caldone)
            wake <= 1'b0;
    end

    // registered, so ready never glitches while the count changes
    always_ff @(posedge clk or negedge awake) begin
        if (!awake)
            ready <= 1'b0;
        else
            ready <= (owed_next == 8'd0) && !(wake && !caldone);
    end

endmodule
