`timescale 1ns / 1ps

module iwf_seq_tb;

    localparam real PERIOD = 50.0;
    localparam real FIRST_RISE = 10.0;
    localparam real VDDA = 1.8;
    localparam int SYNC_STAGES = 2;
    localparam int WAKE_CYCLES = 5;
    localparam int READY_EDGE = SYNC_STAGES + WAKE_CYCLES;
    localparam int POINTS = 128;
    localparam int SIGNAL_BIN = 5;
    localparam int SECOND_RUN = 32;
    localparam int CLEAR_EDGES = 4;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    logic pd;
    real inp, inn;
    real vdda = VDDA;
    logic d2, d1, d0;
    logic code2, code1, code0, ready;

    // Icarus takes every concatenation as unknown in $isunknown, so the checks use these
    wire [2:0] decision = {d2, d1, d0};
    wire [2:0] code = {code2, code1, code0};

    int failures = 0;
    int checked = 0;
    logic [7:0] seen = '0;
    logic [2:0] expected;
    logic armed = 1'b0;

    iwf_adc_model adc (
        .inp(inp), .inn(inn), .vdda(vdda), .clk(clk), .pd(pd),
        .d2(d2), .d1(d1), .d0(d0)
    );

    iwf_seq seq (
        .clk(clk), .pd(pd), .d2(d2), .d1(d1), .d0(d0),
        .code2(code2), .code1(code1), .code0(code0), .ready(ready)
    );

    task automatic fail(input string message);
        failures++;
        $display("fail at %0.3f ns: %s", $realtime, message);
    endtask

    // clock
    initial begin
        #(FIRST_RISE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // full-scale sine, differential peak vdda/4, coherent with the 128-point record
    always begin
        inp = vdda / 2 + vdda / 8 * $sin(2 * PI * SIGNAL_BIN * $realtime / (POINTS * PERIOD));
        inn = vdda - inp;
        #1;
    end

    // every registered code against the model's code at the falling edge before it
    always @(negedge clk) begin
        if (armed && !pd) begin
            checked++;
            if (code !== expected)
                fail($sformatf("code %b registered, model gave %b one edge earlier", code, expected));
            if (ready && $isunknown(code))
                fail($sformatf("ready high with code %b", code));
            if (ready && !$isunknown(code))
                seen[code] = 1'b1;
        end
        expected = decision;
        armed = !pd;
    end

    always @(posedge pd) armed = 1'b0;

    task automatic check_cleared(input string when);
        if (code !== 3'b000 || ready !== 1'b0)
            fail($sformatf("%s: code %b and ready %b, not cleared", when, code, ready));
    endtask

    // power-up and power-down hold every output at 0
    task automatic hold_down(input string phase);
        repeat (CLEAR_EDGES) begin
            @(negedge clk);
            #1;
            check_cleared($sformatf("pd high (%s)", phase));
        end
    endtask

    task automatic assert_pd(input string phase);
        if (phase == "clk high") begin
            @(posedge clk);
        end else begin
            @(negedge clk);
        end
        #5;
        pd = 1'b1;
        #0.001;
        check_cleared($sformatf("just after pd rose with %s", phase));
        hold_down(phase);
    endtask

    // ready must rise on exactly the falling edge that the synchroniser and the count give
    task automatic release_pd(input string phase);
        int edge_count;
        if (phase == "clk high") begin
            @(posedge clk);
            #(PERIOD / 2 - 1);
        end else begin
            @(negedge clk);
            #1;
        end
        pd = 1'b0;
        for (edge_count = 1; edge_count <= READY_EDGE + 2; edge_count++) begin
            @(negedge clk);
            #1;
            if (edge_count < READY_EDGE && ready !== 1'b0)
                fail($sformatf("release with %s: ready %b at falling edge %0d, due at %0d",
                               phase, ready, edge_count, READY_EDGE));
            if (edge_count >= READY_EDGE && ready !== 1'b1)
                fail($sformatf("release with %s: ready %b at falling edge %0d, due at %0d",
                               phase, ready, edge_count, READY_EDGE));
        end
    endtask

    initial begin
        pd = 1'b1;
        hold_down("power-up");

        release_pd("clk high");
        repeat (POINTS) @(negedge clk);
        if (seen !== 8'hff)
            fail($sformatf("the sine reached codes %b only", seen));

        assert_pd("clk high");
        release_pd("clk low");
        repeat (SECOND_RUN) @(negedge clk);
        assert_pd("clk low");

        if (checked < POINTS + SECOND_RUN)
            fail($sformatf("%0d codes checked", checked));
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(100 * POINTS * PERIOD);
        $fatal(1, "bench did not finish");
    end

endmodule
