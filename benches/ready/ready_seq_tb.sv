// Ready flag testbench
`timescale 1ns / 1ps

module ready_seq_tb;

    parameter int unsigned SETTLE_COUNT = 135;
    parameter int unsigned RANGE_COUNT = 100;

    localparam int RESET = 0;
    localparam int POWER_ON = 1;
    localparam int COUNT = 2;
    localparam int RANGE_READY_HIGH = 3;
    localparam int RANGE_DURING_COUNT = 4;
    localparam int CLOCK_STOPPED = 5;
    localparam int DETECTOR_STUCK = 6;
    localparam int EN_DURING_COUNT = 7;
    localparam int RANGE_DURING_STARTUP = 8;
    localparam int CHECKS = 9;

    string names [CHECKS] = '{"reset", "power_on", "count", "range_change_ready_high",
                              "range_change_during_count", "clock_stopped",
                              "detector_stuck", "en_low_during_count",
                              "range_change_during_startup"};
    int unsigned failures [CHECKS];

    logic clk = 1'b0;
    logic en;
    logic clock_good;
    logic started_a;
    logic started_b;
    logic range_high;
    wire  ready;

    ready_seq dut (
        .clk(clk),
        .en(en),
        .clock_good(clock_good),
        .started_a(started_a),
        .started_b(started_b),
        .range_high(range_high),
        .ready(ready)
    );

    // Run a 50 ns clock with its first rising edge at 20 ns
    bit clock_running = 1'b1;

    initial begin
        #20;
        forever begin
            if (clock_running) clk = 1'b1;
            #25 clk = 1'b0;
            #25;
        end
    end

    // Count rising edges and note when ready last rose
    int unsigned edges = 0;
    realtime     ready_rose_at = 0;

    always @(posedge clk) edges++;
    always @(posedge ready) ready_rose_at = $realtime;

    task automatic fail(input int check, input string detail);
        failures[check]++;
        if (failures[check] <= 5)
            $display("%0.1f ns: %s: %s", $realtime, names[check], detail);
    endtask

    // Flag any unknown value on ready once the first reset has asserted
    bit watch_unknown = 1'b0;

    always @(ready)
        if (watch_unknown && ready !== 1'b0 && ready !== 1'b1)
            fail(RESET, $sformatf("ready is %b", ready));

    // Move 10 ns past the next rising edges, where the inputs change
    task automatic after_edge(input int unsigned count = 1);
        repeat (count) @(posedge clk);
        #10;
    endtask

    task automatic hold_low(input int check, input int unsigned count);
        repeat (count) begin
            after_edge();
            if (ready !== 1'b0)
                fail(check, $sformatf("ready is %b at edge %0d, expected 0", ready, edges));
        end
    endtask

    // Expect ready low up to edge base + count and high within half a period of it.
    // The window is half a period because ready_q switches on that edge and the
    // gate model adds only 1 ns a cell, while a count that is one off moves the
    // rise by a whole period.
    task automatic expect_rise(input int check, input int unsigned base, input int unsigned count);
        realtime edge_time;
        while (edges < base + count - 1) begin
            after_edge();
            if (ready !== 1'b0)
                fail(check, $sformatf("ready is %b at edge %0d after the input moved, expected 0 up to edge %0d",
                                      ready, edges - base, count));
        end
        @(posedge clk);
        edge_time = $realtime;
        #20;
        if (ready !== 1'b1)
            fail(check, $sformatf("ready is %b half a period after edge %0d, expected 1", ready, count));
        else if (ready_rose_at < edge_time)
            fail(check, $sformatf("ready rose at %0.1f ns, before edge %0d at %0.1f ns",
                                  ready_rose_at, count, edge_time));
    endtask

    task automatic expect_fall(input int check, input string cause);
        int unsigned start;
        start = edges;
        #5;
        if (ready !== 1'b0)
            fail(check, $sformatf("ready is %b 5 ns after %s, expected 0", ready, cause));
        if (edges != start)
            fail(check, "a clock edge came before the check of ready");
    endtask

    int unsigned base;
    int unsigned failing;

    initial begin
        $display("ready_seq_tb: SETTLE_COUNT = %0d, RANGE_COUNT = %0d", SETTLE_COUNT, RANGE_COUNT);

        // Power up with en tied high and both detectors low
        en = 1'b1;
        clock_good = 1'b1;
        started_a = 1'b0;
        started_b = 1'b0;
        range_high = 1'b0;

        $display("case reset");
        #15;
        if (ready !== 1'b0) fail(RESET, $sformatf("ready is %b 15 ns after power-on", ready));
        watch_unknown = 1'b1;

        $display("case power_on");
        hold_low(POWER_ON, 10);
        started_a = 1'b1;
        hold_low(POWER_ON, 10);
        started_b = 1'b1;

        // Count two synchroniser edges and SETTLE_COUNT periods, low range
        $display("case count, low range");
        base = edges;
        expect_rise(COUNT, base, SETTLE_COUNT + 2);
        after_edge(2);
        if (ready !== 1'b1) fail(POWER_ON, "ready did not rise after both detectors released");

        // A range change restarts the count on the third edge, after both synchroniser stages
        $display("case range_change_ready_high");
        after_edge(5);
        base = edges;
        range_high = 1'b1;
        expect_fall(RANGE_READY_HIGH, "range_high rose");
        expect_rise(RANGE_READY_HIGH, base, RANGE_COUNT + 3);

        $display("case range_change_during_count");
        after_edge(5);
        range_high = 1'b0;
        expect_fall(RANGE_DURING_COUNT, "range_high fell");
        after_edge(40);
        base = edges;
        range_high = 1'b1;
        expect_rise(RANGE_DURING_COUNT, base, RANGE_COUNT + 3);

        // Stop the clock with ready high, then flag it as lost
        $display("case clock_stopped");
        after_edge(5);
        clock_running = 1'b0;
        #200;
        base = edges;
        clock_good = 1'b0;
        expect_fall(CLOCK_STOPPED, "clock_good fell with the clock stopped");
        #200;
        if (ready !== 1'b0) fail(CLOCK_STOPPED, $sformatf("ready is %b with the clock stopped", ready));
        if (edges != base) fail(CLOCK_STOPPED, "the clock ran while it was meant to be stopped");
        clock_running = 1'b1;
        hold_low(CLOCK_STOPPED, 3);

        // Release again in the high range
        $display("case count, high range");
        base = edges;
        clock_good = 1'b1;
        expect_rise(COUNT, base, SETTLE_COUNT + 2);

        // Drop en for ten periods part way through a count
        $display("case en_low_during_count");
        after_edge(5);
        en = 1'b0;
        expect_fall(EN_DURING_COUNT, "en fell");
        after_edge(5);
        en = 1'b1;
        after_edge(50);
        en = 1'b0;
        hold_low(EN_DURING_COUNT, 10);
        base = edges;
        en = 1'b1;
        expect_rise(EN_DURING_COUNT, base, SETTLE_COUNT + 2);

        // Change the range part way through the start-up count, which keeps its length
        $display("case range_change_during_startup");
        after_edge(5);
        en = 1'b0;
        hold_low(RANGE_DURING_STARTUP, 3);
        en = 1'b1;
        after_edge(40);
        base = edges;
        range_high = 1'b0;
        expect_rise(RANGE_DURING_STARTUP, base, SETTLE_COUNT + 3);

        // Hold one detector low for well over a count
        $display("case detector_stuck");
        after_edge(5);
        started_b = 1'b0;
        expect_fall(DETECTOR_STUCK, "started_b fell");
        hold_low(DETECTOR_STUCK, SETTLE_COUNT + 50);

        failing = 0;
        foreach (failures[check]) if (failures[check] != 0) failing++;
        $display("failing checks: %0d", failing);
        foreach (failures[check])
            if (failures[check] != 0) $display("failed: %s", names[check]);
        $finish;
    end

endmodule
