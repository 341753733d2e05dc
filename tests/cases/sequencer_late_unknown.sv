`timescale 1ns / 1ps

// Stand-in for the sequencer, with its ports, whose outputs are known from reset until the large
// step of a sequence, where pass takes a register that no reset reaches.
module sequencer (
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
    logic [9:0] count;
    logic never_reset;

    always_ff @(posedge clk) never_reset <= never_reset;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            busy <= 1'b0;
            done <= 1'b0;
            pass <= 1'b0;
        end else if (!busy) begin
            if (start) begin
                busy <= 1'b1;
                done <= 1'b0;
                count <= '0;
            end
        end else begin
            count <= count + 1'b1;
            if (count == 10'd700) pass <= never_reset;
            if (count == 10'd1000) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end
    end

    assign test_small = 1'b0;
    assign test_large = 1'b0;
    assign miss = 1'b0;
    assign false_count = hit & 1'b0;
endmodule
