// Sequencer testbench
`timescale 1ns / 1ps

module sequencer_tb #(
    // Time for the outputs to settle after an edge: 1 ns for the RTL, which
    // answers at once, and more for a gate netlist with its cell delays
    parameter int SETTLE_NS = 1
);

    localparam int BIAS = 90;
    localparam int CSA = 20;
    localparam int SETTLE = 40;
    localparam int RANGE_COUNT = 10;

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic en;
    logic range = 1'b0;
    logic bias_en, reset, clamp, range_q, ready;
    int failures = 0;

    sequencer dut (.*);

    always #50 if (clock_on) clk = ~clk;

    task automatic check(input string what, input logic condition);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t ns: %s (bias_en %b reset %b clamp %b range_q %b ready %b)",
                     $time, what, bias_en, reset, clamp, range_q, ready);
        end
    endtask

    task automatic check_known(input string what);
        check({what, ": outputs known"}, (^{bias_en, reset, clamp, range_q, ready}) !== 1'bx);
    endtask

    task automatic check_off(input string what);
        check_known(what);
        check({what, ": off"}, bias_en == 1'b0 && reset == 1'b1 && clamp == 1'b1 && ready == 1'b0);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #SETTLE_NS;
    endtask

    // Count clock edges from now until ready rises
    task automatic time_ready(output int count);
        count = 0;
        while (ready !== 1'b1 && count < 400) begin
            @(posedge clk);
            #SETTLE_NS;
            count++;
        end
    endtask

    // Power down at once, then wake in the given range
    task automatic restart(input logic level);
        en = 1'b0;
        #SETTLE_NS;
        check_off("en low");
        range = level;
        en = 1'b1;
    endtask

    int count;

    initial begin
        // Power up with en low: every output is known and off at once
        // en starts unknown and settles low, as it must while vdd rises.
        #2 en = 1'b0;
        #SETTLE_NS;
        check_off("power-up with en low");

        // Wake in the gas range
        $display("wake in the gas range");
        en = 1'b1;
        time_ready(count);
        check("gas wake reaches ready", ready === 1'b1);
        check("gas wake takes the counted cycles", count >= 2 + BIAS + CSA + SETTLE && count <= 4 + BIAS + CSA + SETTLE);
        check("gas range kept", range_q === 1'b0);
        check("reset and clamp open in ready", reset === 1'b0 && clamp === 1'b0 && bias_en === 1'b1);

        // Range change in READY drops ready at once, with the clock stopped
        $display("range change in ready with the clock stopped");
        clock_on = 1'b0;
        #200;
        range = 1'b1;
        #SETTLE_NS;
        check("ready falls without a clock edge", ready === 1'b0);
        clock_on = 1'b1;
        cycles(4);
        check("range state asserts reset and clamp", reset === 1'b1 && clamp === 1'b1 && range_q === 1'b1);
        time_ready(count);
        check("ready after a range change", ready === 1'b1 && range_q === 1'b1);
        check("range change takes range, csa and settle counts",
              count >= RANGE_COUNT + CSA + SETTLE - 4 && count <= RANGE_COUNT + CSA + SETTLE + 4);

        // en low with the clock stopped reaches OFF at once
        $display("en low with the clock stopped");
        clock_on = 1'b0;
        #200;
        en = 1'b0;
        #SETTLE_NS;
        check_off("en low without a clock edge");
        #500;
        clock_on = 1'b1;

        // Wake in the solid-state range: range_q loads on leaving OFF and the bias count is whole
        $display("wake in the solid-state range");
        range = 1'b1;
        cycles(3);
        en = 1'b1;
        cycles(4);
        check("range_q loads from range on leaving OFF", range_q === 1'b1);
        check("bias interval starts with reset and clamp", reset === 1'b1 && clamp === 1'b1 && bias_en === 1'b1);
        time_ready(count);
        check("solid-state wake keeps the whole bias count", count >= BIAS + CSA + SETTLE - 2);

        // Range change in each state goes through RANGE or restarts BIAS
        $display("range change in every state");
        restart(1'b0);
        cycles(10);
        range = 1'b1;
        cycles(4);
        check("range change in BIAS takes range_q", range_q === 1'b1 && reset === 1'b1);
        time_ready(count);
        check("range change in BIAS restarts the whole bias count", count >= BIAS + CSA + SETTLE - 4);
        restart(1'b0);
        cycles(2 + BIAS + 5);
        check("in CSA state", reset === 1'b0 && clamp === 1'b1);
        range = 1'b1;
        cycles(4);
        check("range change in CSA asserts reset", reset === 1'b1 && clamp === 1'b1 && range_q === 1'b1);
        time_ready(count);
        check("ready after a range change in CSA", ready === 1'b1);
        restart(1'b0);
        cycles(2 + BIAS + CSA + 5);
        check("in SETTLE state", reset === 1'b0 && clamp === 1'b0 && ready === 1'b0);
        range = 1'b1;
        cycles(4);
        check("range change in SETTLE asserts reset and clamp", reset === 1'b1 && clamp === 1'b1 && range_q === 1'b1);
        cycles(3);
        range = 1'b0;
        cycles(4);
        check("range change in RANGE takes the new range", range_q === 1'b0 && reset === 1'b1);
        time_ready(count);
        check("ready after a range change in RANGE", ready === 1'b1 && range_q === 1'b0);

        // en low from every state clears at once
        $display("en low in every state");
        for (int stop = 0; stop < 2 + BIAS + CSA + SETTLE + 4; stop += 9) begin
            en = 1'b0;
            #SETTLE_NS;
            check_off("en low");
            en = 1'b1;
            cycles(stop);
            clock_on = 1'b0;
            #120;
            en = 1'b0;
            #SETTLE_NS;
            check_off("en low with the clock stopped");
            clock_on = 1'b1;
            #100;
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
