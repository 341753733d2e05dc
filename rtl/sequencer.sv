`timescale 1ns / 1ps

// Self-test sequencer of the channel, on DVDD at 10 MHz. After start we watch HIT through an idle
// window, then raise TEST_SMALL and later TEST_LARGE, each for a high window followed by a quiet
// window while the injection node returns. Each step must give exactly one hit early in its high
// window: a step without one sets miss, and every other hit in the sequence sets false_count.
// done, pass and the flags hold until the next start.
module sequencer #(
    parameter int IDLE_CYCLES = 200,     // 20 us
    parameter int RESPONSE_CYCLES = 20,  // 2 us, part of the high window
    parameter int HIGH_CYCLES = 100,     // 10 us
    parameter int QUIET_CYCLES = 300     // 30 us
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic hit,
    output logic test_small,
    output logic test_large,
    output logic busy,
    output logic done,
    output logic pass,
    output logic miss,
    output logic false_count
);

    localparam int LONGEST = (IDLE_CYCLES > HIGH_CYCLES)
        ? ((IDLE_CYCLES > QUIET_CYCLES) ? IDLE_CYCLES : QUIET_CYCLES)
        : ((HIGH_CYCLES > QUIET_CYCLES) ? HIGH_CYCLES : QUIET_CYCLES);
    localparam int COUNT_BITS = $clog2(LONGEST);

    typedef enum logic [2:0] {
        READY,
        IDLE,
        SMALL_HIGH,
        SMALL_QUIET,
        LARGE_HIGH,
        LARGE_QUIET,
        FINISH
    } state_t;

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic seen;

    // reset release
    // rst_n clears everything at once but is released through two flops, so that every register
    // leaves reset on the same clock edge.
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // hit synchroniser and edge detector
    logic [2:0] hit_sync;
    logic hit_edge;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) hit_sync <= 3'b000;
        else hit_sync <= {hit_sync[1:0], hit};
    end

    assign hit_edge = hit_sync[1] & ~hit_sync[2];

    // start edge
    logic start_previous;
    logic start_edge;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) start_previous <= 1'b0;
        else start_previous <= start;
    end

    assign start_edge = start & ~start_previous;

    // sequence
    logic last_cycle;

    always_comb begin
        case (state)
            IDLE:                     last_cycle = (count == COUNT_BITS'(IDLE_CYCLES - 1));
            SMALL_HIGH, LARGE_HIGH:   last_cycle = (count == COUNT_BITS'(HIGH_CYCLES - 1));
            SMALL_QUIET, LARGE_QUIET: last_cycle = (count == COUNT_BITS'(QUIET_CYCLES - 1));
            default:                  last_cycle = 1'b1;
        endcase
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= READY;
            count <= '0;
            seen <= 1'b0;
            test_small <= 1'b0;
            test_large <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            pass <= 1'b0;
            miss <= 1'b0;
            false_count <= 1'b0;
        end else begin
            count <= last_cycle ? '0 : count + 1'b1;

            case (state)
                READY: begin
                    count <= '0;
                    if (start_edge) begin
                        state <= IDLE;
                        busy <= 1'b1;
                        done <= 1'b0;
                        pass <= 1'b0;
                        miss <= 1'b0;
                        false_count <= 1'b0;
                    end
                end

                IDLE: begin
                    if (hit_edge) false_count <= 1'b1;
                    if (last_cycle) begin
                        state <= SMALL_HIGH;
                        test_small <= 1'b1;
                        seen <= 1'b0;
                    end
                end

                SMALL_HIGH, LARGE_HIGH: begin
                    if (hit_edge) begin
                        if (!seen && count < COUNT_BITS'(RESPONSE_CYCLES)) seen <= 1'b1;
                        else false_count <= 1'b1;
                    end
                    if (last_cycle) begin
                        if (!seen) miss <= 1'b1;
                        test_small <= 1'b0;
                        test_large <= 1'b0;
                        if (state == SMALL_HIGH) state <= SMALL_QUIET;
                        else state <= LARGE_QUIET;
                    end
                end

                SMALL_QUIET: begin
                    if (hit_edge) false_count <= 1'b1;
                    if (last_cycle) begin
                        state <= LARGE_HIGH;
                        test_large <= 1'b1;
                        seen <= 1'b0;
                    end
                end

                LARGE_QUIET: begin
                    if (hit_edge) false_count <= 1'b1;
                    if (last_cycle) state <= FINISH;
                end

                default: begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    pass <= !(miss || false_count);
                    state <= READY;
                end
            endcase
        end
    end

endmodule
