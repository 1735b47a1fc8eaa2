// Self-checking testbench of the real-number model
`timescale 1ns / 1ps

// Run with +calibration=tests/cases/calibration_linear.txt, whose kappa is 1
// in both ranges with no clock, temperature or supply terms, Cs 5 and 10 pF,
// I0 13 and 50 uA with m = 2, vdd_on 1.2 V, tau 1 us, start-up delays of
// 3 us (low range) and 2 us (high range) and reset releases of 1 us (low
// range) and 0.5 us (high range). Compile with the terminal counts of
// rtl/ready_seq.sv (iverilog -P).
module cgm_bias_tb;

    parameter int unsigned SETTLE_COUNT = 0;
    parameter int unsigned RANGE_COUNT = 0;

    logic clk = 1'b0;
    logic en = 1'b1;
    logic range_high = 1'b1;
    real vdd = 1.8;
    real temp = 27.0;
    real period_ns = 50.0;
    real iout1, iout2, iout3, iout4, gm;
    logic ready;
    int failures = 0;
    int unsigned edges = 0;

    cgm_bias #(.SETTLE_COUNT(SETTLE_COUNT), .RANGE_COUNT(RANGE_COUNT)) dut (
        .clk(clk), .en(en), .range_high(range_high), .vdd(vdd), .temp(temp),
        .iout1(iout1), .iout2(iout2), .iout3(iout3), .iout4(iout4), .gm(gm), .ready(ready)
    );

    always @(posedge clk) edges++;

    // Fail on any unknown value of ready after time zero
    always @(ready)
        if ($realtime > 0.0 && ready !== 1'b0 && ready !== 1'b1) begin
            $display("FAIL ready is %b at %0.1f ns", ready, $realtime);
            failures++;
        end

    task automatic cycles(input int count);
        repeat (count) begin
            #(period_ns / 2.0) clk = 1'b1;
            #(period_ns / 2.0) clk = 1'b0;
        end
    endtask

    task automatic expect_near(input string what, input real value, input real expected,
                               input real tolerance);
        real error;
        error = expected == 0.0 ? value : (value - expected) / expected;
        if (error > tolerance || error < -tolerance) begin
            $display("FAIL %s: %g, expected %g", what, value, expected);
            failures++;
        end else
            $display("pass %s: %g", what, value);
    endtask

    task automatic expect_ready(input string what, input logic expected);
        if (ready !== expected) begin
            $display("FAIL %s: ready is %b", what, ready);
            failures++;
        end else
            $display("pass %s", what);
    endtask

    // Run the clock with ready held low throughout
    task automatic hold_low(input string what, input int count);
        int high;
        high = 0;
        repeat (count) begin
            cycles(1);
            if (ready !== 1'b0)
                high++;
        end
        if (high != 0) begin
            $display("FAIL %s: ready is not low after %0d of %0d edges", what, high, count);
            failures++;
        end else
            $display("pass %s", what);
    endtask

    // Expect ready low up to edge count after base and high half a period after that edge
    task automatic expect_rise(input string what, input int unsigned base, input int unsigned count);
        int high;
        high = 0;
        while (edges < base + count - 1) begin
            cycles(1);
            if (ready !== 1'b0)
                high++;
        end
        cycles(1);
        if (high != 0 || ready !== 1'b1) begin
            $display("FAIL %s: ready is not low after %0d edges before edge %0d, and is %b after it",
                     what, high, count, ready);
            failures++;
        end else
            $display("pass %s: ready rose on edge %0d", what, count);
    endtask

    task automatic expect_zero(input string what);
        if (gm != 0.0 || iout1 != 0.0 || iout2 != 0.0 || iout3 != 0.0 || iout4 != 0.0) begin
            $display("FAIL %s: gm %g, sinks %g %g %g %g", what, gm, iout1, iout2, iout3, iout4);
            failures++;
        end else
            $display("pass %s", what);
    endtask

    initial begin : checks
        real low_gm, settled_high, settled_current;
        int unsigned base;

        // Power up with en high in the high range, released at 0.5 us
        $display("cgm_bias_tb: ready at power-up, SETTLE_COUNT %0d, RANGE_COUNT %0d",
                 SETTLE_COUNT, RANGE_COUNT);
        hold_low("ready low at power-up until the release", 10);
        expect_rise("ready after the release at power-up", edges, SETTLE_COUNT + 2);

        // Settle in the high range at 20 MHz
        $display("cgm_bias_tb: high range at 20 MHz");
        cycles(800);
        expect_near("gm = fck*Cs, high range", gm, 20e6 * 10e-12, 1e-6);
        expect_near("sink current at the reference", iout1, 50e-6, 1e-6);
        expect_near("four equal sinks", iout4, iout1, 1e-12);
        settled_high = gm;

        // Halve the clock
        $display("cgm_bias_tb: high range at 10 MHz");
        period_ns = 100.0;
        cycles(400);
        expect_near("gm proportional to fck", gm, settled_high / 2.0, 1e-6);
        expect_near("current as gm squared", iout1, 50e-6 / 4.0, 1e-6);

        // Switch to the low range, Cs halved
        $display("cgm_bias_tb: low range at 10 MHz");
        range_high = 1'b0;
        cycles(400);
        expect_near("gm proportional to Cs", gm, 10e6 * 5e-12, 1e-6);

        // Range step at 20 MHz: 20 periods of 50 ns make one time constant
        $display("cgm_bias_tb: range step at 20 MHz");
        period_ns = 50.0;
        cycles(800);
        expect_near("range ratio", settled_high / gm, 2.0, 1e-6);
        low_gm = gm;
        range_high = 1'b1;
        cycles(20);
        expect_near("settled share after one time constant", (gm - low_gm) / (settled_high - low_gm),
                    1.0 - $exp(-1.0), 1e-6);
        cycles(800);
        expect_near("settled after the step", gm, settled_high, 1e-6);

        // Supply below vdd_on holds no current, and the start-up follows tau
        $display("cgm_bias_tb: supply off and back on");
        vdd = 1.0;
        cycles(800);
        expect_near("no gm below vdd_on", gm, 0.0, 1e-15);
        vdd = 1.8;
        cycles(20);
        expect_near("start-up share after one time constant", gm / settled_high, 1.0 - $exp(-1.0), 1e-6);

        // en low, then high with a rising clock edge: 40 periods of delay, then 20 per time constant
        $display("cgm_bias_tb: en low and high again");
        cycles(800);
        settled_current = iout1;
        en = 1'b0;
        #1 expect_zero("zero as soon as en falls");
        cycles(200);
        expect_zero("zero while en is low");
        #(period_ns / 2.0) clk = 1'b1;
        en = 1'b1;
        #(period_ns / 2.0) clk = 1'b0;
        cycles(39);
        expect_zero("zero until the start-up delay has passed");
        cycles(1);
        expect_zero("zero at the end of the start-up delay");
        cycles(20);
        expect_near("gm one time constant after the delay", gm / settled_high, 1.0 - $exp(-1.0), 1e-6);
        expect_near("sink current one time constant after the delay", iout1 / settled_current,
                    1.0 - $exp(-1.0), 1e-6);
        cycles(800);
        expect_near("settled again after en", gm, settled_high, 1e-6);
        en = 1'b0;
        #1 expect_zero("zero again after en falls");

        // The low range waits for its own, longer delay
        $display("cgm_bias_tb: en high in the low range");
        range_high = 1'b0;
        #(period_ns / 2.0) clk = 1'b1;
        en = 1'b1;
        #(period_ns / 2.0) clk = 1'b0;
        cycles(59);
        expect_zero("zero until the low range's delay has passed");
        cycles(21);
        expect_near("low range one time constant after its delay", gm, (1.0 - $exp(-1.0)) * 20e6 * 5e-12,
                    1e-6);

        // The inputs below move between cycles, half a period from any rising
        // edge, so that no edge meets a release.

        // Shutdown, then en high in the low range, released after 1 us
        $display("cgm_bias_tb: ready from shutdown");
        en = 1'b0;
        hold_low("ready low in shutdown", 200);
        en = 1'b1;
        hold_low("ready low until the low range's release", 20);
        expect_rise("ready after the low range's release", edges, SETTLE_COUNT + 2);

        // en low, then high again in the high range, released after 0.5 us
        $display("cgm_bias_tb: ready and en");
        cycles(10);
        expect_ready("ready high before en falls", 1'b1);
        en = 1'b0;
        #1 expect_ready("ready falls as soon as en falls", 1'b0);
        range_high = 1'b1;
        hold_low("ready low with en low", 20);
        en = 1'b1;
        hold_low("ready low until the high range's release", 10);
        expect_rise("ready after the high range's release", edges, SETTLE_COUNT + 2);

        // Range change with ready high
        $display("cgm_bias_tb: ready and the range pin");
        cycles(10);
        expect_ready("ready high before the range pin moves", 1'b1);
        base = edges;
        range_high = 1'b0;
        #1 expect_ready("ready falls as soon as the range pin moves", 1'b0);
        expect_rise("ready after a range change", base, RANGE_COUNT + 3);

        // Range change half way through the start-up count, which keeps its length
        en = 1'b0;
        cycles(10);
        en = 1'b1;
        cycles(20 + SETTLE_COUNT / 2);
        base = edges;
        range_high = 1'b1;
        expect_rise("ready after a range change during the start-up count", base, SETTLE_COUNT + 3);

        // Stop the clock, first for less than the loss time, then for more.
        // The returning edge releases the reset.
        $display("cgm_bias_tb: ready and a stopped clock");
        cycles(10);
        #(dut.CLOCK_LOSS_NS * 0.8) expect_ready("ready holds through a short clock stop", 1'b1);
        cycles(10);
        #(dut.CLOCK_LOSS_NS * 0.9) expect_ready("ready holds up to the loss time", 1'b1);
        #(dut.CLOCK_LOSS_NS * 0.2) expect_ready("ready falls once the clock is lost", 1'b0);
        cycles(1);
        expect_rise("ready after the clock returns", edges, SETTLE_COUNT + 2);

        // Supply below vdd_on with en high, then back, released after 0.5 us
        $display("cgm_bias_tb: ready and the supply");
        cycles(10);
        expect_ready("ready high before the supply drops", 1'b1);
        vdd = 1.0;
        #1 expect_ready("ready falls as soon as the supply drops", 1'b0);
        hold_low("ready low with the supply below vdd_on", 20);
        vdd = 1.8;
        hold_low("ready low until the release after the supply returns", 10);
        expect_rise("ready after the supply returns", edges, SETTLE_COUNT + 2);

        if (failures == 0)
            $display("cgm_bias_tb: PASS");
        else
            $fatal(1, "cgm_bias_tb: %0d checks failed", failures);
        $finish;
    end

endmodule
