// Sequencer gates for d_cosim
// The routed netlist carries no timescale of its own, so the top module
// gives one. d_cosim takes the top module's inputs and outputs in the order
// declared here, which is the order of the bridges in
// benches/include/cosim_channel.spice, whatever order the flow writes.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  clk,
    input  en,
    input  range,
    output bias_en,
    output reset,
    output clamp,
    output range_q,
    output ready
);

    sequencer gates (
        .clk(clk),
        .en(en),
        .range(range),
        .bias_en(bias_en),
        .reset(reset),
        .clamp(clamp),
        .range_q(range_q),
        .ready(ready)
    );

endmodule
