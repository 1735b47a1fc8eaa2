// Constant-gm bias generator, real-number model
`timescale 1ns / 1ps

module cgm_bias #(
    // Terminal counts of rtl/ready_seq.sv. They have no usable default, so
    // the model stops unless whoever compiles it gives the RTL's values.
    parameter int unsigned SETTLE_COUNT = 0,
    parameter int unsigned RANGE_COUNT = 0,
    // The transistors flag a stopped clock as lost after 0.27 to 0.68 us
    parameter real CLOCK_LOSS_NS = 500.0
) (
    input  logic clk,
    input  logic en,
    input  logic range_high,
    input  real  vdd,
    input  real  temp,
    output real  iout1,
    output real  iout2,
    output real  iout3,
    output real  iout4,
    output real  gm,
    output logic ready
);

    // Calibration file, one "name value" line each, in the order below: the
    // reference point, then the entries of each range, low range first, each
    // name prefixed with low_ or high_.
    localparam int GLOBALS = 4;
    localparam int PER_RANGE = 18;

    function automatic string global_name(input int index);
        case (index)
            0: return "reference_hz";   // f0, clock of the reference point
            1: return "reference_c";    // T0, its temperature
            2: return "reference_v";    // V0, its supply
            default: return "vdd_on_v"; // supply above which the loop holds its current
        endcase
    endfunction

    function automatic string range_name(input int index);
        case (index)
            0: return "cs_f";           // Cs, switched capacitance of the range
            1: return "kappa";          // gm*Rs at f0, T0 and V0
            2: return "nu_below";       // kappa ~ (fck/f0)^-nu below f0
            3: return "nu_above";       // and above f0
            4: return "kappa_t1";       // kappa ~ 1 + t1*dT + t2*dT^2, per C and C^2
            5: return "kappa_t2";
            6: return "kappa_v1";       // kappa ~ 1 + v1*dV + v2*dV^2, per V and V^2
            7: return "kappa_v2";
            8: return "current_a";      // I0, each sink's current at f0, T0 and V0
            9: return "m_below";        // I ~ (gm/gm0)^m below gm0
            10: return "m_above";       // and above gm0
            11: return "current_t1";    // residual of I against (gm/gm0)^m, per C and C^2
            12: return "current_t2";
            13: return "current_v1";    // and per V and V^2
            14: return "current_v2";
            15: return "tau_s";         // first-order settling time constant
            16: return "delay_s";       // outputs held at zero this long after en rises
            default: return "release_s"; // both start-up detectors high this long after en rises
        endcase
    endfunction

    real reference_hz, reference_c, reference_v, vdd_on_v;
    real cs_f [2], kappa [2], nu_below [2], nu_above [2];
    real kappa_t1 [2], kappa_t2 [2], kappa_v1 [2], kappa_v2 [2];
    real current_a [2], m_below [2], m_above [2];
    real current_t1 [2], current_t2 [2], current_v1 [2], current_v2 [2];
    real tau_s [2], delay_s [2], release_s [2];

    // Clock frequency from the last two rising edges
    real last_edge_ns = -1.0;
    real fck_hz = 0.0;
    real period_s;

    // Time en rose, negative while en is low
    real enabled_ns = -1.0;

    // Times the supply reached vdd_on and the clock last came back, each
    // negative while the supply is below vdd_on or the clock is lost. The
    // clock counts as lost until its first edge.
    real powered_ns = -1.0;
    real clock_back_ns = -1.0;

    // Ready count, in rising edges of clk from the reset's release
    int unsigned edges_released = 0;
    int unsigned rise_edge = SETTLE_COUNT + 2;
    logic [1:0] range_sync = 2'b00;
    logic range_counted = 1'b0;
    logic from_reset = 1'b1;
    logic ready_q = 1'b0;

    task automatic clear_ready;
        ready_q = 1'b0;
        from_reset = 1'b1;
        edges_released = 0;
        rise_edge = SETTLE_COUNT + 2;
    endtask

    task automatic check_supply;
        if (vdd < vdd_on_v) begin
            powered_ns = -1.0;
            clear_ready();
        end else if (powered_ns < 0.0)
            powered_ns = $realtime;
    endtask

    // The start-up detectors release release_s after the later of en rising
    // and the supply reaching vdd_on. A clock that returns after a loss
    // releases the reset again on its first edge.
    function automatic real release_ns(input int range);
        real detectors_ns;
        detectors_ns = (enabled_ns > powered_ns ? enabled_ns : powered_ns) + release_s[range] * 1e9;
        return detectors_ns > clock_back_ns ? detectors_ns : clock_back_ns;
    endfunction

    // Read the calibration
    function automatic real entry(input int fd, input string path, input string expected);
        string name;
        real value;
        int count;
        count = $fscanf(fd, "%s %f\n", name, value);
        if (count <= 0)
            $fatal(1, "cgm_bias: calibration file %s ends before %s", path, expected);
        if (count != 2 || name != expected)
            $fatal(1, "cgm_bias: calibration file %s is garbled: expected a value of %s, read '%s'",
                   path, expected, name);
        return value;
    endfunction

    initial begin : load
        string path;
        int fd;
        real values [GLOBALS + 2 * PER_RANGE];
        string prefix;
        if (SETTLE_COUNT < 1 || RANGE_COUNT < 1)
            $fatal(1, "cgm_bias: give SETTLE_COUNT and RANGE_COUNT of rtl/ready_seq.sv when compiling (iverilog -P)");
        if (CLOCK_LOSS_NS <= 0.0)
            $fatal(1, "cgm_bias: the clock-loss time must be positive");
        if (!$value$plusargs("calibration=%s", path))
            path = "calibration.txt";
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cgm_bias: no calibration file %s (give it with +calibration=FILE)", path);
        for (int index = 0; index < GLOBALS; index++)
            values[index] = entry(fd, path, global_name(index));
        for (int range = 0; range < 2; range++) begin
            prefix = range ? "high_" : "low_";
            for (int index = 0; index < PER_RANGE; index++)
                values[GLOBALS + range * PER_RANGE + index] =
                    entry(fd, path, {prefix, range_name(index)});
        end
        $fclose(fd);

        reference_hz = values[0];
        reference_c = values[1];
        reference_v = values[2];
        vdd_on_v = values[3];
        for (int range = 0; range < 2; range++) begin
            int base;
            base = GLOBALS + range * PER_RANGE;
            cs_f[range] = values[base];
            kappa[range] = values[base + 1];
            nu_below[range] = values[base + 2];
            nu_above[range] = values[base + 3];
            kappa_t1[range] = values[base + 4];
            kappa_t2[range] = values[base + 5];
            kappa_v1[range] = values[base + 6];
            kappa_v2[range] = values[base + 7];
            current_a[range] = values[base + 8];
            m_below[range] = values[base + 9];
            m_above[range] = values[base + 10];
            current_t1[range] = values[base + 11];
            current_t2[range] = values[base + 12];
            current_v1[range] = values[base + 13];
            current_v2[range] = values[base + 14];
            tau_s[range] = values[base + 15];
            delay_s[range] = values[base + 16];
            release_s[range] = values[base + 17];
            if (cs_f[range] <= 0.0 || kappa[range] <= 0.0 || current_a[range] <= 0.0 ||
                tau_s[range] <= 0.0)
                $fatal(1, "cgm_bias: calibration file %s holds a capacitance, kappa, current or time constant that is not positive",
                       path);
            if (delay_s[range] < 0.0 || release_s[range] < 0.0)
                $fatal(1, "cgm_bias: calibration file %s holds a negative start-up delay or release", path);
        end
        if (reference_hz <= 0.0)
            $fatal(1, "cgm_bias: calibration file %s holds a reference clock that is not positive", path);

        // Take en and the supply as they start, which raises no event at time zero
        if (en === 1'b1 && enabled_ns < 0.0)
            enabled_ns = $realtime;
        check_supply();
    end

    // Settled values at the present clock, range, supply and temperature
    real rs_ohm, kappa_now, gm_final, gm_reference, current_final;

    // Outputs, first order towards the settled values
    real gm_state = 0.0;
    real current_state = 0.0;

    function automatic real polynomial(input real first, input real second, input real offset);
        return 1.0 + first * offset + second * offset * offset;
    endfunction

    // Drop the outputs to zero as soon as en falls. The clock process also
    // records a rising en, because an en edge and a clock edge of the same
    // time step may reach the two processes in either order.
    always @(en) begin : enable
        if (en === 1'b1) begin
            if (enabled_ns < 0.0)
                enabled_ns = $realtime;
        end else begin
            enabled_ns = -1.0;
            gm_state = 0.0;
            current_state = 0.0;
            clear_ready();
        end
    end

    always @(posedge clk) begin : update
        int range;
        real ratio, dt, dv, exponent, step, previous_ns, started_ns, settling_s;
        range = range_high ? 1 : 0;
        previous_ns = last_edge_ns;
        if (previous_ns >= 0.0) begin
            period_s = ($realtime - previous_ns) * 1e-9;
            fck_hz = 1.0 / period_s;
        end
        last_edge_ns = $realtime;

        if (en !== 1'b1) begin
            gm_state = 0.0;
            current_state = 0.0;
        end else if (fck_hz > 0.0) begin
            if (enabled_ns < 0.0)
                enabled_ns = $realtime;

            // Rs = 1/(fck*Cs), gm = kappa/Rs
            ratio = fck_hz / reference_hz;
            dt = temp - reference_c;
            dv = vdd - reference_v;
            rs_ohm = 1.0 / (fck_hz * cs_f[range]);
            exponent = ratio < 1.0 ? nu_below[range] : nu_above[range];
            kappa_now = kappa[range] * ratio ** (-exponent) *
                        polynomial(kappa_t1[range], kappa_t2[range], dt) *
                        polynomial(kappa_v1[range], kappa_v2[range], dv);
            gm_final = kappa_now / rs_ohm;

            // I = I0*(gm/gm0)^m, with its residual supply and temperature terms
            gm_reference = kappa[range] * reference_hz * cs_f[range];
            exponent = gm_final < gm_reference ? m_below[range] : m_above[range];
            current_final = current_a[range] * (gm_final / gm_reference) ** exponent *
                            polynomial(current_t1[range], current_t2[range], dt) *
                            polynomial(current_v1[range], current_v2[range], dv);

            // A supply below vdd_on holds no current
            if (vdd < vdd_on_v) begin
                gm_final = 0.0;
                current_final = 0.0;
            end

            // Hold zero for the start-up delay after en, then settle over the
            // time since the later of the last edge and the end of the delay
            started_ns = enabled_ns + delay_s[range] * 1e9;
            if ($realtime > started_ns) begin
                settling_s = ($realtime - (previous_ns > started_ns ? previous_ns : started_ns)) * 1e-9;
                step = 1.0 - $exp(-settling_s / tau_s[range]);
                gm_state = gm_state + (gm_final - gm_state) * step;
                current_state = current_state + (current_final - current_state) * step;
            end
        end
    end

    // Assert the reset at once when the supply falls below vdd_on
    always @(vdd) check_supply();

    // Flag the clock as lost when no rising edge comes within CLOCK_LOSS_NS
    initial begin : watchdog
        bit edge_seen;
        forever begin
            edge_seen = 1'b0;
            fork
                begin
                    @(posedge clk);
                    edge_seen = 1'b1;
                end
                #(CLOCK_LOSS_NS);
            join_any
            disable fork;
            if (!edge_seen && clock_back_ns >= 0.0) begin
                clock_back_ns = -1.0;
                clear_ready();
            end
        end
    end

    // Count edges from the release as rtl/ready_seq.sv does: two synchroniser
    // edges, then SETTLE_COUNT periods. The range pin is sampled on edge 3,
    // and a later change restarts the count on the third edge after it.
    always @(posedge clk) begin : count
        int range;
        range = range_high ? 1 : 0;
        if (clock_back_ns < 0.0)
            clock_back_ns = $realtime;

        if (en !== 1'b1 || enabled_ns < 0.0 || powered_ns < 0.0 || $realtime <= release_ns(range))
            clear_ready();
        else begin
            edges_released++;

            // Take the range the count is for, then restart on a synchronised change
            if (edges_released == 3) begin
                range_counted = range_high;
                range_sync = {2{range_high}};
            end else if (edges_released > 3) begin
                if (range_sync[1] != range_counted) begin
                    from_reset = from_reset & ~ready_q;
                    ready_q = 1'b0;
                    range_counted = range_sync[1];
                    rise_edge = edges_released + (from_reset ? SETTLE_COUNT : RANGE_COUNT);
                end
                range_sync = {range_sync[0], range_high};
            end

            if (!ready_q && edges_released == rise_edge)
                ready_q = 1'b1;
        end
    end

    // Drop ready as soon as the range pin leaves the value it was counted for
    assign ready = ready_q & ~(range_high ^ range_counted);

    assign gm = gm_state;
    assign iout1 = current_state;
    assign iout2 = current_state;
    assign iout3 = current_state;
    assign iout4 = current_state;

endmodule
