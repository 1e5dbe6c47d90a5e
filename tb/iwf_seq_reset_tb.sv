`timescale 1ns / 1ps

module iwf_seq_reset_tb;

    localparam real PERIOD = 50.0;
    localparam real STOPPED = 100.0;
    localparam int RUNNING = 10;

    logic clk = 1'b0;
    logic pd;
    logic d2 = 1'bx;
    logic d1 = 1'bx;
    logic d0 = 1'bx;
    logic code2, code1, code0, ready;

    wire [3:0] outputs = {code2, code1, code0, ready};
    logic [3:0] unknown = '0;

    iwf_seq seq (
        .clk(clk), .pd(pd), .d2(d2), .d1(d1), .d0(d0),
        .code2(code2), .code1(code1), .code0(code0), .ready(ready)
    );

    // an output counts once, however often it is seen unknown
    task automatic sample();
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if ($isunknown(outputs[bit_index]))
                unknown[bit_index] = 1'b1;
    endtask

    initial begin
        pd = 1'b1;

        // clock stopped low
        repeat (4) begin
            #(STOPPED / 4);
            sample();
        end

        // clock running with d unknown
        repeat (RUNNING) begin
            clk = 1'b1;
            #1;
            sample();
            #(PERIOD / 2 - 1);
            clk = 1'b0;
            #1;
            sample();
            #(PERIOD / 2 - 1);
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
