`timescale 1ns / 1ps

module iwf_seq #(
    parameter int WAKE_CYCLES = 5
) (
    input  logic clk,
    input  logic pd,
    input  logic d2,
    input  logic d1,
    input  logic d0,
    output logic code2,
    output logic code1,
    output logic code0,
    output logic ready
);

    localparam int COUNT_BITS = WAKE_CYCLES > 2 ? $clog2(WAKE_CYCLES) : 1;

    logic [1:0] sync;
    logic [COUNT_BITS-1:0] count;

    // code register
    always_ff @(negedge clk or posedge pd) begin
        if (pd) begin
            {code2, code1, code0} <= 3'b000;
        end else begin
            {code2, code1, code0} <= {d2, d1, d0};
        end
    end

    // release synchroniser
    always_ff @(negedge clk or posedge pd) begin
        if (pd) begin
            sync <= 2'b00;
        end else begin
            sync <= {sync[0], 1'b1};
        end
    end

    // wake-up count
    always_ff @(negedge clk or posedge pd) begin
        if (pd) begin
            count <= '0;
            ready <= 1'b0;
        end else if (sync[1] && !ready) begin
            if (count == COUNT_BITS'(WAKE_CYCLES - 1)) begin
                ready <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

endmodule
