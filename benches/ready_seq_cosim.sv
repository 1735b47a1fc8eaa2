// ready_seq as the transistor benches run it
`timescale 1ns / 1ps

module ready_seq_cosim (
    input  logic clk,
    input  logic en,
    input  logic clock_good,
    input  logic started_a,
    input  logic started_b,
    input  logic range_high,
    output logic ready
);

    ready_seq logic_under_test (.*);

    // Start settled when the deck starts from the operating point (+settled).
    // Such a deck skips the power-up that resets the logic, and its operating
    // point is the state in which the count has long since ended.
    initial if ($test$plusargs("settled")) begin
        #0.001;
        force logic_under_test.reset_sync = 2'b11;
        force logic_under_test.range_sync = {2{range_high}};
        force logic_under_test.range_last = range_high;
        force logic_under_test.range_fill = '1;
        force logic_under_test.count = '0;
        force logic_under_test.ready_q = 1'b1;
        force logic_under_test.from_reset = 1'b0;
        #0.001;
        release logic_under_test.reset_sync;
        release logic_under_test.range_sync;
        release logic_under_test.range_last;
        release logic_under_test.range_fill;
        release logic_under_test.count;
        release logic_under_test.ready_q;
        release logic_under_test.from_reset;
    end

endmodule
