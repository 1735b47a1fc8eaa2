// Self-checking testbench of the real-number model
`timescale 1ns / 1ps

// Run with +calibration=tests/cases/calibration_linear.txt, whose kappa is 1
// in both ranges with no clock, temperature or supply terms, Cs 5 and 10 pF,
// I0 13 and 50 uA with m = 2, vdd_on 1.2 V, tau 1 us and start-up delays of
// 3 us (low range) and 2 us (high range).
module cgm_bias_tb;

    logic clk = 1'b0;
    logic en = 1'b1;
    logic range_high = 1'b1;
    real vdd = 1.8;
    real temp = 27.0;
    real period_ns = 50.0;
    real iout1, iout2, iout3, iout4, gm;
    int failures = 0;

    cgm_bias dut (
        .clk(clk), .en(en), .range_high(range_high), .vdd(vdd), .temp(temp),
        .iout1(iout1), .iout2(iout2), .iout3(iout3), .iout4(iout4), .gm(gm)
    );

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

    task automatic expect_zero(input string what);
        if (gm != 0.0 || iout1 != 0.0 || iout2 != 0.0 || iout3 != 0.0 || iout4 != 0.0) begin
            $display("FAIL %s: gm %g, sinks %g %g %g %g", what, gm, iout1, iout2, iout3, iout4);
            failures++;
        end else
            $display("pass %s", what);
    endtask

    initial begin : checks
        real low_gm, settled_high, settled_current;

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

        if (failures == 0)
            $display("cgm_bias_tb: PASS");
        else
            $fatal(1, "cgm_bias_tb: %0d checks failed", failures);
        $finish;
    end

endmodule
