// Model at one operating point
`timescale 1ns / 1ps

module cgm_bias_point #(
    parameter int unsigned SETTLE_COUNT = 0,
    parameter int unsigned RANGE_COUNT = 0
);

    real frequency_hz = 20e6;
    real vdd = 1.8;
    real temp = 27.0;
    integer range_high = 1;
    real run_us = 100.0;

    logic clk = 1'b0;
    logic en = 1'b1;
    real iout1, iout2, iout3, iout4, gm;
    logic ready;

    cgm_bias #(.SETTLE_COUNT(SETTLE_COUNT), .RANGE_COUNT(RANGE_COUNT)) dut (
        .clk(clk), .en(en), .range_high(range_high[0]), .vdd(vdd), .temp(temp),
        .iout1(iout1), .iout2(iout2), .iout3(iout3), .iout4(iout4), .gm(gm), .ready(ready)
    );

    initial begin
        real half_ns;
        int cycles;
        void'($value$plusargs("frequency=%f", frequency_hz));
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("temp=%f", temp));
        void'($value$plusargs("range_high=%d", range_high));
        void'($value$plusargs("run_us=%f", run_us));
        if (frequency_hz <= 0.0 || run_us <= 0.0)
            $fatal(1, "cgm_bias_point: the clock frequency and run time must be positive");

        // Run the clock until the outputs have settled. The default 100 us
        // covers the start-up delay after en and many time constants at any
        // clock of the sweeps.
        half_ns = 0.5e9 / frequency_hz;
        cycles = $ceil(run_us * frequency_hz * 1e-6);
        if (cycles < 2)
            cycles = 2;
        repeat (cycles) begin
            #(half_ns) clk = 1'b1;
            #(half_ns) clk = 1'b0;
        end
        $display("gm_us = %.9g", gm * 1e6);
        $display("iout_ua = %.9g", iout1 * 1e6);
        $finish;
    end

endmodule
