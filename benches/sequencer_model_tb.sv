// Sequencer against the channel model
`timescale 1ns / 1ps

module sequencer_model_tb;

    localparam real STEP_NS = 1.0;
    localparam real WAKE_LIMIT_NS = 25000.0;
    localparam real WINDOW_NS = 20000.0;

    logic clk = 1'b0;
    int failures = 0;

    always #50 clk = ~clk;

    // Channel under test, woken and switched between ranges
    real current = 0.0;
    real out;
    logic en = 1'b0;
    logic range = 1'b0;
    logic ready;
    laidecon_model #(.STEP_NS(STEP_NS)) woken (.current(current), .hold(1'b0), .clk(clk), .en(en), .range(range),
                                                .out(out), .ready(ready));

    // Channels active from the start, one in each range, for the settled baseline and full scale
    real gas_current = 0.0;
    real si_current = 0.0;
    real gas_out, si_out;
    logic gas_hold = 1'b0;
    logic si_hold = 1'b0;
    logic gas_ready, si_ready;
    laidecon_model #(.STEP_NS(STEP_NS)) gas_reference (.current(gas_current), .hold(gas_hold), .clk(clk), .en(1'b1),
                                                       .range(1'b0), .out(gas_out), .ready(gas_ready));
    laidecon_model #(.STEP_NS(STEP_NS)) si_reference (.current(si_current), .hold(si_hold), .clk(clk), .en(1'b1),
                                                      .range(1'b1), .out(si_out), .ready(si_ready));

    real settled [2];
    real full_scale [2];
    bit checking = 1'b0;
    real worst_ready [2] = '{0.0, 0.0};

    task automatic check(input string what, input bit condition);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // Full-scale charge into each reference at 100 us, as a mean current over every step
    initial begin
        real t;
        #(STEP_NS / 2.0);
        forever begin
            t = ($realtime - STEP_NS / 2.0) * 1e-9 - 100e-6;
            gas_current = detector::mean_current(1'b0, 100e-15, t, STEP_NS * 1e-9);
            si_current = detector::mean_current(1'b1, 200e-15, t, STEP_NS * 1e-9);
            #(STEP_NS);
        end
    end

    // Compare the output with its settled value while ready is high
    always #(STEP_NS) begin
        int r;
        real deviation;
        if (checking && ready === 1'b1) begin
            r = woken.range_q === 1'b1 ? 1 : 0;
            deviation = out - settled[r];
            if (deviation < 0.0) deviation = -deviation;
            if (deviation > worst_ready[r]) worst_ready[r] = deviation;
            if (deviation > 0.01 * full_scale[r]) begin
                failures++;
                $display("FAIL at %0t ns: ready with the output %.2f mV from its settled value (limit %.2f mV)",
                         $time, 1e3 * deviation, 10.0 * full_scale[r]);
            end
        end
    end

    // Wait for ready, at most the wake limit, and report how long it took
    task automatic wait_ready(input string what);
        real start;
        start = $realtime;
        while (ready !== 1'b1 && $realtime - start < WAKE_LIMIT_NS) #(STEP_NS);
        check({what, ": ready rises within 25 us"}, ready === 1'b1);
        $display("%s: ready after %.2f us", what, ($realtime - start) * 1e-3);
    endtask

    initial begin
        // Settle both references, then give each its full-scale charge and hold at the peaking time
        $display("reference channels settling");
        #99990;
        settled[0] = gas_out;
        settled[1] = si_out;
        #10;
        #200 si_hold = 1'b1;
        #60 gas_hold = 1'b1;
        #200;
        full_scale[0] = gas_out - settled[0];
        full_scale[1] = si_out - settled[1];
        $display("settled %.4f V (gas) and %.4f V (solid-state), full scale %.1f mV and %.1f mV",
                 settled[0], settled[1], 1e3 * full_scale[0], 1e3 * full_scale[1]);
        check("gas full scale is a positive step", full_scale[0] > 0.1);
        check("solid-state full scale is a positive step", full_scale[1] > 0.1);
        checking = 1'b1;

        // Wake in the gas range
        $display("wake in the gas range");
        en = 1'b1;
        wait_ready("gas wake");
        #(WINDOW_NS);

        // Range change to solid-state and back, each through the RANGE state
        $display("range change to solid-state");
        range = 1'b1;
        #1 check("ready falls with the range change", ready === 1'b0);
        wait_ready("change to solid-state");
        check("range_q follows range", woken.range_q === 1'b1);
        #(WINDOW_NS);
        $display("range change to gas");
        range = 1'b0;
        #1 check("ready falls with the range change back", ready === 1'b0);
        wait_ready("change to gas");
        #(WINDOW_NS);

        // Power down, then wake in the solid-state range
        $display("wake in the solid-state range");
        en = 1'b0;
        #5000;
        check("power-down drops ready", ready === 1'b0);
        range = 1'b1;
        en = 1'b1;
        wait_ready("solid-state wake");
        #(WINDOW_NS);

        $display("largest output error while ready: %.3f%% (gas) and %.3f%% (solid-state) of full scale",
                 100.0 * worst_ready[0] / full_scale[0], 100.0 * worst_ready[1] / full_scale[1]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
