// Ready flag of the bias generator
`timescale 1ns / 1ps

module ready_seq #(
    // Periods of the gated clock from the reset's release to ready: the worst
    // release-to-settle time, 10.07 us (start-up from the supply ramp, ss_hot,
    // low range; the en wake gave 10.04 us), plus 30%, in 50 ns periods
    parameter int unsigned SETTLE_COUNT = 262,
    // Periods from a synchronised range change to ready: the worst time from
    // the change to the settle, 4.09 us (ss_hot), plus 30%
    parameter int unsigned RANGE_COUNT = 107
) (
    input  logic clk,
    input  logic en,
    input  logic clock_good,
    input  logic started_a,
    input  logic started_b,
    input  logic range_high,
    output logic ready
);

    localparam int unsigned LONGEST = SETTLE_COUNT > RANGE_COUNT ? SETTLE_COUNT : RANGE_COUNT;
    localparam int unsigned WIDTH = $clog2(LONGEST + 1);

    // Combine every reason for reset. Each input is low at a low supply, so
    // the detectors also serve as the power-on reset.
    logic reset_n_in;
    assign reset_n_in = en & clock_good & started_a & started_b;

    // Assert the reset at once and release it on the second clock edge
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge reset_n_in)
        if (!reset_n_in) reset_sync <= '0;
        else             reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Synchronise range_high and keep the value the count was started for
    logic [1:0] range_sync;
    logic       range_last;
    logic [2:0] range_fill;
    logic       range_change;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            range_sync <= '0;
            range_last <= 1'b0;
            range_fill <= '0;
        end else begin
            range_sync <= {range_sync[0], range_high};
            range_last <= range_sync[1];
            range_fill <= {range_fill[1:0], 1'b1};
        end

    // Ignore changes until the pin's first sample has passed through to
    // range_last. The reset leaves range_last low, and a release in the high
    // range would otherwise restart the count on the third edge.
    assign range_change = range_fill[2] & (range_sync[1] ^ range_last);

    // Count from the release and from each range change. A change that comes
    // before ready has risen keeps the longer count of the start-up.
    logic [WIDTH-1:0] count;
    logic             ready_q;
    logic             from_reset;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            count      <= '0;
            ready_q    <= 1'b0;
            from_reset <= 1'b1;
        end else if (range_change) begin
            count      <= '0;
            ready_q    <= 1'b0;
            from_reset <= from_reset & ~ready_q;
        end else if (!ready_q) begin
            count   <= count + 1'b1;
            ready_q <= count == (from_reset ? WIDTH'(SETTLE_COUNT - 1) : WIDTH'(RANGE_COUNT - 1));
        end

    // Drop ready as soon as range_high leaves the value it was counted for,
    // without waiting two periods for the synchroniser.
    assign ready = ready_q & ~(range_high ^ range_last);

endmodule
