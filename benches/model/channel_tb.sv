// Channel model testbench
`timescale 1ns / 1ps

module channel_tb;

    localparam real STEP_NS = 1.0;

    real current = 0.0;
    real out;
    logic clk = 1'b0;
    logic en = 1'b0;
    logic range = 1'b0;
    logic hold = 1'b0;
    logic ready;

    laidecon_model #(.STEP_NS(STEP_NS)) dut (.*);

    // 10 MHz clock, rising at 50 ns and every 100 ns after
    always #50 clk = ~clk;

    // Stimulus read from files
    real event_start [$];
    real event_charge [$];
    string event_shape [$];
    real hold_rise [$];
    real hold_fall [$];
    real stop_time, enable_time, record_from, record_step;
    string record_path;
    int record;

    // Read the events, one start, charge and shape to a line
    task automatic read_events(input string path);
        int handle, fields, line_number;
        string line, shape, extra;
        real start, charge;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "channel_tb: cannot open events file '%s'", path);
        line_number = 0;
        while ($fgets(line, handle) > 0) begin
            line_number++;
            fields = $sscanf(line, "%f %f %s %s", start, charge, shape, extra);
            if (fields <= 0) continue;
            if (fields != 3 || (shape != "gas" && shape != "fast") || start < 0.0) begin
                $fatal(1, "channel_tb: %s line %0d is not 'start charge gas|fast': %s", path, line_number, line);
            end
            event_start.push_back(start);
            event_charge.push_back(charge);
            event_shape.push_back(shape);
        end
        $fclose(handle);
    endtask

    // Read the hold windows, one rise and fall to a line
    task automatic read_holds(input string path);
        int handle, fields, line_number;
        string line, extra;
        real a, b;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "channel_tb: cannot open holds file '%s'", path);
        line_number = 0;
        while ($fgets(line, handle) > 0) begin
            line_number++;
            fields = $sscanf(line, "%f %f %s", a, b, extra);
            if (fields <= 0) continue;
            if (fields != 2 || b < a) begin
                $fatal(1, "channel_tb: %s line %0d is not two rising times: %s", path, line_number, line);
            end
            hold_rise.push_back(a);
            hold_fall.push_back(b);
        end
        $fclose(handle);
    endtask

    // Take the settings
    initial begin
        string path;
        int range_level;
        if (!$value$plusargs("stop=%f", stop_time)) $fatal(1, "channel_tb: give +stop=SECONDS");
        if (!$value$plusargs("enable=%f", enable_time)) enable_time = 1e-6;
        if ($value$plusargs("range=%d", range_level)) range = range_level[0];
        if ($value$plusargs("events=%s", path)) read_events(path);
        if ($value$plusargs("holds=%s", path)) read_holds(path);
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "channel_tb: give +record=PATH");
        if (!$value$plusargs("record_from=%f", record_from)) record_from = 0.0;
        if (!$value$plusargs("record_step=%f", record_step)) record_step = 5e-9;
        record = $fopen(record_path, "w");
        if (record == 0) $fatal(1, "channel_tb: cannot write '%s'", record_path);
        $display("channel_tb: %0d events, %0d holds, stop at %g s", event_start.size(), hold_rise.size(), stop_time);
    end

    // Drive en, range and hold at their times
    initial begin
        #(enable_time * 1e9) en = 1'b1;
    end

    initial begin
        #0.1;
        foreach (hold_rise[i]) begin
            #(hold_rise[i] * 1e9 - $realtime) hold = 1'b1;
            #(hold_fall[i] * 1e9 - $realtime) hold = 1'b0;
        end
    end

    // Set the mean detector current of each model step at its middle
    initial begin
        real t, total;
        #(STEP_NS / 2.0);
        forever begin
            t = ($realtime - STEP_NS / 2.0) * 1e-9;
            total = 0.0;
            foreach (event_start[i]) begin
                if (t + STEP_NS * 1e-9 > event_start[i]) begin
                    total += detector::mean_current(event_shape[i] == "fast", event_charge[i], t - event_start[i], STEP_NS * 1e-9);
                end
            end
            current = total;
            #(STEP_NS);
        end
    end

    // Report the sequencer's edges for the transistor run
    always @(dut.bias_en) $display("edge bias_en %b %.4e", dut.bias_en, $realtime * 1e-9);
    always @(dut.reset) $display("edge reset %b %.4e", dut.reset, $realtime * 1e-9);
    always @(dut.clamp) $display("edge clamp %b %.4e", dut.clamp, $realtime * 1e-9);
    always @(dut.range_q) $display("edge range_q %b %.4e", dut.range_q, $realtime * 1e-9);
    always @(ready) $display("edge ready %b %.4e", ready, $realtime * 1e-9);

    // Record the output, then stop
    initial begin
        #(record_from * 1e9 + 0.25);
        while ($realtime < stop_time * 1e9) begin
            $fdisplay(record, "%.6e %.9e %0d", $realtime * 1e-9, out, ready === 1'b1);
            #(record_step * 1e9);
        end
        $fclose(record);
        $display("channel_tb: done at %g s", $realtime * 1e-9);
        $finish;
    end

endmodule
