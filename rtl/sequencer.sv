// Wake-up sequencer
`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_CYCLES   = 90,
    parameter int CSA_CYCLES    = 20,
    parameter int SETTLE_CYCLES = 40,
    parameter int RANGE_CYCLES  = 10
) (
    input  logic clk,
    input  logic en,
    input  logic range,
    output logic bias_en,
    output logic reset,
    output logic clamp,
    output logic range_q,
    output logic ready
);

    typedef enum logic [2:0] {
        OFF    = 3'd0,
        BIAS   = 3'd1,
        CSA    = 3'd2,
        SETTLE = 3'd3,
        READY  = 3'd4,
        RANGE  = 3'd5
    } state_t;

    localparam int LONGEST = BIAS_CYCLES > SETTLE_CYCLES ? BIAS_CYCLES : SETTLE_CYCLES;
    localparam int COUNT_BITS = $clog2(LONGEST);

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic [1:0] en_sync;
    logic [1:0] range_sync;
    logic range_changed;
    logic count_done;
    logic en_released;
    logic count_enable;
    logic count_clock;
    logic [COUNT_BITS-1:0] count_next;

    // Synchronise en release and range
    // en low clears every flop at once, so power-down needs no clock edge.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_sync <= 2'b00;
            range_sync <= 2'b00;
        end else begin
            en_sync <= {en_sync[0], 1'b1};
            range_sync <= {range_sync[0], range};
        end
    end

    assign range_changed = range_sync[1] != range_q;
    assign count_done = count == '0;
    assign en_released = en_sync[1];

    // Count only in the counting states
    // The counter's clock runs through the kit's clock gate, so the counter
    // idles in OFF and READY and draws no clock power there.
    always_comb begin
        count_enable = 1'b1;
        count_next = count - 1'b1;
        case (state)
            OFF: begin
                count_enable = en_released;
                count_next = COUNT_BITS'(BIAS_CYCLES - 1);
            end
            BIAS: begin
                if (range_changed) count_next = COUNT_BITS'(BIAS_CYCLES - 1);
                else if (count_done) count_next = COUNT_BITS'(CSA_CYCLES - 1);
            end
            CSA, SETTLE, READY: begin
                if (range_changed) count_next = COUNT_BITS'(RANGE_CYCLES - 1);
                else if (state == CSA && count_done) count_next = COUNT_BITS'(SETTLE_CYCLES - 1);
                else if (state != CSA && count_done) count_next = count;
                if (state == READY) count_enable = range_changed;
            end
            RANGE: begin
                if (range_changed) count_next = COUNT_BITS'(RANGE_CYCLES - 1);
                else if (count_done) count_next = COUNT_BITS'(CSA_CYCLES - 1);
            end
            default: begin
                count_next = '0;
            end
        endcase
    end

    sky130_fd_sc_hd__dlclkp_1 count_clock_gate (
        .CLK(clk),
        .GATE(count_enable),
        .GCLK(count_clock)
    );

    always_ff @(posedge count_clock or negedge en) begin
        if (!en) count <= '0;
        else count <= count_next;
    end

    // Step the state machine
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state <= OFF;
            range_q <= 1'b0;
            reset <= 1'b1;
            clamp <= 1'b1;
        end else begin
            case (state)
                OFF: begin
                    if (en_sync[1]) begin
                        state <= BIAS;
                        range_q <= range_sync[1];
                    end
                end
                BIAS, RANGE: begin
                    // A range change takes the new range and restarts the
                    // interval (the counter reloads it); the CSA reset ends
                    // when it runs out
                    if (range_changed) begin
                        range_q <= range_sync[1];
                    end else if (count_done) begin
                        state <= CSA;
                        reset <= 1'b0;
                    end
                end
                CSA, SETTLE, READY: begin
                    if (range_changed) begin
                        state <= RANGE;
                        range_q <= range_sync[1];
                        reset <= 1'b1;
                        clamp <= 1'b1;
                    end else if (state == CSA && count_done) begin
                        state <= SETTLE;
                        clamp <= 1'b0;
                    end else if (state == SETTLE && count_done) begin
                        state <= READY;
                    end
                end
                default: begin
                    state <= OFF;
                    reset <= 1'b1;
                    clamp <= 1'b1;
                end
            endcase
        end
    end

    // Gate outputs with en and the live range input
    // ready falls at once when range moves away from range_q, with no clock.
    assign bias_en = en && state != OFF;
    assign ready = en && state == READY && range == range_q;

endmodule
